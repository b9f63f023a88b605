`timescale 1ps/1fs

module clk_driver (
  input logic ck,
  output real launch_ps
);

  real delay_ps;

  // padp rises a fixed delay after each rising edge of the transmit clock
  initial begin
    delay_ps = model_params::positive("clock_driver_delay_ps");
    launch_ps = delay_ps;
    forever begin
      @(posedge ck);
      launch_ps = $realtime + delay_ps;
    end
  end

endmodule
