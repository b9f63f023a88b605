`timescale 1ps/1fs

module pll_loopfilter;

  real resistance_ohm;
  real capacitance_pf;
  real capacitor_v;
  real voltage;
  bit ready;

  initial begin
    resistance_ohm = model_params::positive("filter_resistance_ohm");
    capacitance_pf = model_params::positive("filter_capacitance_pf");
    capacitor_v = model_params::scalar("filter_start_v");
    voltage = capacitor_v;
    ready = 1'b1;
  end

  // series R and C between vcp and vcn, emptied through R while hold shorts the pair
  function automatic void step(real current_ua, real interval_ps, bit holding, real limit_v);
    if (holding) begin
      capacitor_v = capacitor_v * $exp(-interval_ps / (resistance_ohm * capacitance_pf));
      voltage = 0.0;
      return;
    end
    capacitor_v = capacitor_v + current_ua * interval_ps / capacitance_pf * 1.0e-6;
    if (capacitor_v > limit_v) capacitor_v = limit_v;
    if (capacitor_v < -limit_v) capacitor_v = -limit_v;
    voltage = capacitor_v + current_ua * resistance_ohm * 1.0e-6;
    if (voltage > limit_v) voltage = limit_v;
    if (voltage < -limit_v) voltage = -limit_v;
  endfunction

endmodule
