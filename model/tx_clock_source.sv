`timescale 1ps/1fs

module tx_clock_source (
  output logic ck,
  output logic tx_clk200,
  output logic clk_core,
  output real launch_edge_ps
);

  real half_ps;
  real divider_delay_ps;
  real core_delay_ps;

  // ck rises at time 0, tx_div2 toggles on its falling edge as in the transistor lane, and
  // clk_core toggles on every rising edge of tx_clk200
  initial begin
    half_ps = model_params::positive("tx_clock_period_ps") / 2.0;
    divider_delay_ps = model_params::positive("tx_divider_delay_ps");
    core_delay_ps = model_params::positive("core_clock_delay_ps");
    if (divider_delay_ps + core_delay_ps >= half_ps)
      $fatal(1, "model: transmit divider delays must add up to less than half a transmit clock period");
    ck = 1'b1;
    tx_clk200 = 1'b0;
    clk_core = 1'b0;
    launch_edge_ps = 0.0;
    forever begin
      model_params::pause(half_ps);
      ck = 1'b0;
      if (!tx_clk200) launch_edge_ps = $realtime;
      model_params::pause(divider_delay_ps);
      tx_clk200 = !tx_clk200;
      if (tx_clk200) begin
        model_params::pause(core_delay_ps);
        clk_core = !clk_core;
        model_params::pause(half_ps - divider_delay_ps - core_delay_ps);
      end else model_params::pause(half_ps - divider_delay_ps);
      ck = 1'b1;
    end
  end

endmodule
