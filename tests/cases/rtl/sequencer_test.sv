`timescale 1ns / 1ps

module sequencer_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        command_valid = 1'b0;
  logic [3:0]  command = '0;
  logic        search_done = 1'b0;
  logic        search_failed = 1'b0;
  logic        locked = 1'b0;
  logic        lock_lost = 1'b0;
  logic [7:0]  lanes_found = '0;
  logic [7:0]  lanes_clean = '0;
  logic [63:0] delays = '0;
  logic [6:0]  cycle_errors = '0;
  logic [3:0]  state;
  logic [2:0]  fail_cause;
  logic        locked_status;
  logic        aligned_status;
  logic        search_start;
  logic        data_enable;
  logic        filter_enable;
  logic        aligner_clear;
  logic        aligner_search;
  logic        run_clear;

  int checks = 0;
  int failures = 0;

  sequencer control (
    .clk, .rst_n, .command_valid, .command, .search_done, .search_failed, .locked, .lock_lost,
    .lanes_found, .lanes_clean, .delays, .cycle_errors, .state, .fail_cause, .locked_status,
    .aligned_status, .search_start, .data_enable, .filter_enable, .aligner_clear, .aligner_search,
    .run_clear
  );

  always #5 clk = !clk;

  localparam int RESET = 0, BAND = 1, LOCK = 2, SCAN = 3, CHECK = 4, TRACKING = 5, IDLE = 6, FAIL = 7;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic send_command(input int code);
    @(negedge clk);
    command = 4'(code);
    command_valid = 1'b1;
    @(negedge clk);
    command_valid = 1'b0;
  endtask

  task automatic pulse_search_done(input logic failed);
    @(negedge clk);
    search_done = 1'b1;
    search_failed = failed;
    @(negedge clk);
    search_done = 1'b0;
    search_failed = 1'b0;
  endtask

  // waits for a state, counting cycles from the call
  task automatic wait_state(input int target, input int limit, output int cycles);
    cycles = 0;
    while (int'(state) != target && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
  endtask

  task automatic restart();
    lanes_found = '0;
    lanes_clean = '0;
    locked = 1'b0;
    send_command(6);
    check(state == 4'(RESET) && fail_cause == 3'd0, "restart did not reach reset");
  endtask

  // drives the sequencer into a state by its normal path
  task automatic reach(input int target);
    int cycles;
    restart();
    if (target == RESET) return;
    if (target == FAIL) begin
      send_command(5);
      return;
    end
    send_command(1);
    if (target == BAND) return;
    pulse_search_done(1'b0);
    if (target == LOCK) return;
    locked = 1'b1;
    wait_state(SCAN, 10, cycles);
    if (target == SCAN) return;
    send_command(2);
    if (target == CHECK) return;
    lanes_found = '1;
    lanes_clean = '1;
    wait_state(TRACKING, 600, cycles);
    if (target == TRACKING) return;
    send_command(3);
  endtask

  // check with one lane's delay set, every lane found and clean
  task automatic spread_case(input logic [63:0] values, input int lane, input logic [7:0] value,
                             input logic pass, input string name);
    int cycles;
    delays = values;
    delays[8*lane +: 8] = value;
    reach(CHECK);
    lanes_found = '1;
    lanes_clean = '1;
    wait_state(pass ? TRACKING : FAIL, 2000, cycles);
    check(pass ? state == 4'(TRACKING) : (state == 4'(FAIL) && fail_cause == 3'd6),
          $sformatf("%s: state %0d cause %0d", name, state, fail_cause));
  endtask

  // one lane lost and found again with a new delay, some cycles into check
  task automatic refound_case(input int after, input int lane, input logic [7:0] value, input logic pass);
    int cycles;
    reach(CHECK);
    lanes_found = '1;
    lanes_clean = '1;
    repeat (after) @(negedge clk);
    check(state == 4'(CHECK), $sformatf("left check within %0d cycles", after));
    lanes_found[lane] = 1'b0;
    @(negedge clk);
    delays[8*lane +: 8] = value;
    lanes_found[lane] = 1'b1;
    wait_state(pass ? TRACKING : FAIL, 2000, cycles);
    check(pass ? state == 4'(TRACKING) : (state == 4'(FAIL) && fail_cause == 3'd6),
          $sformatf("delay %0d found after %0d cycles: state %0d cause %0d", value, after, state, fail_cause));
  endtask

  initial begin
    int next_of [8][7];
    int cycles;

    for (int s = 0; s < 8; s++)
      for (int c = 1; c < 7; c++) next_of[s][c] = s;
    next_of[RESET][1]    = BAND;
    next_of[SCAN][2]     = CHECK;
    next_of[TRACKING][3] = IDLE;
    next_of[IDLE][4]     = TRACKING;
    for (int s = 0; s < 8; s++) begin
      next_of[s][5] = FAIL;
      next_of[s][6] = RESET;
    end

    for (int k = 0; k < 8; k++) delays[8*k +: 8] = 8'(90 + k % 3);
    #1;
    check(state == 4'(RESET) && !data_enable, "not in reset after reset");
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    // every command in every state
    for (int s = 0; s < 8; s++)
      for (int c = 1; c < 7; c++) begin
        reach(s);
        check(int'(state) == s, $sformatf("could not reach state %0d, in %0d", s, state));
        send_command(c);
        check(int'(state) == next_of[s][c], $sformatf("state %0d, command %0d: went to %0d, expected %0d", s, c, state, next_of[s][c]));
        if (c == 5 && s != FAIL) check(fail_cause == 3'd5, $sformatf("commanded fail gave cause %0d", fail_cause));
      end

    // outputs by state
    reach(SCAN);
    check(data_enable && !filter_enable && locked_status, "scan outputs");
    reach(IDLE);
    check(!data_enable && !filter_enable && aligned_status, "idle outputs");
    reach(FAIL);
    check(!data_enable && !locked_status, "fail outputs");

    // time-outs
    reach(BAND);
    wait_state(FAIL, 3000, cycles);
    check(fail_cause == 3'd1 && cycles >= 2040 && cycles <= 2050, $sformatf("band time-out: cause %0d after %0d cycles", fail_cause, cycles));
    reach(BAND);
    pulse_search_done(1'b1);
    check(state == 4'(FAIL) && fail_cause == 3'd1, "failed search did not fail with cause 1");
    reach(LOCK);
    wait_state(FAIL, 4000, cycles);
    check(fail_cause == 3'd2 && cycles >= 2990 && cycles <= 3002, $sformatf("lock time-out: cause %0d after %0d cycles", fail_cause, cycles));
    reach(SCAN);
    wait_state(FAIL, 13000, cycles);
    check(fail_cause == 3'd3 && cycles >= 11990 && cycles <= 12002, $sformatf("scan time-out: cause %0d after %0d cycles", fail_cause, cycles));
    reach(CHECK);
    wait_state(FAIL, 2000, cycles);
    check(fail_cause == 3'd6 && cycles >= 990 && cycles <= 1002, $sformatf("check without alignment: cause %0d after %0d cycles", fail_cause, cycles));
    reach(CHECK);
    lanes_found = '1;
    wait_state(FAIL, 2000, cycles);
    check(fail_cause == 3'd4, $sformatf("check without clean bits: cause %0d", fail_cause));

    // check waits 16 windows however early the lanes are clean, and holds the aligner 64 cycles
    reach(CHECK);
    lanes_found = '1;
    lanes_clean = '1;
    cycles = 0;
    while (!aligner_search) begin
      @(negedge clk);
      cycles++;
    end
    check(cycles >= 62 && cycles <= 66, $sformatf("aligner held %0d cycles", cycles));
    wait_state(TRACKING, 2000, cycles);
    check(state == 4'(TRACKING) && cycles >= 440, $sformatf("check passed after %0d more cycles", cycles));

    // a lane far from the median fails check with cause 6
    delays[8*2 +: 8] = 8'd120;
    reach(CHECK);
    lanes_found = '1;
    lanes_clean = '1;
    wait_state(FAIL, 2000, cycles);
    check(state == 4'(FAIL) && fail_cause == 3'd6, $sformatf("spread delays: state %0d cause %0d", state, fail_cause));

    // within 8 bits of the lower median passes, 9 bits fails, on either side
    spread_case({8{8'd90}}, 5, 8'd98, 1'b1, "lane 5 8 bits above");
    spread_case({8{8'd90}}, 5, 8'd99, 1'b0, "lane 5 9 bits above");
    spread_case({8{8'd90}}, 0, 8'd82, 1'b1, "lane 0 8 bits below");
    spread_case({8{8'd90}}, 7, 8'd81, 1'b0, "lane 7 9 bits below");
    spread_case({{4{8'd88}}, {4{8'd80}}}, 0, 8'd80, 1'b1, "four lanes 8 bits above the lower median");
    spread_case({{4{8'd89}}, {4{8'd80}}}, 0, 8'd80, 1'b0, "four lanes 9 bits above the lower median");
    spread_case({{3{8'd80}}, {5{8'd89}}}, 7, 8'd80, 1'b0, "three lanes 9 bits below the lower median");
    spread_case({{8'd91}, {8'd92}, {8'd98}, {8'd90}, {8'd91}, {8'd90}, {8'd91}, {8'd90}}, 0, 8'd90, 1'b1, "mixed delays");

    // a lane found again during check with another delay: the verdict is that
    // of the new delays, also when it is found again just before the settle ends
    for (int k = 0; k < 8; k++) delays[8*k +: 8] = 8'd90;
    refound_case(200, 3, 8'd99, 1'b0);
    refound_case(505, 3, 8'd99, 1'b0);
    for (int k = 0; k < 8; k++) delays[8*k +: 8] = 8'd90;
    delays[8*3 +: 8] = 8'd99;
    refound_case(200, 3, 8'd90, 1'b1);
    delays[8*3 +: 8] = 8'd99;
    refound_case(505, 3, 8'd90, 1'b1);
    for (int k = 0; k < 8; k++) delays[8*k +: 8] = 8'(90 + k % 3);

    // lock lost in scan, check and tracking
    foreach (next_of[target]) begin
      if (target != SCAN && target != CHECK && target != TRACKING) continue;
      reach(target);
      @(negedge clk);
      lock_lost = 1'b1;
      @(negedge clk);
      lock_lost = 1'b0;
      check(state == 4'(FAIL) && fail_cause == 3'd2, $sformatf("lock lost in state %0d: state %0d cause %0d", target, state, fail_cause));
    end

    // tracking monitor: four bad windows in a row, not three
    reach(TRACKING);
    cycle_errors = 7'd3;
    repeat (32 * 3) @(negedge clk);
    cycle_errors = 7'd0;
    repeat (100) @(negedge clk);
    check(state == 4'(TRACKING), "three bad windows left tracking");
    cycle_errors = 7'd3;
    wait_state(FAIL, 200, cycles);
    check(state == 4'(FAIL) && fail_cause == 3'd7 && cycles >= 32 * 3, $sformatf("monitor: cause %0d after %0d cycles", fail_cause, cycles));
    cycle_errors = 7'd0;

    // a second training after restart from tracking
    reach(TRACKING);
    restart();
    reach(TRACKING);
    check(state == 4'(TRACKING) && aligned_status, "second training did not reach tracking");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "sequencer_test failed");
    $finish;
  end

endmodule
