`timescale 1ps/1fs

module model_selfcheck;

  localparam int LANES = 8;

  logic clk_core;
  logic tx_clk200;
  logic [31:0] tx_data;
  logic rx_clk200;
  logic [31:0] rx_data;
  logic [31:0] rx_edge;
  logic ring_div16;
  logic [3:0] band;
  logic hold;
  logic [31:0] pd_weight;
  logic [3:0] pd_sign;
  logic [3:0] deemph;
  logic data_enable;
  logic [7:0] open_line;
  real drift_ps_per_us;
  logic eye_start;
  real ring_mhz;
  real phase_error_ps;
  real loop_voltage;
  logic lock;
  real eye_height_mv;
  real eye_width_ui;
  logic eye_done;

  lane_model model (.*);

  logic [6:0] prbs [LANES];
  bit sent [LANES][$];
  bit received [LANES][$];
  bit received_edge [LANES][$];
  bit recording;
  int failures;
  int divided_edges;

  // steer code to detector weights, as the logic decodes it
  function automatic void steer(int code);
    int sector;
    int weight;
    pd_weight = '0;
    pd_sign = '0;
    sector = code / 8;
    weight = code % 8;
    for (int side = 0; side < 2; side++) begin
      int virtual_index;
      int units;
      virtual_index = (sector + side) % 8;
      units = (side == 1) ? weight : 8 - weight;
      if (units > 0) begin
        pd_weight[8 * (virtual_index % 4) +: 8] = 8'((9'd1 << units) - 9'd1);
        pd_sign[virtual_index % 4] = virtual_index >= 4;
      end
    end
  endfunction

  // PRBS7, x^7 + x^6 + 1, bit 4b of each lane first on the line
  always @(posedge tx_clk200) begin
    logic [31:0] next;
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 4; k++) begin
        logic fresh;
        fresh = prbs[lane][6] ^ prbs[lane][5];
        prbs[lane] = {prbs[lane][5:0], fresh};
        next[4 * lane + k] = fresh;
        sent[lane].push_back(fresh);
      end
    tx_data <= next;
  end

  always @(posedge rx_clk200)
    if (recording)
      for (int lane = 0; lane < LANES; lane++)
        for (int k = 0; k < 4; k++) begin
          received[lane].push_back(rx_data[4 * lane + k]);
          received_edge[lane].push_back(rx_edge[4 * lane + k]);
        end

  always @(posedge ring_div16) divided_edges++;

  // e(k) lies between q(k) and q(k + 1), so it must equal both wherever they agree
  function automatic int edge_errors(int lane);
    int count;
    count = 0;
    for (int i = 0; i + 1 < received[lane].size(); i++)
      if (received[lane][i] == received[lane][i + 1] && received_edge[lane][i] != received[lane][i]) count++;
    return count;
  endfunction

  // last time the phase error stood more than 5 ps from its target within a window
  task automatic settle_time(real target, real window_ps, output real settled_ps);
    real start;
    start = $realtime;
    settled_ps = 0.0;
    repeat ($rtoi(window_ps / 100.0)) begin
      #100.0;
      if (model_params::magnitude(phase_error_ps - target) > 5.0) settled_ps = $realtime - start;
    end
  endtask

  // fewest mismatches against the sent bits over the latencies the lane can have, the least latency first
  function automatic int lane_errors(int lane, int first_sent, output int latency);
    int best;
    if (lane < 0 || lane >= LANES) $fatal(1, "lane %0d", lane);
    best = received[lane].size() + 1;
    latency = -1;
    for (int offset = first_sent + 8; offset >= first_sent - 700 && offset >= 0; offset--) begin
      int count;
      count = 0;
      for (int i = 0; i < received[lane].size(); i++) if (received[lane][i] != sent[lane][offset + i]) count++;
      if (count < best) begin
        best = count;
        latency = first_sent - offset;
      end
    end
    return best;
  endfunction

  task automatic fail(string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  task automatic settle_phase(int code, output real error);
    steer(code);
    #1000000.0;
    error = phase_error_ps;
  endtask

  initial begin
    string name;
    int right_band;
    int code;
    int bit_count;
    logic [7:0] expected;
    real centre_mhz;
    for (int lane = 0; lane < LANES; lane++) prbs[lane] = 7'(lane + 1);
    failures = 0;
    recording = 0;
    tx_data = '0;
    hold = 1'b1;
    deemph = 4'd0;
    data_enable = 1'b1;
    open_line = '0;
    drift_ps_per_us = 0.0;
    eye_start = 1'b0;
    steer(0);
    if (!$value$plusargs("case=%s", name)) $fatal(1, "give +case=NAME");
    if (!$value$plusargs("band=%d", right_band)) $fatal(1, "give +band=N");
    if (!$value$plusargs("steer=%d", code)) code = 0;
    if (!$value$plusargs("bits=%d", bit_count)) bit_count = 4000;
    if ($value$plusargs("deemph=%d", deemph)) ;
    if ($value$plusargs("open=%h", open_line)) ;
    expected = open_line;
    if ($value$plusargs("expect=%h", expected)) ;
    band = 4'(right_band);

    if (name == "lock" || name == "faults") begin
      real first;
      real second;
      int step_codes [4];
      int first_sent;
      step_codes = '{code, 7, 31, 63};
      #500000.0;
      divided_edges = 0;
      #500000.0;
      centre_mhz = model_params::vector("ring_band_mhz", 16, right_band);
      $display("hold_mhz = %.3f", ring_mhz);
      $display("divided_edges = %0d", divided_edges);
      if (model_params::magnitude(ring_mhz - centre_mhz) > 1.0e-6 * centre_mhz)
        fail($sformatf("ring at %.3f MHz with hold high, band centre %.3f", ring_mhz, centre_mhz));
      if (model_params::magnitude(divided_edges - ring_mhz / 32.0) > 1.0)
        fail($sformatf("%0d ring_div16 edges in 500 ns at %.3f MHz", divided_edges, ring_mhz));
      hold = 1'b0;
      fork
        begin
          wait (lock);
          $display("lock_ns = %.1f", ($realtime - 1000000.0) / 1000.0);
          $display("loop_voltage = %.4f", loop_voltage);
        end
        begin
          #5000000.0;
          if (!lock) fail("no lock 5 us after hold fell");
        end
      join_any
      disable fork;

      // one-code steps, across a sector and around the wrap
      foreach (step_codes[i]) begin
        real table_step;
        settle_phase(step_codes[i], first);
        settle_phase((step_codes[i] + 1) % 64, second);
        table_step = model_params::vector("steer_lock_ps", 64, (step_codes[i] + 1) % 64)
                     - model_params::vector("steer_lock_ps", 64, step_codes[i]);
        table_step = table_step - 2500.0 * $floor(table_step / 2500.0 + 0.5);
        $display("step_ps_%0d = %.2f", step_codes[i], second - first);
        if (model_params::magnitude(second - first - table_step) > 2.0)
          fail($sformatf("code %0d to %0d moved %.2f ps, table %.2f ps", step_codes[i], (step_codes[i] + 1) % 64,
                         second - first, table_step));
      end

      // centre the data sampler and compare bits
      second = second - 1250.0 * $floor(second / 1250.0 + 0.5);
      code = ((step_codes[3] + 1) % 64 + $rtoi($floor(second / 39.0625 + 0.5)) + 64) % 64;
      settle_phase(code, first);
      $display("steer = %0d", code);
      $display("phase_error_ps = %.2f", first);
      first_sent = sent[0].size();
      recording = 1;
      repeat (bit_count) #1250.0;
      recording = 0;
      for (int lane = 0; lane < LANES; lane++) begin
        int errors;
        int misplaced;
        int latency;
        errors = lane_errors(lane, first_sent, latency);
        misplaced = edge_errors(lane);
        $display("errors_lane%0d = %0d", lane, errors);
        $display("bits_lane%0d = %0d", lane, received[lane].size());
        $display("edge_errors_lane%0d = %0d", lane, misplaced);
        $display("latency_bits_lane%0d = %0d", lane, latency);
        if (name == "lock" && (errors != 0 || misplaced != 0))
          fail($sformatf("lane %0d: %0d errors, %0d edge samples off their runs", lane, errors, misplaced));
        if (name == "faults" && expected[lane] && errors == 0) fail($sformatf("faulty lane %0d shows no errors", lane));
        if (name == "faults" && !expected[lane] && errors != 0) fail($sformatf("lane %0d: %0d errors", lane, errors));
      end

      // a scan step of four codes settles within the 500 ns that training waits
      begin
        real settled;
        first = phase_error_ps;
        steer((code + 4) % 64);
        settle_time(first - 4.0 * 39.0625, 1000000.0, settled);
        $display("settle_ns = %.1f", settled / 1000.0);
        if (settled > 500000.0) fail($sformatf("a four-code step settled after %.1f ns", settled / 1000.0));
      end

      // the clock line drifts, and the loop carries the sampling phase with it
      begin
        first = phase_error_ps;
        drift_ps_per_us = 50.0;
        #2000000.0;
        drift_ps_per_us = 0.0;
        #1000000.0;
        $display("drift_moved_ps = %.2f", phase_error_ps - first);
        if (model_params::magnitude(phase_error_ps - first - 100.0) > 2.0)
          fail($sformatf("100 ps of clock drift moved the sampling phase %.2f ps", phase_error_ps - first));
      end
    end else if (name == "wrong_band") begin
      #1000000.0;
      centre_mhz = model_params::vector("ring_band_mhz", 16, right_band);
      $display("hold_mhz = %.3f", ring_mhz);
      if (model_params::magnitude(ring_mhz - centre_mhz) > 1.0e-6 * centre_mhz)
        fail($sformatf("ring at %.3f MHz with hold high, band centre %.3f", ring_mhz, centre_mhz));
      hold = 1'b0;
      #5000000.0;
      $display("released_mhz = %.3f", ring_mhz);
      if (lock) fail("locked in a wrong band");
      if (model_params::magnitude(ring_mhz - 400.0) < 20.0) fail($sformatf("ring reached %.3f MHz in a wrong band", ring_mhz));
    end else if (name == "eye") begin
      int enable;
      if ($value$plusargs("enable=%d", enable)) data_enable = enable != 0;
      #2000000.0;
      eye_start = 1'b1;
      wait (eye_done);
    end else if (name == "illegal") begin
      #1000000.0;
      pd_weight = 32'h0000_000F;
      pd_sign = '0;
      hold = 1'b0;
      #1000000.0;
    end else if (name == "release") begin
      #1000000.0;
      hold = 1'b0;
      #10000000.0;
      if (!lock) fail("no lock 10 us after hold fell");
    end else $fatal(1, "unknown case %s", name);

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("PASS");
    $finish;
  end

endmodule
