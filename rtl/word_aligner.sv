module word_aligner #(
  parameter int DELAY_MIN = 40,
  parameter bit INVERT    = 1'b0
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

  localparam int AGES     = (DELAY_MIN + 126) / 8 + 3;
  localparam int SEED_AGE = (DELAY_MIN + 8) / 8;

  logic [AGES-1:0] flags;
  logic [AGES-2:0] flags_past;
  logic [7:0]   received_last;
  logic [6:0]   offset;
  logic [7:0]   candidate;
  logic [4:0]   word_age;
  logic [2:0]   bit_shift;
  logic [2:0]   window_flags;
  logic         window_valid;
  logic         seed_ok;
  logic         seeded;
  logic [6:0]   reference;
  logic [6:0]   seed;
  logic [6:0]   steps [9];
  logic [15:0]  pattern;
  logic [15:0]  expected;
  logic [3:0]   advance;
  logic         slip;
  logic         match;
  logic [7:0]   wrong;
  logic [3:0]   mismatches;
  logic         compared;
  logic [7:0]   clean_words;
  logic [16:0]  sum;
  logic         windowed;
  logic [15:0]  remaining;

  // sent-word flags by age, the present word in bit 0. idle words are zeros
  // and do not advance the pattern.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      flags_past    <= '0;
      received_last <= '0;
    end else begin
      flags_past    <= flags[AGES-2:0];
      received_last <= received_word;
    end
  end

  assign flags = {flags_past, sent_valid};

  // candidate delay DELAY_MIN + offset. the last received word starts in the
  // sent word of age word_age + 1 or + 2, so three flags cover both words.
  assign candidate    = 8'(DELAY_MIN) + 8'(offset);
  assign word_age     = candidate[7:3];
  assign bit_shift    = candidate[2:0];
  assign window_flags = flags[word_age +: 3];
  assign window_valid = &window_flags;
  assign seed_ok      = &flags[SEED_AGE:0];

  // reference state before the last received word at the candidate delay,
  // newest bit in bit 0, x^7 + x^6 + 1
  always @* begin
    logic [6:0] state;
    state = reference;
    for (int k = 0; k < 16; k++) begin
      if (k < 9) steps[k] = state;
      pattern[k] = state[6] ^ state[5];
      state      = {state[5:0], pattern[k]};
    end
  end

  assign expected = INVERT ? ~pattern : pattern;
  assign match    = {received_word, received_last} == expected;

  // seed from the present word, rewound to the least delay
  always @* begin
    logic [7:0] plain;
    logic [6:0] state;
    plain = INVERT ? ~sent_word : sent_word;
    for (int k = 0; k < 7; k++) state[k] = plain[7 - k];
    for (int k = 0; k < DELAY_MIN + 8; k++) state = {state[0] ^ state[6], state[6:1]};
    seed = state;
  end

  // pattern bits in the last received word, one less for a failed candidate
  always @* begin
    case ({window_flags[2], window_flags[1]})
      2'b11:   advance = 4'd8;
      2'b01:   advance = 4'd8 - {1'b0, bit_shift};
      2'b10:   advance = {1'b0, bit_shift};
      default: advance = 4'd0;
    endcase
    if (slip) advance = 4'd7;
  end

  assign slip = search_enable && !found && seeded && window_valid && !match;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   reference <= '0;
    else if (!seeded && seed_ok)  reference <= seed;
    else                          reference <= steps[advance];
  end

  assign wrong    = received_word ^ expected[15:8];
  assign compared = found && window_valid;

  always @* begin
    mismatches = '0;
    for (int k = 0; k < 8; k++) mismatches = mismatches + {3'd0, wrong[k]};
  end

  assign cycle_errors = compared ? mismatches : 4'd0;

  // search, and search again after an error while it is allowed. the last
  // candidate is followed by a fresh seed rather than a step back of 126 bits,
  // because an idle gap may lie between the two delays.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset <= '0;
      found  <= 1'b0;
      seeded <= 1'b0;
      delay  <= '0;
    end else if (clear) begin
      offset <= '0;
      found  <= 1'b0;
      seeded <= 1'b0;
    end else if (!seeded) begin
      seeded <= seed_ok;
    end else if (search_enable && !found && window_valid) begin
      if (match) begin
        found <= 1'b1;
        delay <= candidate;
      end else if (offset == 7'd126) begin
        offset <= '0;
        seeded <= 1'b0;
      end else begin
        offset <= offset + 7'd1;
      end
    end else if (search_enable && compared && mismatches != 4'd0) begin
      offset <= '0;
      found  <= 1'b0;
      seeded <= 1'b0;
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
