`timescale 1ps/1fs

module rx_div2 (
  input int cycle_count,
  input real clock_edge_ps,
  output logic rx_clk200
);

  real delay_ps;
  bit ready;

  initial begin
    delay_ps = model_params::positive("rx_divider_delay_ps");
    rx_clk200 = 1'(model_params::integer_value("rx_div2_start", 0, 1));
    ready = 1'b1;
  end

  // toggles a divider delay after every edge of the phase 1 converter
  initial forever begin
    @(cycle_count);
    model_params::pause(clock_edge_ps + delay_ps - $realtime);
    rx_clk200 = !rx_clk200;
  end

endmodule
