module sequencer #(
  parameter int BAND_TIMEOUT    = 2048,
  parameter int LOCK_TIMEOUT    = 3000,
  parameter int SCAN_TIMEOUT    = 12000,
  parameter int CHECK_TIMEOUT   = 1000,
  parameter int ALIGN_HOLD      = 64,
  parameter int CHECK_SETTLE    = 512,
  parameter int MONITOR_LIMIT   = 64,
  parameter int MONITOR_WINDOWS = 4,
  parameter int DELAY_SPREAD    = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        command_valid,
  input  logic [3:0]  command,
  input  logic        search_done,
  input  logic        search_failed,
  input  logic        locked,
  input  logic        lock_lost,
  input  logic [7:0]  lanes_found,
  input  logic [7:0]  lanes_clean,
  input  logic [63:0] delays,
  input  logic [6:0]  cycle_errors,
  output logic [3:0]  state,
  output logic [2:0]  fail_cause,
  output logic        locked_status,
  output logic        aligned_status,
  output logic        search_start,
  output logic        data_enable,
  output logic        filter_enable,
  output logic        aligner_clear,
  output logic        aligner_search,
  output logic        run_clear
);

  localparam logic [3:0] RESET = 4'd0, BAND = 4'd1, LOCK = 4'd2, SCAN = 4'd3,
                         CHECK = 4'd4, TRACKING = 4'd5, IDLE = 4'd6, FAIL = 4'd7;

  localparam logic [2:0] BAND_SEARCH = 3'd1, TRACK = 3'd2, GO_IDLE = 3'd3, WAKE = 3'd4,
                         GO_FAIL = 3'd5, RESTART = 3'd6;

  localparam logic [2:0] NO_CAUSE = 3'd0, BAND_LOST = 3'd1, LOCK_FAILED = 3'd2, SCAN_TIMED_OUT = 3'd3,
                         CHECK_TIMED_OUT = 3'd4, COMMANDED = 3'd5, NOT_ALIGNED = 3'd6,
                         TRACKING_LOST = 3'd7;

  logic [13:0] timer;
  logic [3:0]  next_state;
  logic [2:0]  next_cause;
  logic [2:0]  rank_lane;
  logic [2:0]  other_lane;
  logic [3:0]  rank;
  logic [3:0]  rank_now;
  logic [7:0]  delay_i;
  logic [7:0]  delay_j;
  logic        below;
  logic [7:0]  median;
  logic [7:0]  distance;
  logic        ranked;
  logic        spread_ok;
  logic        spread_ready;
  logic [6:0]  tracked_errors;
  logic [4:0]  window_cycle;
  logic [11:0] window_errors;
  logic [2:0]  bad_windows;
  logic        monitor_tripped;

  logic [7:0]  commanded;

  always @* begin
    commanded = '0;
    if (command_valid && command < 4'd8) commanded[command[2:0]] = 1'b1;
  end

  // every lane shares the clock and the pipelines, so a delay far from the
  // lower median means a lane aligned to another lane's pattern. the rule is
  // evaluated serially, one comparison a cycle: first the rank of each delay in
  // turn until the one of rank 3 (ties broken by lane) is met, then the distance
  // of every delay from it, 72 cycles at most. a delay is written only in the
  // cycle its lane is found, so the evaluation starts again in every cycle in
  // which a lane is not found, and its verdict is that of the present delays.
  assign delay_i = delays[8*rank_lane +: 8];
  assign delay_j = delays[8*other_lane +: 8];
  assign below   = delay_j < delay_i || (delay_j == delay_i && other_lane < rank_lane);
  assign rank_now = rank + {2'd0, below};
  assign distance = (delay_j > median) ? delay_j - median : median - delay_j;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rank_lane    <= '0;
      other_lane   <= '0;
      rank         <= '0;
      median       <= '0;
      ranked       <= 1'b0;
      spread_ok    <= 1'b1;
      spread_ready <= 1'b0;
    end else if (!(&lanes_found)) begin
      rank_lane    <= '0;
      other_lane   <= '0;
      rank         <= '0;
      ranked       <= 1'b0;
      spread_ok    <= 1'b1;
      spread_ready <= 1'b0;
    end else if (!ranked) begin
      other_lane <= other_lane + 3'd1;
      if (other_lane == 3'd7) begin
        rank      <= '0;
        rank_lane <= rank_lane + 3'd1;
        if (rank_now == 4'd3) begin
          median <= delay_i;
          ranked <= 1'b1;
        end
      end else begin
        rank <= rank_now;
      end
    end else if (!spread_ready) begin
      other_lane <= other_lane + 3'd1;
      if (distance > 8'(DELAY_SPREAD)) spread_ok <= 1'b0;
      if (other_lane == 3'd7) spread_ready <= 1'b1;
    end
  end

  // fail and restart apply in every state
  always @* begin
    next_state = state;
    next_cause = fail_cause;
    case (state)
      RESET:
        if (commanded[BAND_SEARCH]) next_state = BAND;
      BAND:
        if (search_done && search_failed) begin
          next_state = FAIL;
          next_cause = BAND_LOST;
        end else if (search_done) begin
          next_state = LOCK;
        end else if (timer >= 14'(BAND_TIMEOUT)) begin
          next_state = FAIL;
          next_cause = BAND_LOST;
        end
      LOCK:
        if (locked) begin
          next_state = SCAN;
        end else if (timer >= 14'(LOCK_TIMEOUT)) begin
          next_state = FAIL;
          next_cause = LOCK_FAILED;
        end
      SCAN:
        if (lock_lost) begin
          next_state = FAIL;
          next_cause = LOCK_FAILED;
        end else if (commanded[TRACK]) begin
          next_state = CHECK;
        end else if (timer >= 14'(SCAN_TIMEOUT)) begin
          next_state = FAIL;
          next_cause = SCAN_TIMED_OUT;
        end
      CHECK:
        if (lock_lost) begin
          next_state = FAIL;
          next_cause = LOCK_FAILED;
        end else if (timer > 14'(CHECK_SETTLE) && &lanes_found && &lanes_clean && spread_ready) begin
          next_state = spread_ok ? TRACKING : FAIL;
          next_cause = spread_ok ? fail_cause : NOT_ALIGNED;
        end else if (timer >= 14'(CHECK_TIMEOUT)) begin
          next_state = FAIL;
          next_cause = &lanes_found ? CHECK_TIMED_OUT : NOT_ALIGNED;
        end
      TRACKING:
        if (lock_lost) begin
          next_state = FAIL;
          next_cause = LOCK_FAILED;
        end else if (monitor_tripped) begin
          next_state = FAIL;
          next_cause = TRACKING_LOST;
        end else if (commanded[GO_IDLE]) begin
          next_state = IDLE;
        end
      IDLE:
        if (commanded[WAKE]) next_state = TRACKING;
      default: ;
    endcase

    if (commanded[GO_FAIL] && state != FAIL) begin
      next_state = FAIL;
      next_cause = COMMANDED;
    end
    if (commanded[RESTART]) begin
      next_state = RESET;
      next_cause = NO_CAUSE;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= RESET;
      fail_cause     <= NO_CAUSE;
      timer          <= '0;
      locked_status  <= 1'b0;
      aligned_status <= 1'b0;
    end else begin
      state      <= next_state;
      fail_cause <= next_cause;
      timer      <= (next_state != state) ? '0 : ((timer == '1) ? timer : timer + 14'd1);
      if (next_state == RESET || next_state == BAND) locked_status <= 1'b0;
      else if (state == LOCK && next_state == SCAN)  locked_status <= 1'b1;
      if (next_state != TRACKING && next_state != IDLE) aligned_status <= 1'b0;
      else if (state == CHECK)                          aligned_status <= 1'b1;
    end
  end

  assign search_start   = state == RESET && next_state == BAND;
  assign data_enable    = state == BAND || state == LOCK || state == SCAN || state == CHECK || state == TRACKING;
  assign filter_enable  = state == CHECK || state == TRACKING;
  assign aligner_clear  = state != CHECK && next_state == CHECK;
  assign aligner_search = state == CHECK && timer >= 14'(ALIGN_HOLD);
  assign run_clear      = state == CHECK && timer == 14'(CHECK_SETTLE);

  // tracking monitor, aligned errors summed over the lanes in 32-cycle windows.
  // the errors are registered first, because the aligners' compare and the lane
  // sum leave no time for the window sum. the monitor trips a cycle later.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) tracked_errors <= '0;
    else        tracked_errors <= (state == TRACKING) ? cycle_errors : 7'd0;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle    <= '0;
      window_errors   <= '0;
      bad_windows     <= '0;
      monitor_tripped <= 1'b0;
    end else if (state != TRACKING || next_state != TRACKING) begin
      window_cycle    <= '0;
      window_errors   <= '0;
      bad_windows     <= '0;
      monitor_tripped <= 1'b0;
    end else begin
      window_cycle <= window_cycle + 5'd1;
      if (window_cycle == 5'd31) begin
        window_errors <= '0;
        if (window_errors + 12'(tracked_errors) > 12'(MONITOR_LIMIT)) begin
          bad_windows     <= bad_windows + 3'd1;
          monitor_tripped <= bad_windows == 3'(MONITOR_WINDOWS - 1);
        end else begin
          bad_windows <= '0;
        end
      end else begin
        window_errors <= window_errors + 12'(tracked_errors);
      end
    end
  end

endmodule
