`timescale 1ps/1fs

module channel #(
  parameter int LANES = 8
) (
  input logic [4*LANES-1:0] word,
  input real level [4*LANES],
  input real level_start_ps,
  input int level_count,
  input real clock_launch_ps,
  input logic [LANES-1:0] open_line,
  input real drift_ps_per_us,
  output real clock_far_ps
);

  localparam int SAMPLES = model_params::RESPONSE_SAMPLES;
  localparam int HISTORY = model_params::HISTORY_BITS;
  localparam bit PINS = 1'b0;
  localparam bit LATCH = 1'b1;

  real unit_interval_ps;
  real step_ps;
  real start_ps;
  int pulse_count;
  int crosstalk_count;
  int taps;
  int crosstalk_taps;
  real line_delay_ps;
  real drift_ps;

  // board responses of the data pair and of each neighbour into it, then as seen at the
  // receive pins and at the latch inputs
  real board [3][SAMPLES];
  real view [2][3][SAMPLES];

  real levels [LANES][HISTORY];
  bit bits [LANES][HISTORY];
  real origin_ps;
  int newest;
  bit ready;

  initial begin
    unit_interval_ps = model_params::positive("tx_clock_period_ps") / 2.0;
    step_ps = model_params::positive("pulse_step_ps");
    start_ps = model_params::scalar("pulse_start_ps");
    pulse_count = model_params::count("pulse_response");
    crosstalk_count = model_params::count("crosstalk_left");
    if (pulse_count < 2 || pulse_count > SAMPLES || crosstalk_count < 2 || crosstalk_count > pulse_count)
      $fatal(1, "model: pulse_response needs 2 to %0d samples and the crosstalk 2 up to as many", SAMPLES);
    for (int i = 0; i < SAMPLES; i++) begin
      board[0][i] = (i < pulse_count) ? model_params::vector("pulse_response", pulse_count, i) : 0.0;
      board[1][i] = (i < crosstalk_count) ? model_params::vector("crosstalk_left", crosstalk_count, i) : 0.0;
      board[2][i] = (i < crosstalk_count) ? model_params::vector("crosstalk_right", crosstalk_count, i) : 0.0;
    end
    view[PINS] = board;
    view[LATCH] = board;
    taps = $rtoi($ceil((pulse_count - 1) * step_ps / unit_interval_ps)) + 1;
    crosstalk_taps = $rtoi($ceil((crosstalk_count - 1) * step_ps / unit_interval_ps)) + 1;
    if (taps + 8 > HISTORY / 2) $fatal(1, "model: pulse_response spans more bits than the history keeps");
    line_delay_ps = model_params::positive("clock_line_delay_ps");
    drift_ps = 0.0;
    origin_ps = 0.0;
    newest = -1;
    for (int lane = 0; lane < LANES; lane++)
      for (int n = 0; n < HISTORY; n++) begin
        levels[lane][n] = 0.0;
        bits[lane][n] = 1'b0;
      end
    clock_far_ps = clock_launch_ps + line_delay_ps;
    ready = 1'b1;

    // slow drift of the clock line's delay
    forever begin
      #1000.0;
      drift_ps = drift_ps + drift_ps_per_us * 1.0e-3;
      clock_far_ps = clock_launch_ps + line_delay_ps + drift_ps;
    end
  end

  function automatic void set_view(bit which, int source, input real response [SAMPLES]);
    if (source < 0 || source > 2) $fatal(1, "model: channel response %0d", source);
    view[which][source] = response;
  endfunction

  // launched bits, on a grid of one UI from the first word
  initial forever begin
    int first;
    @(level_count);
    if (newest < 0) origin_ps = level_start_ps;
    first = newest + 1;
    assert (model_params::magnitude(origin_ps + first * unit_interval_ps - level_start_ps) < 0.01)
      else $fatal(1, "model: word at %.3f ps is off the bit grid", level_start_ps);
    for (int k = 0; k < 4; k++)
      for (int lane = 0; lane < LANES; lane++) begin
        levels[lane][(first + k) % HISTORY] = level[4 * lane + k];
        bits[lane][(first + k) % HISTORY] = word[4 * lane + k];
      end
    newest = first + 3;
  end

  function automatic real bit_time(int n);
    return origin_ps + n * unit_interval_ps;
  endfunction

  function automatic bit bit_value(int lane, int n);
    if (lane < 0 || lane >= LANES || n < 0 || n > newest || newest - n >= HISTORY)
      $fatal(1, "model: bit %0d of lane %0d is not in the history", n, lane);
    return bits[lane][n % HISTORY];
  endfunction

  function automatic real level_of(int lane, int n);
    if (n < 0 || lane < 0 || lane >= LANES) return 0.0;
    return levels[lane][n % HISTORY];
  endfunction

  function automatic real sample(bit which, logic [1:0] source, int count, real offset_ps);
    real position;
    int index;
    position = (offset_ps - start_ps) / step_ps;
    if (position < 0.0) return 0.0;
    index = $rtoi(position);
    if (index >= count - 1) return 0.0;
    return view[which][source][index] + (position - index) * (view[which][source][index + 1] - view[which][source][index]);
  endfunction

  // superposition of every bit still ringing at time t, with both neighbours' crosstalk
  function automatic real far_voltage(int lane, real t, bit which);
    real sum;
    int last;
    if (lane < 0 || lane >= LANES) $fatal(1, "model: channel lane %0d", lane);
    if (open_line[lane]) return 0.0;
    last = $rtoi($floor((t - origin_ps - start_ps) / unit_interval_ps));
    if (last < 0 || newest < 0) return 0.0;
    assert (last <= newest)
      else $fatal(1, "model: sample at %.1f ps needs bit %0d, only %0d launched", t, last, newest);
    assert (newest - (last - taps) < HISTORY)
      else $fatal(1, "model: sample at %.1f ps reaches past the bit history", t);
    sum = 0.0;
    for (int n = last; n > last - taps && n >= 0; n--) begin
      real offset;
      offset = t - bit_time(n);
      sum += levels[lane][n % HISTORY] * sample(which, 2'd0, pulse_count, offset);
      if (n > last - crosstalk_taps) begin
        sum += level_of(lane - 1, n) * sample(which, 2'd1, crosstalk_count, offset);
        sum += level_of(lane + 1, n) * sample(which, 2'd2, crosstalk_count, offset);
      end
    end
    return sum;
  endfunction

endmodule
