`timescale 1ns / 1ps

module checker_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [7:0]  word;
  logic [7:0]  word_inverted;
  logic [7:0]  received = '0;
  logic [7:0]  received_inverted = '0;
  logic        start = 1'b0;
  logic [15:0] bits = 16'd128;
  logic [15:0] errors;
  logic [15:0] errors_inverted;
  logic        done;
  logic        done_inverted;

  int checks = 0;
  int failures = 0;

  prbs7_generator #(.SEED(7'h7F)) generator (.clk, .rst_n, .enable, .word);
  prbs7_generator #(.SEED(7'h0C), .INVERT(1'b1)) generator_inverted (.clk, .rst_n, .enable, .word(word_inverted));

  scan_checker plain (.clk, .rst_n, .word(received), .start, .bits, .errors, .done);
  scan_checker #(.INVERT(1'b1)) checker_inverted (
    .clk, .rst_n, .word(received_inverted), .start, .bits, .errors(errors_inverted), .done(done_inverted)
  );

  always #5 clk = !clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // the line shifts the pattern by a number of bits, flips chosen bits
  // (counted from the seed word) and can stick at a level
  logic [15:0] line;
  logic [15:0] line_inverted;
  int          shift = 3;
  int          flip_at [4];
  int          stuck = -1;
  int          bit_count;

  always @(posedge clk) begin
    logic [7:0] next;
    logic [7:0] next_inverted;
    line          = {word, line[15:8]};
    line_inverted = {word_inverted, line_inverted[15:8]};
    next          = line[shift +: 8];
    next_inverted = line_inverted[shift +: 8];
    for (int k = 0; k < 8; k++)
      for (int f = 0; f < 4; f++)
        if (bit_count + k == flip_at[f]) begin
          next[k]          = !next[k];
          next_inverted[k] = !next_inverted[k];
        end
    if (stuck >= 0) begin
      next          = stuck ? 8'hFF : 8'h00;
      next_inverted = stuck ? 8'hFF : 8'h00;
    end
    received          <= next;
    received_inverted <= next_inverted;
    bit_count = bit_count + 8;
  end

  // count of N bits
  task automatic count(input int n, output int lost, output int lost_inverted);
    int cycles;
    @(negedge clk);
    bits  = 16'(n);
    start = 1'b1;
    bit_count = 0;
    @(negedge clk);
    start = 1'b0;
    cycles = 0;
    while (!(done && done_inverted) && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    check(done && done_inverted, "count did not end");
    check(cycles <= (n + 7) / 8 + 3, $sformatf("count of %0d bits took %0d cycles", n, cycles));
    lost = errors;
    lost_inverted = errors_inverted;
  endtask

  initial begin
    int lost;
    int lost_inverted;
    for (int f = 0; f < 4; f++) flip_at[f] = -100;
    #1;
    check(done && errors == 0, "checker not idle in reset");
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    enable <= 1'b1;
    repeat (10) @(posedge clk);

    // clean line at any boundary
    for (int s = 0; s < 8; s++) begin
      shift = s;
      repeat (3) @(posedge clk);
      count(128, lost, lost_inverted);
      check(lost == 0 && lost_inverted == 0, $sformatf("shift %0d: %0d and %0d errors on a clean line", s, lost, lost_inverted));
    end

    // single errors after the seed count once, the last partial word is masked
    flip_at[0] = 20;
    count(128, lost, lost_inverted);
    check(lost == 1 && lost_inverted == 1, $sformatf("one error counted %0d and %0d times", lost, lost_inverted));
    flip_at[0] = 20;
    flip_at[1] = 77;
    flip_at[2] = 135;
    count(128, lost, lost_inverted);
    check(lost == 3 && lost_inverted == 3, $sformatf("three errors counted %0d and %0d times", lost, lost_inverted));
    flip_at[0] = 8 + 13;
    flip_at[1] = -100;
    flip_at[2] = -100;
    count(13, lost, lost_inverted);
    check(lost == 0, $sformatf("error after 13 bits counted %0d times in a count of 13", lost));
    count(14, lost, lost_inverted);
    check(lost == 1, $sformatf("error at bit 14 counted %0d times in a count of 14", lost));

    // an error among the seed bits gives many
    for (int position = 1; position < 8; position++) begin
      flip_at[0] = position;
      count(128, lost, lost_inverted);
      check(lost > 16 && lost_inverted > 16, $sformatf("seed bit %0d in error gave %0d and %0d errors", position, lost, lost_inverted));
    end
    flip_at[0] = -100;

    // dead lanes never read clean
    stuck = 0;
    repeat (2) @(posedge clk);
    count(128, lost, lost_inverted);
    check(lost == 16'hFFFF, $sformatf("lane stuck at 0 read %0d errors", lost));
    check(lost_inverted > 16, $sformatf("inverted lane stuck at 0 read %0d errors", lost_inverted));
    stuck = 1;
    repeat (2) @(posedge clk);
    count(128, lost, lost_inverted);
    check(lost > 16, $sformatf("lane stuck at 1 read %0d errors", lost));
    check(lost_inverted == 16'hFFFF, $sformatf("inverted lane stuck at 1 read %0d errors", lost_inverted));
    stuck = -1;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "checker_test failed");
    $finish;
  end

endmodule
