`timescale 1ns / 1ps

module frequency_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ring_div16 = 1'b0;
  logic        search_start = 1'b0;
  logic [3:0]  band;
  logic        hold;
  logic        search_done;
  logic        search_failed;
  logic        locked;
  logic        lock_lost;
  logic [15:0] frequency;

  int checks = 0;
  int failures = 0;

  frequency_acquisition acquisition (
    .clk, .rst_n, .ring_div16, .search_start,
    .band, .hold, .search_done, .search_failed, .locked, .lock_lost, .frequency
  );

  always #5 clk = !clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // synthetic ring with bands 8% apart, band 0 fastest. band right_band runs
  // at 400 MHz times (1 + above) with hold high, and with hold low the loop
  // pulls the ring to 400 MHz times (1 + locked_error).
  int  right_band = 7;
  real above = 0.02;
  real locked_error = 0.0;
  real ring_mhz = 400.0;

  always @* begin
    if (hold) ring_mhz = 400.0 * (1.0 + above) * (1.08 ** (real'(right_band) - real'(band)));
    else      ring_mhz = 400.0 * (1.0 + locked_error);
  end

  initial begin
    #3.7;
    forever #(8000.0 / ring_mhz) ring_div16 = !ring_div16;
  end

  task automatic search(input int expected, input logic fails);
    int cycles;
    logic done;
    logic failed;
    search_start <= 1'b1;
    @(posedge clk);
    search_start <= 1'b0;
    cycles = 0;
    done = 1'b0;
    while (!done && cycles < 2048) begin
      @(posedge clk);
      #1;
      done = search_done;
      failed = search_failed;
      cycles++;
    end
    check(done, $sformatf("search for band %0d did not end", expected));
    check(band == 4'(expected), $sformatf("search found band %0d, expected %0d (%.1f MHz above)", band, expected, 400.0 * above));
    check(failed == fails, $sformatf("search for band %0d: failed is %b", expected, failed));
    check(!hold, "hold still high after the search");
    check(cycles <= 5 * 288 + 4, $sformatf("search took %0d cycles", cycles));
  endtask

  task automatic lock_wait(input logic expected);
    int cycles;
    int lost;
    cycles = 0;
    lost = 0;
    while (!(expected && locked) && cycles < 3000) begin
      @(posedge clk);
      #1;
      if (lock_lost) lost++;
      cycles++;
    end
    check(locked == expected, $sformatf("lock is %b after %0d cycles with a %.4f error", locked, cycles, locked_error));
    if (expected) check(cycles >= 4 * 256, $sformatf("locked after only %0d cycles", cycles));
    else          check(lost >= 6, $sformatf("lock_lost pulsed %0d times in 3000 cycles", lost));
  endtask

  initial begin
    #1;
    check(hold && band == 4'd0, "hold low or band not 0 in reset");
    repeat (3) @(posedge clk);
    rst_n <= 1'b1;
    repeat (3) @(posedge clk);

    // right band at each end and inside, 2% fast at mid-scale
    right_band = 7;
    search(7, 1'b0);
    right_band = 0;
    search(0, 1'b0);
    right_band = 15;
    search(15, 1'b0);
    right_band = 11;
    search(11, 1'b0);
    right_band = 4;
    search(4, 1'b0);

    // 6% fast, the next slower band is nearer
    above = 0.06;
    right_band = 4;
    search(5, 1'b0);
    right_band = 14;
    search(15, 1'b0);
    right_band = 15;
    search(15, 1'b0);
    above = 0.02;

    // every band 20% slow or 20% fast fails
    right_band = -1;
    above = -0.2 / 1.08;
    search(0, 1'b1);
    right_band = 15;
    above = 0.2;
    search(15, 1'b1);
    above = 0.02;

    // lock over four windows, and its loss
    right_band = 9;
    search(9, 1'b0);
    locked_error = 0.0;
    lock_wait(1'b1);
    check(frequency >= 16'd63 && frequency <= 16'd65, $sformatf("count %0d at 400 MHz", frequency));
    locked_error = 0.015;
    lock_wait(1'b0);
    check(frequency >= 16'd64 && frequency <= 16'd66, $sformatf("count %0d at 406 MHz", frequency));
    locked_error = -0.015;
    lock_wait(1'b0);
    locked_error = 0.0;
    search(9, 1'b0);
    lock_wait(1'b1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "frequency_test failed");
    $finish;
  end

endmodule
