module stage_8to4 (
  input  logic        tx_clk200,
  input  logic        rst_n,
  input  logic [63:0] word,
  input  logic        word_toggle,
  output logic [31:0] tx_data
);

  logic [63:0] captured;
  logic        captured_toggle;
  logic        last_toggle;
  logic [31:0] second_half;
  logic [31:0] first_half;
  logic [31:0] later_half;

  // word and word_toggle come from clk_core. both are captured on every
  // tx_clk200 edge, and a change of the toggle marks the first capture of a
  // new word, so the edge that coincides with the core edge only repeats it.
  always_ff @(posedge tx_clk200 or negedge rst_n) begin
    if (!rst_n) begin
      captured        <= '0;
      captured_toggle <= 1'b0;
      last_toggle     <= 1'b0;
    end else begin
      captured        <= word;
      captured_toggle <= word_toggle;
      last_toggle     <= captured_toggle;
    end
  end

  // lane b: bits 8b+3..8b go first, then 8b+7..8b+4
  always @* begin
    for (int lane = 0; lane < 8; lane++) begin
      first_half[4*lane +: 4] = captured[8*lane +: 4];
      later_half[4*lane +: 4] = captured[8*lane+4 +: 4];
    end
  end

  always_ff @(posedge tx_clk200 or negedge rst_n) begin
    if (!rst_n) begin
      tx_data     <= '0;
      second_half <= '0;
    end else if (captured_toggle != last_toggle) begin
      tx_data     <= first_half;
      second_half <= later_half;
    end else begin
      tx_data     <= second_half;
    end
  end

endmodule
