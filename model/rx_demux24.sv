`timescale 1ps/1fs

module rx_demux24 #(
  parameter int LANES = 8
) (
  input logic rx_clk200,
  input int cycle_count,
  input bit decision [4][LANES][4],
  output logic [4*LANES-1:0] rx_data,
  output logic [4*LANES-1:0] rx_edge
);

  initial begin
    rx_data = '0;
    rx_edge = '0;
  end

  // a rising edge loads the two ring cycles before the present one, q0 earliest, with e(k)
  // sampled just after q(k)
  always @(posedge rx_clk200) begin
    logic [1:0] older;
    logic [1:0] newer;
    older = 2'(cycle_count + 2);
    newer = 2'(cycle_count + 3);
    for (int lane = 0; lane < LANES; lane++) begin
      rx_data[4 * lane + 0] <= decision[older][lane][0];
      rx_data[4 * lane + 1] <= decision[older][lane][2];
      rx_data[4 * lane + 2] <= decision[newer][lane][0];
      rx_data[4 * lane + 3] <= decision[newer][lane][2];
      rx_edge[4 * lane + 0] <= decision[older][lane][1];
      rx_edge[4 * lane + 1] <= decision[older][lane][3];
      rx_edge[4 * lane + 2] <= decision[newer][lane][1];
      rx_edge[4 * lane + 3] <= decision[newer][lane][3];
    end
  end

endmodule
