module stage_4to8 (
  input  logic        rx_clk200,
  input  logic        rst_n,
  input  logic [31:0] rx_data,
  input  logic [31:0] rx_edge,
  output logic [63:0] word_data,
  output logic [63:0] word_edge,
  output logic        word_valid
);

  logic [31:0] data_in;
  logic [31:0] edge_in;
  logic [31:0] data_first;
  logic [31:0] edge_first;
  logic        second;

  always_ff @(posedge rx_clk200 or negedge rst_n) begin
    if (!rst_n) begin
      data_in <= '0;
      edge_in <= '0;
    end else begin
      data_in <= rx_data;
      edge_in <= rx_edge;
    end
  end

  // pairing of 4-bit words is arbitrary, the word aligner fixes it later
  always_ff @(posedge rx_clk200 or negedge rst_n) begin
    if (!rst_n) begin
      second     <= 1'b0;
      data_first <= '0;
      edge_first <= '0;
      word_data  <= '0;
      word_edge  <= '0;
      word_valid <= 1'b0;
    end else begin
      second     <= !second;
      word_valid <= second;
      if (second) begin
        for (int lane = 0; lane < 8; lane++) begin
          word_data[8*lane +: 8] <= {data_in[4*lane +: 4], data_first[4*lane +: 4]};
          word_edge[8*lane +: 8] <= {edge_in[4*lane +: 4], edge_first[4*lane +: 4]};
        end
      end else begin
        data_first <= data_in;
        edge_first <= edge_in;
      end
    end
  end

endmodule
