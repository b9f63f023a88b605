`timescale 1ps/1fs

module tx_serializer #(
  parameter int LANES = 8
) (
  input logic tx_clk200,
  input logic [4*LANES-1:0] tx_data,
  input real launch_edge_ps,
  output logic [4*LANES-1:0] word,
  output real word_start_ps,
  output int word_count
);

  real latency_ps;

  initial begin
    latency_ps = model_params::positive("serializer_latency_ps");
    word = '0;
    word_start_ps = 0.0;
    word_count = 0;
  end

  // the word leaves bit 4b first, one UI a bit, a fixed latency after the clock edge that launched it
  always @(posedge tx_clk200) begin
    word <= tx_data;
    word_start_ps <= launch_edge_ps + latency_ps;
    word_count <= word_count + 1;
  end

endmodule
