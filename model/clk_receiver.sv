`timescale 1ps/1fs

module clk_receiver (
  input real far_ps,
  output real reference_ps
);

  real delay_ps;
  bit ready;

  initial begin
    delay_ps = model_params::positive("clock_receiver_delay_ps");
    ready = 1'b1;
  end

  assign reference_ps = far_ps + delay_ps;

endmodule
