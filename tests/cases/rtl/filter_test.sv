`timescale 1ns / 1ps

module filter_test;

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic              enable = 1'b0;
  logic [63:0]       data = '0;
  logic [63:0]       edges = '0;
  logic              steer_load = 1'b0;
  logic [5:0]        steer_value = '0;
  logic              excursion_clear = 1'b0;
  logic [5:0]        steer;
  logic signed [4:0] integrator;
  logic [5:0]        excursion;

  int checks = 0;
  int failures = 0;

  digital_filter filter (
    .clk, .rst_n, .enable, .data, .edges, .steer_load, .steer_value, .excursion_clear,
    .steer, .integrator, .excursion
  );

  always #5 clk = !clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  // line bits come one word ahead, so that each edge between d7 and the next
  // word's d0 can be given. the closed loop takes its edges from the clock
  // position against the eye centre.
  localparam int LATE = 0, EARLY = 1, BALANCED = 2, LOOP = 3;

  int         mode = BALANCED;
  int         late_cycles = 16;
  logic       discard_only = 1'b0;
  logic [6:0] lfsr [8];
  logic [7:0] ahead [8];
  logic       last_bit [8];
  int         seed = 7;
  int         cycle_in_window;
  real        position_ps = 0.0;
  real        drift_ps = 0.0;
  real        drift_ps_per_cycle = 0.0;
  int         unwrapped = 0;
  int         delayed_unwrapped [16];
  logic [5:0] last_steer;
  logic       toggle = 1'b0;
  logic       alternating = 1'b0;
  int         peak_after;

  function automatic int unwrapped_peak_after_reverse();
    return peak_after;
  endfunction

  function automatic logic [7:0] next_word(input int lane);
    logic [7:0] word;
    if (alternating) return 8'h55;
    for (int k = 0; k < 8; k++) begin
      word[k] = lfsr[lane][6] ^ lfsr[lane][5];
      lfsr[lane] = {lfsr[lane][5:0], word[k]};
    end
    return word;
  endfunction

  function automatic logic alternate(input logic before_bit, input logic now_bit, input logic next_bit);
    if (before_bit == now_bit && now_bit != next_bit) toggle = !toggle;
    return toggle ? next_bit : now_bit;
  endfunction

  function automatic logic edge_sample(input logic before_bit, input logic now_bit, input logic next_bit);
    real noise;
    case (mode)
      LATE:     return (cycle_in_window < late_cycles || !discard_only) ? next_bit : alternate(before_bit, now_bit, next_bit);
      EARLY:    return now_bit;
      BALANCED: return alternate(before_bit, now_bit, next_bit);
      default: begin
        noise = real'($random(seed) % 1000) * 0.03;
        return (position_ps + noise > 0.0) ? next_bit : now_bit;
      end
    endcase
  endfunction

  initial for (int lane = 0; lane < 8; lane++) begin
    lfsr[lane] = 7'(lane * 11 + 3);
    last_bit[lane] = 1'b0;
    ahead[lane] = next_word(lane);
  end

  // one word a cycle, and the loop's own delay of 12 cycles
  always @(posedge clk) begin
    logic [7:0] word;
    logic [7:0] edge_word;
    // a word sent now is voted two cycles later
    cycle_in_window = (int'(filter.cycle) + 2) % 32;
    for (int lane = 0; lane < 8; lane++) begin
      word = ahead[lane];
      ahead[lane] = next_word(lane);
      for (int k = 0; k < 8; k++)
        edge_word[k] = edge_sample(k == 0 ? last_bit[lane] : word[k - 1], word[k], k == 7 ? ahead[lane][0] : word[k + 1]);
      last_bit[lane] = word[7];
      data[8*lane +: 8]  <= word;
      edges[8*lane +: 8] <= edge_word;
    end

    if (steer == last_steer + 6'd1) unwrapped++;
    else if (steer == last_steer - 6'd1) unwrapped--;
    last_steer = steer;
    for (int k = 15; k > 0; k--) delayed_unwrapped[k] = delayed_unwrapped[k - 1];
    delayed_unwrapped[0] = unwrapped;
    drift_ps = drift_ps + drift_ps_per_cycle;
    position_ps = drift_ps - 39.0 * real'(delayed_unwrapped[11]);
  end

  task automatic restart(input logic [5:0] code);
    enable <= 1'b0;
    rst_n <= 1'b0;
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    steer_value <= code;
    steer_load <= 1'b1;
    @(posedge clk);
    steer_load <= 1'b0;
    @(posedge clk);
    unwrapped = 0;
    last_steer = code;
    for (int k = 0; k < 16; k++) delayed_unwrapped[k] = 0;
  endtask

  // runs a number of windows and checks that steer moves at most one code in each
  task automatic run_windows(input int windows, output int steps);
    int changes;
    int since_change;
    logic [5:0] previous;
    steps = 0;
    peak_after = 0;
    since_change = 32;
    previous = steer;
    enable <= 1'b1;
    for (int c = 0; c < 32 * windows; c++) begin
      @(posedge clk);
      #1;
      since_change++;
      if (steer != previous) begin
        check(since_change >= 32, $sformatf("steer moved twice within %0d cycles", since_change));
        check(steer == previous + 6'd1 || steer == previous - 6'd1,
              $sformatf("steer jumped from %0d to %0d", previous, steer));
        steps += (steer == previous + 6'd1) ? 1 : -1;
        if (steps > peak_after) peak_after = steps;
        since_change = 0;
      end
      previous = steer;
    end
  endtask

  initial begin
    int steps;
    #1;
    check(steer == 6'd0 && integrator == 5'sd0 && excursion == 6'd0, "filter not cleared in reset");

    // a late clock raises steer, one code a window, across 63 to 0
    restart(6'd60);
    mode = LATE;
    run_windows(10, steps);
    check(steps >= 9 && steps <= 10, $sformatf("late clock: %0d steps in 10 windows", steps));
    check(steer == 6'(60 + steps), $sformatf("late clock: steer %0d after %0d steps from 60", steer, steps));
    check(integrator == 5'sd8, $sformatf("integrator %0d, expected the limit of 8", integrator));
    check(excursion == 6'(steps), $sformatf("excursion %0d after %0d steps", excursion, steps));

    // an early clock lowers steer
    restart(6'd3);
    mode = EARLY;
    run_windows(10, steps);
    check(steps <= -9 && steps >= -10, $sformatf("early clock: %0d steps in 10 windows", steps));
    check(integrator == -5'sd8, $sformatf("integrator %0d, expected the limit of -8", integrator));

    // balanced votes hold steer
    restart(6'd20);
    mode = BALANCED;
    run_windows(10, steps);
    check(steps == 0 && steer == 6'd20, $sformatf("balanced votes moved steer by %0d", steps));

    // votes in the first 16 cycles of a window are discarded
    restart(6'd20);
    mode = LATE;
    discard_only = 1'b1;
    run_windows(10, steps);
    check(steps == 0, $sformatf("discarded votes moved steer by %0d", steps));
    discard_only = 1'b0;

    // a push held for 50 windows leaves at most one step pending, plus the
    // window in which the votes reverse
    restart(6'd10);
    mode = LATE;
    run_windows(50, steps);
    mode = EARLY;
    run_windows(12, steps);
    check(unwrapped_peak_after_reverse() <= 2, $sformatf("steer went on %0d codes after the reversal", peak_after));
    check(steps <= -5, $sformatf("early clock after the push: %0d steps in 12 windows", steps));

    // transitions that do not follow a run cast no vote
    restart(6'd20);
    mode = LATE;
    alternating = 1'b1;
    run_windows(10, steps);
    check(steps == 0, $sformatf("alternating bits moved steer by %0d", steps));
    alternating = 1'b0;

    // disabled, nothing moves
    restart(6'd20);
    mode = LATE;
    enable <= 1'b0;
    repeat (320) @(posedge clk);
    #1;
    check(steer == 6'd20, "steer moved while disabled");

    // closed loop around a clock that starts 200 ps late and then drifts
    restart(6'd32);
    mode = LOOP;
    drift_ps = 200.0;
    drift_ps_per_cycle = 0.0;
    run_windows(40, steps);
    check(steps >= 4 && steps <= 7, $sformatf("loop took %0d steps for 200 ps", steps));
    excursion_clear <= 1'b1;
    @(posedge clk);
    excursion_clear <= 1'b0;
    run_windows(100, steps);
    $display("locked loop: steer hunts %0d codes peak to peak over 100 windows", excursion);
    check(excursion <= 6'd2, $sformatf("steer hunts %0d codes at lock", excursion));

    drift_ps_per_cycle = 0.02;
    run_windows(200, steps);
    $display("drift of 2 ps/us over 64 us: %0d steps, clock %.1f ps from the centre", steps, position_ps);
    check(steps >= 2 && steps <= 5, $sformatf("%0d steps for 128 ps of drift", steps));
    check(position_ps > -40.0 && position_ps < 40.0, $sformatf("clock left %.1f ps from the centre", position_ps));

    // a phase slipping at 5e-4 (500 ps/us) outruns the loop, so steer moves more
    // than two codes in every span of 1,024 cycles and lock wait never passes
    drift_ps_per_cycle = 5.0;
    for (int span = 0; span < 3; span++) begin
      excursion_clear <= 1'b1;
      @(posedge clk);
      excursion_clear <= 1'b0;
      run_windows(32, steps);
      $display("slip of 500 ps/us, span %0d: %0d steps, excursion %0d codes", span, steps, excursion);
      check(excursion > 6'd2, $sformatf("slipping phase held steer within %0d codes over 1,024 cycles", excursion));
    end
    drift_ps_per_cycle = 0.0;

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "filter_test failed");
    $finish;
  end

endmodule
