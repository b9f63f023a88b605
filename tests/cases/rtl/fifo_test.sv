`timescale 1ns / 1ps

module fifo_test;

  logic         clk_core = 1'b0;
  logic         rx_clk200 = 1'b0;
  logic         rst_n = 1'b1;
  logic         write_enable = 1'b0;
  logic [127:0] write_word = '0;
  logic         recentre = 1'b0;
  logic [127:0] read_word;
  logic [2:0]   level;

  int checks = 0;
  int failures = 0;

  receive_fifo #(.WIDTH(128)) fifo (
    .rx_clk200, .rx_rst_n(rst_n), .write_enable, .write_word,
    .clk_core, .rst_n, .recentre, .read_word, .level
  );

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // the receive clock moves later by delay_step each time it is asked to
  always #5 clk_core = !clk_core;

  real phase_ns = 0.0;
  real delay_step = 0.0;
  initial begin
    #(phase_ns + 0.01);
    forever begin
      #2.5 rx_clk200 = !rx_clk200;
      if (delay_step > 0.0) begin
        #(delay_step);
        delay_step = 0.0;
      end
    end
  end

  // numbered words, one every second receive cycle
  logic [31:0] number = '0;
  always @(posedge rx_clk200) begin
    write_enable <= !write_enable;
    if (!write_enable) begin
      number     <= number + 32'd1;
      write_word <= {96'd0, number};
    end
  end

  // age of every entry as it is read, against the time of its write. the
  // FIFO holds four entries written 10 ns apart, so an age near 0 or 40 ns is
  // a read that races its write.
  realtime written [4];
  realtime age_min = 1.0e9;
  realtime age_max = 0.0;
  always @(posedge rx_clk200) if (write_enable) written[fifo.write_pointer[1:0]] = $realtime;

  // read words must follow each other, except around a re-centring
  int          quiet = 0;
  int          slips = 0;
  int          lowest = 7;
  int          highest = 0;
  logic [31:0] last_word;
  always @(posedge clk_core) begin
    if (recentre) quiet = 6;
    else if (quiet > 0) quiet--;
    else if (rst_n) begin
      if (read_word[31:0] != last_word + 32'd1) slips++;
      if (int'(level) < lowest) lowest = int'(level);
      if (int'(level) > highest) highest = int'(level);
      if ($realtime - written[fifo.read_pointer[1:0]] < age_min) age_min = $realtime - written[fifo.read_pointer[1:0]];
      if ($realtime - written[fifo.read_pointer[1:0]] > age_max) age_max = $realtime - written[fifo.read_pointer[1:0]];
    end
    last_word = read_word[31:0];
  end

  task automatic pulse_recentre();
    @(negedge clk_core);
    recentre = 1'b1;
    @(negedge clk_core);
    recentre = 1'b0;
  endtask

  initial begin
    // steady phases
    for (int step = 0; step < 8; step++) begin
      rst_n = 1'b0;
      #(1.3 * step + 0.4);
      rst_n = 1'b1;
      repeat (5) @(posedge clk_core);
      pulse_recentre();
      slips = 0;
      lowest = 7;
      highest = 0;
      age_min = 1.0e9;
      age_max = 0.0;
      repeat (1000) @(posedge clk_core);
      check(slips == 0, $sformatf("phase step %0d: %0d words dropped or repeated", step, slips));
      check(lowest <= highest && highest <= 1, $sformatf("phase step %0d: level %0d to %0d", step, lowest, highest));
      check(age_min >= 15.0 && age_max <= 35.0, $sformatf("phase step %0d: entries read %0.2f to %0.2f ns after their write", step, age_min, age_max));
    end

    // a scan of 80 steer writes, the ring 156 ps later after each
    slips = 0;
    lowest = 7;
    highest = 0;
    age_min = 1.0e9;
    age_max = 0.0;
    for (int point = 0; point < 80; point++) begin
      pulse_recentre();
      delay_step = 0.156;
      repeat (70) @(posedge clk_core);
    end
    check(slips == 0, $sformatf("scan with re-centring: %0d words dropped or repeated", slips));
    check(lowest <= highest && highest <= 1, $sformatf("scan with re-centring: level %0d to %0d", lowest, highest));
    check(age_min >= 15.0 && age_max <= 35.0, $sformatf("scan with re-centring: entries read %0.2f to %0.2f ns after their write", age_min, age_max));
    $display("scan with re-centring: %0d slips, level %0d to %0d, entries read %0.2f to %0.2f ns after their write",
             slips, lowest, highest, age_min, age_max);

    // ten times the move without re-centring loses words
    pulse_recentre();
    slips = 0;
    for (int point = 0; point < 800; point++) begin
      delay_step = 0.156;
      repeat (70) @(posedge clk_core);
    end
    $display("125 ns without re-centring: %0d slips", slips);
    check(slips > 0, "a 125 ns move without re-centring kept every word");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "fifo_test failed");
    $finish;
  end

endmodule
