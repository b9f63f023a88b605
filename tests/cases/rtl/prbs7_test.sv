`timescale 1ns / 1ps

module prbs7_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic [7:0] word;
  logic [7:0] word_low;
  logic [7:0] word_inverted;
  logic [7:0] next_expected;

  int checks = 0;
  int failures = 0;

  // first words of b[n] = b[n-6] xor b[n-7], bit 0 first
  localparam logic [63:0] FIRST_FROM_7F = 64'h70BE_5734_4F14_3040;
  localparam logic [63:0] FIRST_FROM_01 = 64'h48E1_7CAE_689E_2860;

  prbs7_generator #(.SEED(7'h7F)) generator (.clk, .rst_n, .enable, .word);
  prbs7_generator #(.SEED(7'h01)) generator_low (.clk, .rst_n, .enable, .word(word_low));
  prbs7_generator #(.SEED(7'h7F), .INVERT(1'b1)) generator_inverted (.clk, .rst_n, .enable, .word(word_inverted));

  always #5 clk = !clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  logic bits [0:2047];
  logic [6:0] window;
  logic seen [128];
  int distinct;

  initial begin
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    @(posedge clk);
    check(word == 8'h00, "word is zero out of reset");

    // known first words
    enable <= 1'b1;
    for (int w = 0; w < 256; w++) begin
      @(posedge clk);
      #1;
      if (w < 8) begin
        check(word == FIRST_FROM_7F[8*w +: 8], $sformatf("seed 7F word %0d is %02h, expected %02h", w, word, FIRST_FROM_7F[8*w +: 8]));
        check(word_low == FIRST_FROM_01[8*w +: 8], $sformatf("seed 01 word %0d is %02h, expected %02h", w, word_low, FIRST_FROM_01[8*w +: 8]));
      end
      for (int k = 0; k < 8; k++) bits[8*w + k] = word[k];
    end
    for (int k = 0; k < 8; k++) next_expected[k] = bits[2048 - 127 + k];

    // period of exactly 127 bits
    for (int n = 0; n + 127 < 2048; n++)
      if (bits[n] != bits[n + 127]) begin
        check(1'b0, $sformatf("bit %0d differs from bit %0d", n, n + 127));
        break;
      end
    for (int n = 0; n < 128; n++) seen[n] = 1'b0;
    distinct = 0;
    for (int n = 0; n < 127; n++) begin
      for (int k = 0; k < 7; k++) window[k] = bits[n + k];
      if (!seen[window]) distinct++;
      seen[window] = 1'b1;
    end
    check(distinct == 127, $sformatf("%0d distinct 7-bit windows in one period, expected 127", distinct));
    check(!seen[0], "all-zero window appears");

    // stopped, zeros are sent and the pattern resumes where it left off
    enable <= 1'b0;
    repeat (5) @(posedge clk);
    #1;
    check(word == 8'h00 && word_inverted == 8'h00, "stopped generator does not send zeros");
    enable <= 1'b1;
    @(posedge clk);
    #1;
    check(word == next_expected, $sformatf("resumed with %02h, expected %02h", word, next_expected));

    // odd lanes send the complement
    check(word_inverted == ~word, "inverted generator is not the complement");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "prbs7_test failed");
    $finish;
  end

endmodule
