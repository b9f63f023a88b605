module prbs7_generator #(
  parameter logic [6:0] SEED   = 7'h7F,
  parameter bit         INVERT = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  output logic [7:0] word
);

  logic [6:0] state;
  logic [6:0] next_state;
  logic [7:0] next_word;

  // x^7 + x^6 + 1, bit 0 first on the line
  always @* begin
    next_state = state;
    for (int k = 0; k < 8; k++) begin
      next_word[k] = next_state[6] ^ next_state[5];
      next_state   = {next_state[5:0], next_word[k]};
    end
  end

  // stopped, the generator keeps its state and sends zeros
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SEED;
      word  <= '0;
    end else if (enable) begin
      state <= next_state;
      word  <= INVERT ? ~next_word : next_word;
    end else begin
      word  <= '0;
    end
  end

endmodule
