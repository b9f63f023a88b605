`timescale 1ps/1fs

module pll (
  input real clock_far_ps,
  input logic [3:0] band,
  input logic hold,
  input logic [31:0] pd_weight,
  input logic [3:0] pd_sign,
  input logic checks_on,
  output real cycle_start_ps,
  output real cycle_period_ps,
  output int cycle_count,
  output logic ring_div16,
  output real ring_mhz,
  output real loop_voltage,
  output logic lock
);

  real reference_ps;
  real period_ps;
  real window_ps;
  int lock_cycles;
  real lock_timeout_ps;
  int in_window;
  real release_ps;
  bit waiting;
  int last_band;
  int last_code;
  bit last_hold;

  clk_receiver receiver (.far_ps(clock_far_ps), .reference_ps(reference_ps));
  pll_xorpd detector0 ();
  pll_xorpd detector1 ();
  pll_xorpd detector2 ();
  pll_xorpd detector3 ();
  pll_steering steering (.pd_weight(pd_weight), .pd_sign(pd_sign));
  pll_chargepump pump ();
  pll_loopfilter filter ();
  pll_ring ring ();
  ring_div16 divider (.cycle_count(cycle_count), .ring_div16(ring_div16));

  function automatic real wrap(real time_ps);
    return time_ps - period_ps * $floor(time_ps / period_ps + 0.5);
  endfunction

  function automatic real detector_current_ua(real lag_ps, real ring_period_ps);
    real step;
    step = ring_period_ps / 8.0;
    return pump.output_ua(detector0.current_ua(lag_ps, steering.units(0), pd_sign[0]),
                          detector1.current_ua(lag_ps + step, steering.units(1), pd_sign[1]),
                          detector2.current_ua(lag_ps + 2.0 * step, steering.units(2), pd_sign[2]),
                          detector3.current_ua(lag_ps + 3.0 * step, steering.units(3), pd_sign[3]));
  endfunction

  initial begin
    real start_ps;
    real elapsed_ps;
    real previous_ps;
    period_ps = model_params::positive("tx_clock_period_ps");
    window_ps = model_params::positive("lock_window_ps");
    lock_cycles = model_params::integer_value("lock_cycles", 1, 1000000);
    lock_timeout_ps = model_params::positive("lock_timeout_ns") * 1000.0;
    start_ps = model_params::scalar("ring_start_ps");
    if (start_ps < 0.0) $fatal(1, "model: ring_start_ps must not be negative");
    cycle_start_ps = 0.0;
    cycle_period_ps = period_ps;
    cycle_count = 0;
    ring_mhz = 0.0;
    loop_voltage = 0.0;
    lock = 1'b0;
    in_window = 0;
    waiting = 1'b0;
    release_ps = 0.0;
    last_band = -1;
    last_code = -1;
    last_hold = 1'b1;
    wait (receiver.ready && detector0.ready && detector1.ready && detector2.ready && detector3.ready
          && steering.ready && pump.ready && filter.ready && ring.ready);
    model_params::pause(start_ps + 1.0);
    previous_ps = $realtime;
    forever begin
      real now_ps;
      real lag_ps;
      real current_ua;
      int code;
      now_ps = $realtime;
      elapsed_ps = now_ps - previous_ps;
      previous_ps = now_ps;
      assert (!checks_on || (!$isunknown(band) && !$isunknown(hold)))
        else $fatal(1, "model: band or hold unknown at %t", $realtime);
      code = steering.code();
      assert (!checks_on || hold || code >= 0)
        else $fatal(1, "model: illegal steer weights %h signs %b with the loop running at %t", pd_weight, pd_sign, $realtime);

      // detectors, pump and filter
      lag_ps = now_ps - reference_ps;
      lag_ps = lag_ps - period_ps * $floor(lag_ps / period_ps);
      current_ua = detector_current_ua(lag_ps - ((code >= 0) ? steering.correction_ps(6'(code)) : 0.0), cycle_period_ps);
      filter.step(current_ua, elapsed_ps, hold, pump.limit_v);
      loop_voltage = filter.voltage;

      // ring
      ring_mhz = ring.frequency_mhz(band, filter.voltage);
      cycle_period_ps = 1.0e6 / ring_mhz;
      cycle_start_ps = now_ps;
      cycle_count = cycle_count + 1;

      // lock monitor
      if (!hold && code >= 0 && model_params::magnitude(wrap(lag_ps - steering.target_ps(6'(code)))) < window_ps) in_window++;
      else in_window = 0;
      lock = in_window >= lock_cycles;
      if (hold || !checks_on) waiting = 1'b0;
      else if (last_hold || int'(band) != last_band || (waiting && code != last_code)) begin
        waiting = ring.reaches(band, 1.0e6 / period_ps, pump.limit_v);
        release_ps = now_ps;
      end
      if (lock) waiting = 1'b0;

      // reported once and not fatal, so that the logic's own time-out decides the outcome
      if (waiting && now_ps - release_ps > lock_timeout_ps) begin
        $display("model: no lock %.1f ns after release in band %0d, which reaches %.1f MHz, at %t",
                 lock_timeout_ps / 1000.0, band, 1.0e6 / period_ps, $realtime);
        waiting = 1'b0;
      end
      last_hold = hold;
      last_band = int'(band);
      last_code = code;

      model_params::pause(cycle_period_ps);
    end
  end

endmodule
