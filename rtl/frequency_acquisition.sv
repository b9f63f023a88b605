module frequency_acquisition #(
  parameter int SETTLE_CYCLES = 32,
  parameter int COUNT_CYCLES  = 256,
  parameter int TARGET        = 64,
  parameter int RANGE_LOW     = 54,
  parameter int RANGE_HIGH    = 74
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_div16,
  input  logic        search_start,
  output logic [3:0]  band,
  output logic        hold,
  output logic        search_done,
  output logic        search_failed,
  output logic        locked,
  output logic        lock_lost,
  output logic [15:0] frequency
);

  logic        searching;
  logic [2:0]  ring_sync;
  logic        ring_edge;
  logic [8:0]  phase;
  logic [8:0]  window_length;
  logic        settling;
  logic [15:0] edges;
  logic [15:0] count;
  logic        window_done;
  logic [2:0]  trial;
  logic [3:0]  trial_bit;
  logic        passed;
  logic        pass_seen;
  logic [15:0] pass_count;
  logic [3:0]  lower_band;
  logic [15:0] lower_count;
  logic [15:0] upper_count;
  logic [15:0] chosen_count;
  logic [3:0]  chosen_band;
  logic [15:0] history [4];
  logic [2:0]  filled;
  logic [17:0] total;
  logic        counted;
  logic        in_range;

  // ring_div16 is asynchronous to the core clock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) ring_sync <= '0;
    else        ring_sync <= {ring_sync[1:0], ring_div16};
  end

  assign ring_edge = ring_sync[1] && !ring_sync[2];

  // a band change restarts the window with a settling time. after the search
  // the windows follow each other without a gap, so a sum of four is an
  // exact count over 1,024 cycles.
  assign window_length = settling ? 9'(SETTLE_CYCLES + COUNT_CYCLES) : 9'(COUNT_CYCLES);
  assign window_done   = (phase == window_length - 9'd1);
  assign count         = ((!settling || phase >= 9'(SETTLE_CYCLES)) && ring_edge) ? edges + 16'd1 : edges;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= '0;
      edges     <= '0;
      frequency <= '0;
    end else if (search_start) begin
      phase <= '0;
      edges <= '0;
    end else begin
      phase <= window_done ? '0 : phase + 9'd1;
      if (window_done) begin
        frequency <= count;
        edges     <= '0;
      end else begin
        edges <= count;
      end
    end
  end

  // successive approximation from the top bit, a higher band is slower,
  // then band b + 1 is counted too and the count nearer the target wins
  assign trial_bit = 4'b1000 >> trial[1:0];
  assign passed    = count >= 16'(TARGET);

  always @* begin
    logic [15:0] lower_error;
    logic [15:0] upper_error;
    lower_error  = (lower_count >= 16'(TARGET)) ? lower_count - 16'(TARGET) : 16'(TARGET) - lower_count;
    upper_error  = (upper_count >= 16'(TARGET)) ? upper_count - 16'(TARGET) : 16'(TARGET) - upper_count;
    if (lower_band == 4'd15 || lower_error <= upper_error) begin
      chosen_band  = lower_band;
      chosen_count = lower_count;
    end else begin
      chosen_band  = lower_band + 4'd1;
      chosen_count = upper_count;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band          <= '0;
      hold          <= 1'b1;
      settling      <= 1'b1;
      searching     <= 1'b0;
      search_done   <= 1'b0;
      search_failed <= 1'b0;
      trial         <= '0;
      pass_seen     <= 1'b0;
      pass_count    <= '0;
      lower_band    <= '0;
      lower_count   <= '0;
      upper_count   <= '0;
    end else begin
      search_done   <= 1'b0;
      search_failed <= 1'b0;
      if (search_start) begin
        band      <= 4'b1000;
        hold      <= 1'b1;
        settling  <= 1'b1;
        searching <= 1'b1;
        trial     <= '0;
        pass_seen <= 1'b0;
      end else if (searching && window_done && trial < 3'd3) begin
        if (passed) begin
          pass_seen  <= 1'b1;
          pass_count <= count;
          band       <= band | (trial_bit >> 1);
        end else begin
          band       <= (band & ~trial_bit) | (trial_bit >> 1);
        end
        trial <= trial + 3'd1;
      end else if (searching && window_done && trial == 3'd3) begin
        trial <= 3'd4;
        if (passed) begin
          lower_band  <= band;
          lower_count <= count;
          if (band == 4'd15) trial <= 3'd5;
          else               band  <= band + 4'd1;
        end else begin
          lower_band  <= band & 4'b1110;
          lower_count <= pass_count;
          upper_count <= count;
          band        <= 4'd0;
          if (pass_seen) trial <= 3'd5;
        end
      end else if (searching && window_done && trial == 3'd4) begin
        trial <= 3'd5;
        if (lower_band == band) lower_count <= count;
        else                    upper_count <= count;
      end else if (searching && trial == 3'd5) begin
        band          <= chosen_band;
        searching     <= 1'b0;
        settling      <= 1'b0;
        hold          <= 1'b0;
        search_done   <= 1'b1;
        search_failed <= chosen_count < 16'(RANGE_LOW) || chosen_count > 16'(RANGE_HIGH);
      end
    end
  end

  // lock is a count of 256 plus or minus 1 over the last four windows
  assign total    = 18'(history[0]) + 18'(history[1]) + 18'(history[2]) + 18'(history[3]);
  assign in_range = total >= 18'(4 * TARGET - 1) && total <= 18'(4 * TARGET + 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int k = 0; k < 4; k++) history[k] <= '0;
      filled    <= '0;
      counted   <= 1'b0;
      locked    <= 1'b0;
      lock_lost <= 1'b0;
    end else if (searching || search_start) begin
      filled    <= '0;
      counted   <= 1'b0;
      locked    <= 1'b0;
      lock_lost <= 1'b0;
    end else begin
      counted <= window_done;
      if (window_done) begin
        history[0] <= count;
        for (int k = 1; k < 4; k++) history[k] <= history[k - 1];
        if (filled < 3'd4) filled <= filled + 3'd1;
      end
      locked    <= filled == 3'd4 && in_range;
      lock_lost <= filled == 3'd4 && counted && !in_range;
    end
  end

endmodule
