module hawserclock_logic #(
  parameter int DELAY_MIN = 40
) (
  input  logic        clk_core,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [31:0] reg_rdata,
  input  logic        tx_clk200,
  output logic [31:0] tx_data,
  input  logic        rx_clk200,
  input  logic [31:0] rx_data,
  input  logic [31:0] rx_edge,
  input  logic        ring_div16,
  output logic [3:0]  band,
  output logic        hold,
  output logic [31:0] pd_weight,
  output logic [3:0]  pd_sign,
  output logic [3:0]  deemph,
  output logic        data_enable
);

  localparam logic [3:0] RESET = 4'd0, CHECK = 4'd4, TRACKING = 4'd5, IDLE = 4'd6;

  // lane seeds 16 bits apart along the pattern from 7F
  localparam logic [55:0] SEEDS = {7'h73, 7'h46, 7'h5A, 7'h0E, 7'h6A, 7'h72, 7'h0C, 7'h7F};

  logic         core_rst_n;
  logic         tx_rst_n;
  logic         rx_rst_n;

  logic [3:0]   state;
  logic [2:0]   fail_cause;
  logic         locked_status;
  logic         aligned_status;
  logic         search_start;
  logic         data_run;
  logic         filter_enable;
  logic         aligner_clear;
  logic         aligner_search;
  logic         run_clear;

  logic         command_valid;
  logic [3:0]   command;
  logic         steer_write;
  logic [5:0]   steer_value;
  logic         count_start;
  logic [15:0]  count_bits;
  logic         excursion_clear;
  logic         fifo_clear;

  logic [3:0]   search_band;
  logic         search_hold;
  logic         search_done;
  logic         search_failed;
  logic         locked;
  logic         lock_lost;
  logic [15:0]  frequency;

  logic [63:0]  sent;
  logic         sent_valid;
  logic         word_toggle;
  logic [63:0]  pair_data;
  logic [63:0]  pair_edge;
  logic         pair_valid;
  logic [127:0] fifo_word;
  logic [63:0]  received;
  logic [63:0]  received_edges;
  logic         recentre;
  logic [2:0]   level;
  logic [2:0]   level_lowest;
  logic [2:0]   level_highest;
  logic [2:0]   settle_count;

  logic [5:0]   steer;
  logic signed [4:0] integrator;
  logic [5:0]   excursion;

  logic         aligned_mode;
  logic [7:0]   scan_done;
  logic [127:0] scan_errors;
  logic [7:0]   lanes_found;
  logic [7:0]   lanes_clean;
  logic [7:0]   aligned_done;
  logic [127:0] aligned_errors;
  logic [63:0]  delays;
  logic [31:0]  lane_errors;
  logic [6:0]   cycle_errors;

  // resets, asserted at once and released on each domain's own clock
  reset_sync core_reset (.clk(clk_core),  .rst_n, .rst_n_sync(core_rst_n));
  reset_sync tx_reset   (.clk(tx_clk200), .rst_n, .rst_n_sync(tx_rst_n));
  reset_sync rx_reset   (.clk(rx_clk200), .rst_n, .rst_n_sync(rx_rst_n));

  // registers and sequencer
  register_block registers (
    .clk(clk_core), .rst_n(core_rst_n),
    .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .state, .locked(locked_status), .aligned(aligned_status),
    .count_done(aligned_mode ? &aligned_done : &scan_done), .fail_cause,
    .band, .steer, .frequency, .integrator, .excursion,
    .errors(aligned_mode ? aligned_errors : scan_errors), .delays,
    .fifo_status({level_highest, 1'b0, level_lowest, 1'b0, level}),
    .command_valid, .command, .steer_write, .steer_value, .deemph,
    .count_start, .count_bits, .excursion_clear, .fifo_clear
  );

  sequencer control (
    .clk(clk_core), .rst_n(core_rst_n),
    .command_valid, .command,
    .search_done, .search_failed, .locked, .lock_lost,
    .lanes_found, .lanes_clean, .delays, .cycle_errors,
    .state, .fail_cause, .locked_status, .aligned_status,
    .search_start, .data_enable(data_run), .filter_enable,
    .aligner_clear, .aligner_search, .run_clear
  );

  assign aligned_mode = state == CHECK || state == TRACKING || state == IDLE;

  // band search and lock
  frequency_acquisition acquisition (
    .clk(clk_core), .rst_n(core_rst_n), .ring_div16, .search_start,
    .band(search_band), .hold(search_hold), .search_done, .search_failed,
    .locked, .lock_lost, .frequency
  );

  // transmit
  for (genvar lane = 0; lane < 8; lane++) begin : generators
    prbs7_generator #(.SEED(SEEDS[7*lane +: 7]), .INVERT(lane % 2 == 1)) generator (
      .clk(clk_core), .rst_n(core_rst_n), .enable(data_run), .word(sent[8*lane +: 8])
    );
  end

  always_ff @(posedge clk_core or negedge core_rst_n) begin
    if (!core_rst_n) begin
      sent_valid  <= 1'b0;
      word_toggle <= 1'b0;
    end else begin
      sent_valid  <= data_run;
      word_toggle <= !word_toggle;
    end
  end

  stage_8to4 serializer (
    .tx_clk200, .rst_n(tx_rst_n), .word(sent), .word_toggle, .tx_data
  );

  // receive
  stage_4to8 deserializer (
    .rx_clk200, .rst_n(rx_rst_n), .rx_data, .rx_edge,
    .word_data(pair_data), .word_edge(pair_edge), .word_valid(pair_valid)
  );

  assign recentre = steer_write || state == RESET;

  receive_fifo #(.WIDTH(128)) fifo (
    .rx_clk200, .rx_rst_n, .write_enable(pair_valid), .write_word({pair_edge, pair_data}),
    .clk_core, .rst_n(core_rst_n), .recentre, .read_word(fifo_word), .level
  );

  assign received       = fifo_word[63:0];
  assign received_edges = fifo_word[127:64];

  // occupancy seen since the last FIFO write, leaving out each re-centring
  always_ff @(posedge clk_core or negedge core_rst_n) begin
    if (!core_rst_n) begin
      settle_count  <= '0;
      level_lowest  <= 3'd7;
      level_highest <= 3'd0;
    end else begin
      if (recentre)                 settle_count <= 3'd4;
      else if (settle_count != 3'd0) settle_count <= settle_count - 3'd1;

      if (fifo_clear) begin
        level_lowest  <= 3'd7;
        level_highest <= 3'd0;
      end else if (!recentre && settle_count == 3'd0) begin
        if (level < level_lowest)  level_lowest  <= level;
        if (level > level_highest) level_highest <= level;
      end
    end
  end

  // checkers
  for (genvar lane = 0; lane < 8; lane++) begin : lanes
    scan_checker #(.INVERT(lane % 2 == 1)) scan (
      .clk(clk_core), .rst_n(core_rst_n), .word(received[8*lane +: 8]),
      .start(count_start && !aligned_mode), .bits(count_bits),
      .errors(scan_errors[16*lane +: 16]), .done(scan_done[lane])
    );

    word_aligner #(.DELAY_MIN(DELAY_MIN), .INVERT(lane % 2 == 1)) aligner (
      .clk(clk_core), .rst_n(core_rst_n),
      .sent_word(sent[8*lane +: 8]), .sent_valid, .received_word(received[8*lane +: 8]),
      .clear(aligner_clear), .search_enable(aligner_search), .run_clear,
      .count_start(count_start && aligned_mode), .count_bits,
      .found(lanes_found[lane]), .delay(delays[8*lane +: 8]), .cycle_errors(lane_errors[4*lane +: 4]),
      .clean(lanes_clean[lane]), .errors(aligned_errors[16*lane +: 16]), .done(aligned_done[lane])
    );
  end

  always @* begin
    cycle_errors = '0;
    for (int lane = 0; lane < 8; lane++) cycle_errors = cycle_errors + {3'd0, lane_errors[4*lane +: 4]};
  end

  // clock steering
  digital_filter filter (
    .clk(clk_core), .rst_n(core_rst_n), .enable(filter_enable),
    .data(received), .edges(received_edges),
    .steer_load(steer_write), .steer_value, .excursion_clear,
    .steer, .integrator, .excursion
  );

  steer_decoder decoder (
    .clk(clk_core), .rst_n(core_rst_n), .steer, .pd_weight, .pd_sign
  );

  // lane controls leave from flops
  always_ff @(posedge clk_core or negedge core_rst_n) begin
    if (!core_rst_n) begin
      band        <= '0;
      hold        <= 1'b1;
      data_enable <= 1'b0;
    end else begin
      band        <= search_band;
      hold        <= search_hold || state == RESET;
      data_enable <= data_run;
    end
  end

endmodule
