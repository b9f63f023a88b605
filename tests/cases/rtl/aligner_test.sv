`timescale 1ns / 1ps

module aligner_test;

  localparam int DELAY_MIN = 40;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        enable = 1'b0;
  logic [7:0]  sent_word;
  logic        sent_valid = 1'b0;
  logic [7:0]  received_word = '0;
  logic        clear = 1'b0;
  logic        search_enable = 1'b0;
  logic        run_clear = 1'b0;
  logic        count_start = 1'b0;
  logic [15:0] count_bits = '0;
  logic        found;
  logic [7:0]  delay;
  logic [3:0]  cycle_errors;
  logic        clean;
  logic [15:0] errors;
  logic        done;

  logic [7:0]  odd_sent_word;
  logic        odd_found;
  logic [7:0]  odd_delay;
  logic [3:0]  odd_cycle_errors;
  logic        odd_clean;
  logic [15:0] odd_errors;
  logic        odd_done;

  int checks = 0;
  int failures = 0;

  prbs7_generator #(.SEED(7'h7F)) generator (.clk, .rst_n, .enable, .word(sent_word));
  prbs7_generator #(.SEED(7'h7F), .INVERT(1'b1)) odd_generator (.clk, .rst_n, .enable, .word(odd_sent_word));

  word_aligner #(.DELAY_MIN(DELAY_MIN)) aligner (
    .clk, .rst_n, .sent_word, .sent_valid, .received_word, .clear, .search_enable, .run_clear,
    .count_start, .count_bits, .found, .delay, .cycle_errors, .clean, .errors, .done
  );

  // an odd lane sends and receives the complement, and must keep in step
  word_aligner #(.DELAY_MIN(DELAY_MIN), .INVERT(1'b1)) odd_aligner (
    .clk, .rst_n, .sent_word(odd_sent_word), .sent_valid, .received_word(~received_word), .clear,
    .search_enable, .run_clear, .count_start, .count_bits, .found(odd_found), .delay(odd_delay),
    .cycle_errors(odd_cycle_errors), .clean(odd_clean), .errors(odd_errors), .done(odd_done)
  );

  always #5 clk = !clk;

  always_ff @(posedge clk) sent_valid <= enable;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // received bit n is sent bit n - latency, where sent bit 8t + p is bit p of
  // the generator word in cycle t. chosen bits can be flipped, a stretch
  // replaced by noise, or the whole lane complemented.
  logic sent_bits [0:65535];
  int   cycle = 0;
  int   latency = 80;
  int   flip_from = -1;
  int   flip_to = -1;
  logic complement = 1'b0;
  logic invert = 1'b0;
  int   noise_seed = 5;

  always @(negedge clk) begin
    logic [7:0] next;
    for (int p = 0; p < 8; p++) sent_bits[8*cycle + p] = sent_word[p];
    for (int p = 0; p < 8; p++) begin
      int index;
      index = 8*cycle + p - latency;
      next[p] = (index >= 0) ? sent_bits[index] : 1'b0;
      if (8*cycle + p >= flip_from && 8*cycle + p < flip_to) next[p] = invert ? !next[p] : 1'($random(noise_seed));
    end
    received_word = complement ? ~next : next;
    cycle++;
  end

  int odd_apart = 0;
  always @(negedge clk)
    if ({odd_found, odd_delay, odd_cycle_errors, odd_clean, odd_errors, odd_done} !=
        {found, delay, cycle_errors, clean, errors, done}) odd_apart++;

  task automatic align(input int bits_late, output logic ok, output int cycles);
    latency = bits_late;
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    search_enable = 1'b1;
    cycles = 0;
    while (!(found && clean) && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    ok = found && clean;
  endtask

  initial begin
    logic ok;
    int   cycles;
    #1;
    check(!found && !clean && errors == 0 && done, "aligner not cleared in reset");
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    enable <= 1'b1;
    repeat (40) @(posedge clk);

    // every rotation at both ends of the window
    for (int end_point = 0; end_point < 2; end_point++)
      for (int rotation = 0; rotation < 8; rotation++) begin
        int bits_late;
        bits_late = (end_point == 0) ? DELAY_MIN + rotation : DELAY_MIN + 126 - rotation;
        align(bits_late, ok, cycles);
        check(ok && delay == 8'(bits_late),
              $sformatf("latency %0d: found %b clean %b delay %0d after %0d cycles", bits_late, found, clean, delay, cycles));
        check(cycles <= 127 + 128 + 8, $sformatf("latency %0d took %0d cycles", bits_late, cycles));
      end

    // below the window the delay aliases by one period
    align(DELAY_MIN - 3, ok, cycles);
    check(ok && delay == 8'(DELAY_MIN - 3 + 127), $sformatf("latency %0d: delay %0d", DELAY_MIN - 3, delay));

    // an error in the compared bits during the search, found on a later pass
    latency = 93;
    flip_from = 8 * (cycle + 2);
    flip_to = flip_from + 300;
    align(93, ok, cycles);
    check(ok && delay == 8'd93, $sformatf("noisy search: found %b clean %b delay %0d after %0d cycles", found, clean, delay, cycles));
    flip_from = -1;
    flip_to = -1;

    // an error after alignment restarts the search and the run
    search_enable = 1'b1;
    repeat (10) @(negedge clk);
    invert = 1'b1;
    flip_from = 8 * cycle + 20;
    flip_to = flip_from + 1;
    repeat (4) @(negedge clk);
    check(!clean, "an error did not restart the clean run");
    cycles = 0;
    while (!(found && clean) && cycles < 1000) begin
      @(negedge clk);
      cycles++;
    end
    check(found && clean && delay == 8'd93, $sformatf("after one error: delay %0d", delay));

    // exact aligned count over 1,024 bits
    search_enable = 1'b0;
    @(negedge clk);
    count_bits  = 16'd1024;
    count_start = 1'b1;
    @(negedge clk);
    count_start = 1'b0;
    flip_from = 8 * cycle + 100;
    flip_to = flip_from + 3;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(negedge clk);
      cycles++;
    end
    check(done && cycles >= 127 && cycles <= 132, $sformatf("count of 1024 bits took %0d cycles", cycles));
    check(errors == 3, $sformatf("three flipped bits counted %0d errors", errors));
    check(found && delay == 8'd93, "search ran while disabled");
    flip_from = -1;
    flip_to = -1;
    invert = 1'b0;

    // zeros sent in idle are not counted, whatever arrives
    @(negedge clk);
    count_bits  = 16'd0;
    count_start = 1'b1;
    @(negedge clk);
    count_start = 1'b0;
    clear = 1'b0;
    enable = 1'b0;
    flip_from = 8 * cycle;
    flip_to = flip_from + 8 * 300;
    repeat (300) @(negedge clk);
    enable = 1'b1;
    repeat (100) @(negedge clk);
    check(errors == 0, $sformatf("%0d errors counted around an idle", errors));
    check(found && delay == 8'd93, "alignment lost in idle");
    flip_from = -1;
    flip_to = -1;

    // 1,003 cycles of idle between runs of pattern leave the alignment and
    // the count exact
    @(negedge clk);
    count_bits  = 16'd0;
    count_start = 1'b1;
    @(negedge clk);
    count_start = 1'b0;
    enable = 1'b0;
    flip_from = 8 * cycle;
    flip_to = flip_from + 8 * 1003;
    repeat (1003) @(negedge clk);
    enable = 1'b1;
    repeat (20) @(negedge clk);
    count_bits  = 16'd2048;
    count_start = 1'b1;
    @(negedge clk);
    count_start = 1'b0;
    cycles = 0;
    while (!done && cycles < 400) begin
      @(negedge clk);
      cycles++;
    end
    check(done && errors == 0 && found && clean && delay == 8'd93,
          $sformatf("after 1003 idle cycles: done %b errors %0d found %b clean %b delay %0d", done, errors, found, clean, delay));
    flip_from = -1;
    flip_to = -1;

    // the rx_div2 start state moves the demux words by one ring cycle (2 bits)
    // and the 4:8 pairing by one demux word (4 bits), so the delay follows
    for (int start_state = 0; start_state < 2; start_state++)
      for (int pairing = 0; pairing < 2; pairing++) begin
        int bits_late;
        bits_late = 58 + 2 * start_state + 4 * pairing;
        align(bits_late, ok, cycles);
        search_enable = 1'b0;
        @(negedge clk);
        count_bits  = 16'd2048;
        count_start = 1'b1;
        @(negedge clk);
        count_start = 1'b0;
        cycles = 0;
        while (!done && cycles < 400) begin
          @(negedge clk);
          cycles++;
        end
        check(ok && delay == 8'(bits_late) && done && errors == 0,
              $sformatf("start state %0d, pairing %0d: delay %0d, %0d errors", start_state, pairing, delay, errors));
      end

    // a complemented lane never aligns
    complement = 1'b1;
    align(60, ok, cycles);
    check(!found, $sformatf("complemented lane aligned at %0d", delay));
    complement = 1'b0;

    check(odd_apart == 0, $sformatf("the odd lane's aligner differed in %0d cycles", odd_apart));

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "aligner_test failed");
    $finish;
  end

endmodule
