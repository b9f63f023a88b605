module scan_checker #(
  parameter bit INVERT = 1'b0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  word,
  input  logic        start,
  input  logic [15:0] bits,
  output logic [15:0] errors,
  output logic        done
);

  logic [7:0]  received;
  logic [6:0]  state;
  logic [6:0]  seed;
  logic [6:0]  next_state;
  logic [7:0]  predicted;
  logic [7:0]  mask;
  logic [3:0]  mismatches;
  logic [16:0] sum;
  logic [15:0] remaining;
  logic        seeding;

  assign received = INVERT ? ~word : word;

  // seven newest bits of the word, newest in bit 0
  always @* begin
    for (int k = 0; k < 7; k++) seed[k] = received[7 - k];
  end

  always @* begin
    next_state = state;
    for (int k = 0; k < 8; k++) begin
      predicted[k] = next_state[6] ^ next_state[5];
      next_state   = {next_state[5:0], predicted[k]};
    end
  end

  assign mask = (remaining >= 16'd8) ? 8'hFF : 8'((9'd1 << remaining[2:0]) - 9'd1);

  always @* begin
    logic [7:0] wrong;
    wrong      = (predicted ^ received) & mask;
    mismatches = '0;
    for (int k = 0; k < 8; k++) mismatches = mismatches + {3'd0, wrong[k]};
  end

  assign sum = 17'(errors) + 17'(mismatches);

  // the all-zero state cannot occur in the pattern and would predict zeros
  // for ever, so a dead lane seeded with it reads as saturated errors.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= '0;
      errors    <= '0;
      remaining <= '0;
      seeding   <= 1'b0;
      done      <= 1'b1;
    end else if (start) begin
      errors    <= '0;
      remaining <= bits;
      seeding   <= 1'b1;
      done      <= 1'b0;
    end else if (seeding) begin
      state   <= seed;
      seeding <= 1'b0;
      if (seed == '0)          errors <= 16'hFFFF;
      if (remaining == 16'd0)  done   <= 1'b1;
    end else if (!done) begin
      state     <= next_state;
      errors    <= sum[16] ? 16'hFFFF : sum[15:0];
      remaining <= (remaining > 16'd8) ? remaining - 16'd8 : 16'd0;
      if (remaining <= 16'd8) done <= 1'b1;
    end
  end

endmodule
