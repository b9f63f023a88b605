`timescale 1ps/1fs

module lane_model (
  output logic clk_core,
  output logic tx_clk200,
  input logic [31:0] tx_data,
  output logic rx_clk200,
  output logic [31:0] rx_data,
  output logic [31:0] rx_edge,
  output logic ring_div16,
  input logic [3:0] band,
  input logic hold,
  input logic [31:0] pd_weight,
  input logic [3:0] pd_sign,
  input logic [3:0] deemph,
  input logic data_enable,
  input logic [7:0] open_line,
  input real drift_ps_per_us,
  input logic eye_start,
  output real ring_mhz,
  output real phase_error_ps,
  output real loop_voltage,
  output logic lock,
  output real eye_height_mv,
  output real eye_width_ui,
  output logic eye_done
);

  localparam int LANES = 8;
  localparam int SAMPLES = model_params::RESPONSE_SAMPLES;

  logic ck;
  real launch_edge_ps;
  logic [31:0] word;
  real word_start_ps;
  int word_count;
  real level [32];
  real level_start_ps;
  int level_count;
  real clock_launch_ps;
  real clock_far_ps;
  real cycle_start_ps;
  real cycle_period_ps;
  int cycle_count;
  int demux_count;
  real demux_edge_ps;
  bit decision [4][LANES][4];
  logic checks_on;

  real unit_interval_ps;
  real centre_ps [16];
  real pin_peak_ps;
  bit responses_ready;
  bit phase_started;

  // transmit side
  tx_clock_source clock_source (.ck(ck), .tx_clk200(tx_clk200), .clk_core(clk_core), .launch_edge_ps(launch_edge_ps));
  tx_serializer #(.LANES(LANES)) serializer (
    .tx_clk200(tx_clk200), .tx_data(tx_data), .launch_edge_ps(launch_edge_ps),
    .word(word), .word_start_ps(word_start_ps), .word_count(word_count));
  tx_driver #(.LANES(LANES)) driver (
    .word(word), .word_start_ps(word_start_ps), .word_count(word_count), .deemph(deemph),
    .level(level), .level_start_ps(level_start_ps), .level_count(level_count));
  clk_driver clock_driver (.ck(ck), .launch_ps(clock_launch_ps));

  // board and pads
  channel #(.LANES(LANES)) line (
    .word(word), .level(level), .level_start_ps(level_start_ps), .level_count(level_count),
    .clock_launch_ps(clock_launch_ps), .open_line(open_line), .drift_ps_per_us(drift_ps_per_us),
    .clock_far_ps(clock_far_ps));
  pad_esd transmit_pad ();
  pad_esd receive_pad ();

  // receive side
  rx_preamp #(.LANES(LANES)) preamp ();
  rx_slicer #(.LANES(LANES)) slicer ();
  cml2cmos converter ();
  rx_div2 demux_divider (.cycle_count(demux_count), .clock_edge_ps(demux_edge_ps), .rx_clk200(rx_clk200));
  rx_demux24 #(.LANES(LANES)) demux (
    .rx_clk200(rx_clk200), .cycle_count(cycle_count), .decision(decision), .rx_data(rx_data), .rx_edge(rx_edge));
  rx_eye #(.LANES(LANES)) eye ();

  // clock path
  pll clock_path (
    .clock_far_ps(clock_far_ps), .band(band), .hold(hold), .pd_weight(pd_weight), .pd_sign(pd_sign),
    .checks_on(checks_on), .cycle_start_ps(cycle_start_ps), .cycle_period_ps(cycle_period_ps),
    .cycle_count(cycle_count), .ring_div16(ring_div16), .ring_mhz(ring_mhz), .loop_voltage(loop_voltage),
    .lock(lock));

  // the logic drives nothing defined before its first core edge
  initial checks_on = 1'b0;
  always @(posedge clk_core) checks_on <= 1'b1;

  // responses at the pins and at the latch inputs
  initial begin
    real response [SAMPLES];
    real latch_peak_ps;
    phase_started = 1'b0;
    phase_error_ps = 0.0;
    eye_height_mv = 0.0;
    eye_width_ui = 0.0;
    eye_done = 1'b0;
    demux_count = 0;
    demux_edge_ps = 0.0;
    for (int slot = 0; slot < 4; slot++)
      for (int lane = 0; lane < LANES; lane++)
        for (int k = 0; k < 4; k++) decision[slot][lane][k] = 1'b0;
    wait (line.ready && transmit_pad.ready && receive_pad.ready && preamp.ready && slicer.ready && converter.ready
          && demux_divider.ready && eye.ready);
    unit_interval_ps = line.unit_interval_ps;
    for (int source = 0; source < 3; source++) begin
      int count;
      count = (source == 0) ? line.pulse_count : line.crosstalk_count;
      response = line.board[source];
      transmit_pad.shape(response, count, line.step_ps, 0.0);
      receive_pad.shape(response, count, line.step_ps, preamp.input_ff);
      line.set_view(line.PINS, source, response);
      preamp.shape(response, count, line.step_ps);
      slicer.shape(response, count, line.step_ps);
      line.set_view(line.LATCH, source, response);
    end

    // widest worst-case eye at the latch for each de-emphasis code
    pin_peak_ps = peak_ps(line.PINS);
    latch_peak_ps = peak_ps(line.LATCH);
    for (int code = 0; code < 16; code++) begin
      eye.clear();
      for (int i = 0; i < eye.points; i++) begin
        real offset_ps;
        real main;
        real spread;
        offset_ps = latch_peak_ps - unit_interval_ps + i * unit_interval_ps / eye.steps;
        main = 0.0;
        spread = 0.0;
        for (int k = -3; k <= line.taps; k++) begin
          real symbol;
          symbol = (1.0 - driver.post_tap[code]) * line.sample(line.LATCH, 0, line.pulse_count, offset_ps + k * unit_interval_ps)
                   - driver.post_tap[code] * line.sample(line.LATCH, 0, line.pulse_count, offset_ps + (k - 1) * unit_interval_ps);
          if (k == 0) main = symbol;
          else spread += model_params::magnitude(symbol);
        end
        eye.record(0, i, 1'b1, main - spread);
        eye.record(0, i, 1'b0, spread - main);
      end
      centre_ps[code] = latch_peak_ps - unit_interval_ps + eye.centre_point(0) * unit_interval_ps / eye.steps;
    end
    responses_ready = 1'b1;
  end

  // every block has read its parameters at time 0
  initial begin
    $display("model_seed = %0d", model_params::seed());
    #0.5;
    model_params::check_all_requested();
  end

  function automatic real after_clock(real time_ps, real span_ps);
    return time_ps - span_ps * $floor(time_ps / span_ps);
  endfunction

  function automatic real peak_ps(bit which);
    int peak;
    peak = 0;
    for (int i = 1; i < line.pulse_count; i++)
      if (line.view[which][0][i] > line.view[which][0][peak]) peak = i;
    return line.start_ps + peak * line.step_ps;
  endfunction

  // slicers on ring phases 0, 2, 4 and 6 of every ring cycle
  initial forever begin
    real edge_ps [4];
    @(cycle_count);
    assert (responses_ready) else $fatal(1, "model: ring started before the responses were ready");
    for (int k = 0; k < 4; k++) edge_ps[k] = converter.edge_ps(cycle_start_ps + k * cycle_period_ps / 4.0);
    for (int lane = 0; lane < LANES; lane++)
      for (int k = 0; k < 4; k++)
        decision[cycle_count % 4][lane][k] = slicer.decide(lane, k,
          line.far_voltage(lane, edge_ps[k], line.LATCH) + preamp.input_error_v(lane));

    // demux clock from ring phase 1
    demux_edge_ps = cycle_start_ps + cycle_period_ps / 8.0 + converter.delay_ps;
    assert (demux_edge_ps + demux_divider.delay_ps < cycle_start_ps + cycle_period_ps)
      else $fatal(1, "model: demux clock edge falls past its ring cycle at %t", $realtime);
    demux_count = demux_count + 1;

    // sampling phase of ring phase 0 against the eye centre, unwrapped
    if (line.newest >= 0) begin
      real error_ps;
      error_ps = cycle_start_ps + converter.delay_ps - line.bit_time(0) - centre_ps[deemph];
      error_ps = error_ps - unit_interval_ps * $floor(error_ps / unit_interval_ps + 0.5);
      if (phase_started) begin
        real change;
        change = error_ps - phase_error_ps;
        change = change - unit_interval_ps * $floor(change / unit_interval_ps + 0.5);
        error_ps = phase_error_ps + change;
      end
      phase_error_ps = error_ps;
      phase_started = 1'b1;
    end
  end

  // eye at the receive pins over the next eye_bits bits, scanned over two UIs around the pulse peak
  initial forever begin
    int first;
    real limit_ps;
    real height_mv;
    real width_ui;
    real lowest_height_mv;
    real least_width_ui;
    @(posedge eye_start);
    eye_done = 1'b0;
    assert (data_enable) else $fatal(1, "model: eye measurement started with data_enable low at %t", $realtime);
    first = line.newest + 1;
    limit_ps = $realtime + 2.0 * (eye.bit_count + 16) * unit_interval_ps;
    while (line.newest < first + eye.bit_count + 8) begin
      model_params::pause(unit_interval_ps);
      assert ($realtime <= limit_ps) else $fatal(1, "model: eye measurement timed out at %t", $realtime);
    end
    assert (data_enable) else $fatal(1, "model: data_enable fell during the eye measurement at %t", $realtime);
    eye.clear();
    for (int i = 0; i < eye.points; i++) begin
      real offset_ps;
      offset_ps = pin_peak_ps - unit_interval_ps + i * unit_interval_ps / eye.steps;
      for (int m = first; m < first + eye.bit_count; m++)
        for (int lane = 0; lane < LANES; lane++)
          eye.record(lane, i, line.bit_value(lane, m), line.far_voltage(lane, line.bit_time(m) + offset_ps, line.PINS));
    end
    lowest_height_mv = 1.0e9;
    least_width_ui = 1.0e9;
    for (int lane = 0; lane < LANES; lane++) begin
      height_mv = eye.height_mv(lane);
      width_ui = eye.width_ui(lane);
      $display("eye_height_mv_lane%0d = %.2f", lane, height_mv);
      $display("eye_width_ui_lane%0d = %.4f", lane, width_ui);
      $display("eye_centre_ps_lane%0d = %.1f", lane,
               pin_peak_ps - unit_interval_ps + eye.centre_point(lane) * unit_interval_ps / eye.steps);
      if (height_mv < lowest_height_mv) lowest_height_mv = height_mv;
      if (width_ui < least_width_ui) least_width_ui = width_ui;
    end
    $display("eye_height_mv = %.2f", lowest_height_mv);
    $display("eye_width_ui = %.4f", least_width_ui);
    $display("eye_bits = %0d", eye.bit_count);

    // data and clock instants after a rising transmit clock edge, which the model places at multiples of its period
    $display("pin_centre_ps = %.1f", after_clock(line.bit_time(0) + pin_peak_ps - unit_interval_ps
                                                  + eye.centre_point(0) * unit_interval_ps / eye.steps, unit_interval_ps));
    $display("latch_centre_ps = %.1f", after_clock(line.bit_time(0) + centre_ps[deemph], unit_interval_ps));
    $display("ring_phase_ps = %.1f", after_clock(cycle_start_ps, 2.0 * unit_interval_ps));
    $display("slicer_clock_ps = %.1f", after_clock(cycle_start_ps + converter.delay_ps, 2.0 * unit_interval_ps));
    eye_height_mv = lowest_height_mv;
    eye_width_ui = least_width_ui;
    eye_done = 1'b1;
  end

endmodule
