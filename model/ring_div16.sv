`timescale 1ps/1fs

module ring_div16 (
  input int cycle_count,
  output logic ring_div16
);

  initial begin
    ring_div16 = 1'b0;
    forever begin
      @(cycle_count);
      if (cycle_count % 8 == 0) ring_div16 = !ring_div16;
    end
  end

endmodule
