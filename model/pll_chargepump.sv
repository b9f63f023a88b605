`timescale 1ps/1fs

module pll_chargepump;

  real limit_v;
  bit ready;

  initial begin
    limit_v = model_params::positive("pump_limit_v");
    ready = 1'b1;
  end

  // unit gain from the summed detector currents to the filter
  function automatic real output_ua(real first, real second, real third, real fourth);
    return first + second + third + fourth;
  endfunction

  function automatic real clamp(real voltage);
    if (voltage > limit_v) return limit_v;
    if (voltage < -limit_v) return -limit_v;
    return voltage;
  endfunction

endmodule
