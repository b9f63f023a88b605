module word_aligner #(
  parameter int DELAY_MIN = 40
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  sent_word,
  input  logic        sent_valid,
  input  logic [7:0]  received_word,
  input  logic        clear,
  input  logic        search_enable,
  input  logic        run_clear,
  input  logic        count_start,
  input  logic [15:0] count_bits,
  output logic        found,
  output logic [7:0]  delay,
  output logic [3:0]  cycle_errors,
  output logic        clean,
  output logic [15:0] errors,
  output logic        done
);

  localparam int BASE = DELAY_MIN - 8;

  logic [255:0] history;
  logic [31:0]  history_valid;
  logic [7:0]   received_last;
  logic [6:0]   offset;
  logic [4:0]   start_word;
  logic [15:0]  window;
  logic [255-BASE:0] aged;
  logic [15:0]  expected;
  logic         window_valid;
  logic         match;
  logic [7:0]   wrong;
  logic [3:0]   mismatches;
  logic         compared;
  logic [7:0]   clean_words;
  logic [16:0]  sum;
  logic         windowed;
  logic [15:0]  remaining;
  logic [7:0]   reversed_sent;
  logic [15:0]  reversed_window;

  always @* begin
    for (int k = 0; k < 8; k++)  reversed_sent[k]   = sent_word[7 - k];
    for (int k = 0; k < 16; k++) reversed_window[k] = window[15 - k];
  end

  // sent bits by age, newest in bit 0, with a flag for each word that held
  // pattern rather than the zeros sent in idle
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history       <= '0;
      history_valid <= '0;
      received_last <= '0;
    end else begin
      history       <= {history[247:0], reversed_sent};
      history_valid <= {history_valid[30:0], sent_valid};
      received_last <= received_word;
    end
  end

  // candidate delay DELAY_MIN + offset compares the last two received words
  // with the sent bits of that age. any 16-bit window of PRBS7 occurs once a
  // period, so one offset in 127 matches.
  assign start_word   = 5'((BASE + int'(offset)) / 8);
  assign aged         = history[255:BASE];
  // the select starts at the fixed base, so that no adder sits in front of the shifter
  assign window       = aged[{1'b0, offset} +: 16];
  assign expected     = reversed_window;
  assign window_valid = &history_valid[start_word +: 3];
  assign match        = window_valid && ({received_word, received_last} == expected);

  assign wrong        = received_word ^ expected[15:8];
  assign compared     = found && window_valid;

  always @* begin
    mismatches = '0;
    for (int k = 0; k < 8; k++) mismatches = mismatches + {3'd0, wrong[k]};
  end

  assign cycle_errors = compared ? mismatches : 4'd0;

  // search, and search again after an error while it is allowed
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset <= '0;
      found  <= 1'b0;
      delay  <= '0;
    end else if (clear) begin
      offset <= '0;
      found  <= 1'b0;
    end else if (search_enable && !found && window_valid) begin
      if (match) begin
        found <= 1'b1;
        delay <= 8'(DELAY_MIN) + 8'(offset);
      end else begin
        offset <= (offset == 7'd126) ? 7'd0 : offset + 7'd1;
      end
    end else if (search_enable && compared && mismatches != 4'd0) begin
      offset <= '0;
      found  <= 1'b0;
    end
  end

  // error-free run since alignment, saturating at 1,024 bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                          clean_words <= '0;
    else if (clear || run_clear || !found) clean_words <= '0;
    else if (compared && mismatches != 0) clean_words <= '0;
    else if (compared && !clean)         clean_words <= clean_words + 8'd1;
  end

  assign clean = clean_words == 8'd128;

  // aligned error count, open-ended from a clear or over a COUNT of whole words
  assign sum = 17'(errors) + 17'(mismatches);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors    <= '0;
      remaining <= '0;
      windowed  <= 1'b0;
      done      <= 1'b1;
    end else if (clear) begin
      errors   <= '0;
      windowed <= 1'b0;
      done     <= 1'b1;
    end else if (count_start) begin
      errors    <= '0;
      remaining <= count_bits;
      windowed  <= 1'b1;
      done      <= count_bits == 16'd0;
    end else if (compared && !(windowed && done)) begin
      errors <= sum[16] ? 16'hFFFF : sum[15:0];
      if (windowed) begin
        remaining <= (remaining > 16'd8) ? remaining - 16'd8 : 16'd0;
        if (remaining <= 16'd8) done <= 1'b1;
      end
    end
  end

endmodule
