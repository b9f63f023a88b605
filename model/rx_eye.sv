`timescale 1ps/1fs

module rx_eye #(
  parameter int LANES = 8
);

  localparam int POINTS = 1024;

  int bit_count;
  int steps;
  int points;
  real lowest_one [LANES][POINTS];
  real highest_zero [LANES][POINTS];
  bit ready;

  initial begin
    bit_count = model_params::integer_value("eye_bits", 16, model_params::HISTORY_BITS / 2);
    steps = model_params::integer_value("eye_steps", 8, POINTS / 2);
    points = 2 * steps;
    ready = 1'b1;
  end

  function automatic void clear();
    for (int lane = 0; lane < LANES; lane++)
      for (int i = 0; i < POINTS; i++) begin
        lowest_one[lane][i] = 1.0e9;
        highest_zero[lane][i] = -1.0e9;
      end
  endfunction

  function automatic void record(int lane, int point, bit value, real voltage);
    if (lane < 0 || lane >= LANES || point < 0 || point >= points) $fatal(1, "model: eye point %0d of lane %0d", point, lane);
    if (value && voltage < lowest_one[lane][point]) lowest_one[lane][point] = voltage;
    if (!value && voltage > highest_zero[lane][point]) highest_zero[lane][point] = voltage;
  endfunction

  // middle of the widest span of phases where every one lies above zero and every zero below
  // it, or the phase of the largest opening when no such span exists
  function automatic int centre_point(int lane);
    int best_first;
    int best_length;
    int first;
    int centre;
    if (lane < 0 || lane >= LANES) $fatal(1, "model: eye lane %0d", lane);
    best_first = -1;
    best_length = 0;
    first = -1;
    for (int i = 0; i <= points; i++) begin
      if (i < points && is_open(lane, i)) begin
        if (first < 0) first = i;
      end else if (first >= 0) begin
        if (i - first > best_length) begin
          best_length = i - first;
          best_first = first;
        end
        first = -1;
      end
    end
    if (best_length > 0) return best_first + (best_length - 1) / 2;
    centre = 0;
    for (int i = 1; i < points; i++)
      if (lowest_one[lane][i] - highest_zero[lane][i] > lowest_one[lane][centre] - highest_zero[lane][centre]) centre = i;
    return centre;
  endfunction

  function automatic bit is_open(int lane, int point);
    if (lane < 0 || lane >= LANES || point < 0 || point >= points) $fatal(1, "model: eye point %0d of lane %0d", point, lane);
    return lowest_one[lane][point] > 0.0 && highest_zero[lane][point] < 0.0;
  endfunction

  // open phases that run on without a break through the centre
  function automatic real width_ui(int lane);
    int centre;
    int first;
    int last;
    centre = centre_point(lane);
    if (!is_open(lane, centre)) return 0.0;
    first = centre;
    last = centre;
    while (first > 0 && is_open(lane, first - 1)) first--;
    while (last < points - 1 && is_open(lane, last + 1)) last++;
    return real'(last - first + 1) / steps;
  endfunction

  // largest opening over the scanned phases, which is how the transistor lane's eye height is read
  function automatic real height_mv(int lane);
    real best;
    bit found;
    if (lane < 0 || lane >= LANES) $fatal(1, "model: eye lane %0d", lane);
    best = 0.0;
    found = 1'b0;
    for (int i = 0; i < points; i++)
      if (lowest_one[lane][i] < 1.0e8 && highest_zero[lane][i] > -1.0e8
          && (!found || lowest_one[lane][i] - highest_zero[lane][i] > best)) begin
        best = lowest_one[lane][i] - highest_zero[lane][i];
        found = 1'b1;
      end
    if (!found) $fatal(1, "model: the eye of lane %0d holds no phase with both ones and zeros", lane);
    return best * 1000.0;
  endfunction

endmodule
