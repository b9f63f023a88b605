`timescale 1ps/1fs

module pll_steering (
  input logic [31:0] pd_weight,
  input logic [3:0] pd_sign
);

  real period_ps;
  real lock_ps [64];
  bit ready;

  initial begin
    period_ps = model_params::positive("tx_clock_period_ps");
    for (int code = 0; code < 64; code++) begin
      lock_ps[code] = model_params::vector("steer_lock_ps", 64, code);
      if (lock_ps[code] < 0.0 || lock_ps[code] >= period_ps)
        $fatal(1, "model: steer_lock_ps[%0d] = %g lies outside one period", code, lock_ps[code]);
    end
    ready = 1'b1;
  end

  function automatic int units(int detector);
    logic [7:0] thermometer;
    int count;
    thermometer = pd_weight[8 * detector +: 8];
    count = $countones(thermometer);
    return (thermometer == 8'((9'd1 << count) - 9'd1)) ? count : -1;
  endfunction

  function automatic int virtual_index(int detector);
    return detector + (pd_sign[detector] ? 4 : 0);
  endfunction

  // the code of the weights: sector s with 8 - f units on virtual detector s and f on s + 1, or -1
  function automatic int code();
    int total;
    int active;
    int first;
    int second;
    total = 0;
    active = 0;
    first = -1;
    second = -1;
    if ($isunknown(pd_weight) || $isunknown(pd_sign)) return -1;
    for (int detector = 0; detector < 4; detector++) begin
      if (units(detector) < 0) return -1;
      total += units(detector);
      if (units(detector) > 0) begin
        active++;
        if (first < 0) first = detector;
        else second = detector;
      end
    end
    if (total != 8) return -1;
    if (active == 1) return 8 * virtual_index(first);
    if (active != 2) return -1;
    if ((virtual_index(second) - virtual_index(first) + 8) % 8 == 1)
      return 8 * virtual_index(first) + units(second);
    if ((virtual_index(first) - virtual_index(second) + 8) % 8 == 1)
      return 8 * virtual_index(second) + units(first);
    return -1;
  endfunction

  // lag of ring phase 0 behind the reference at lock
  function automatic real target_ps(logic [5:0] steer_code);
    return lock_ps[steer_code];
  endfunction

  // ideal detectors lock a quarter period late, 1/64 period earlier a code, so the table's
  // difference from that is added to the reference that every detector sees
  function automatic real correction_ps(logic [5:0] steer_code);
    real difference;
    difference = lock_ps[steer_code] - (period_ps / 4.0 - steer_code * period_ps / 64.0);
    return difference - period_ps * $floor(difference / period_ps + 0.5);
  endfunction

endmodule
