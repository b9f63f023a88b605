`timescale 1ns / 1ps

module stages_test;

  logic        clk_core = 1'b0;
  logic        tx_clk200 = 1'b0;
  logic        rx_clk200 = 1'b0;
  logic        rst_n = 1'b0;
  logic        rx_rst_n = 1'b0;
  logic [63:0] word;
  logic        word_toggle;
  logic [31:0] tx_data;
  logic [31:0] rx_data = '0;
  logic [31:0] rx_edge = '0;
  logic [63:0] word_data;
  logic [63:0] word_edge;
  logic        word_valid;

  int checks = 0;
  int failures = 0;

  stage_8to4 serializer (.tx_clk200, .rst_n, .word, .word_toggle, .tx_data);
  stage_4to8 deserializer (.rx_clk200, .rst_n(rx_rst_n), .rx_data, .rx_edge, .word_data, .word_edge, .word_valid);

  // clk_core and tx_clk200 share their rising edges, rx_clk200 is 1.3 ns later
  always #2.5 tx_clk200 = !tx_clk200;
  always @(posedge tx_clk200) clk_core <= !clk_core;
  initial begin
    #1.3;
    forever #2.5 rx_clk200 = !rx_clk200;
  end

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  genvar lane;
  for (lane = 0; lane < 8; lane++) begin : generators
    prbs7_generator #(.SEED(7'(lane * 13 + 5))) generator (
      .clk(clk_core), .rst_n, .enable(1'b1), .word(word[8*lane +: 8])
    );
  end

  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) word_toggle <= 1'b0;
    else        word_toggle <= !word_toggle;

  // line bits of every lane, sent and received
  logic sent [8][0:4095];
  logic received [8][0:4095];
  int sent_count;
  int received_count;
  int rx_count;
  int shift;

  always @(posedge tx_clk200) begin
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < 4; k++) sent[b][sent_count + k] = tx_data[4*b + k];
    sent_count = sent_count + 4;
  end

  // the line delays 24 bits plus a shift of the 4-bit boundary, and the
  // edge samples are the inverted data so that their pairing can be checked
  always @(posedge rx_clk200) begin
    for (int b = 0; b < 8; b++)
      for (int k = 0; k < 4; k++)
        if (4*rx_count + k - 24 + shift >= 0) begin
          rx_data[4*b + k] <= sent[b][4*rx_count + k - 24 + shift];
          rx_edge[4*b + k] <= !sent[b][4*rx_count + k - 24 + shift];
        end
    rx_count = rx_count + 1;
  end

  always @(posedge rx_clk200)
    if (word_valid) begin
      for (int b = 0; b < 8; b++)
        for (int k = 0; k < 8; k++) received[b][received_count + k] = word_data[8*b + k];
      if (received_count >= 64)
        check(word_edge === ~word_data, "edge samples not paired with their data bits");
      received_count = received_count + 8;
    end

  task automatic run(input int word_shift, input int release_cycles);
    int found;
    int mismatches;
    int order_errors;
    rst_n = 1'b0;
    rx_rst_n = 1'b0;
    sent_count = 0;
    received_count = 0;
    rx_count = 0;
    shift = word_shift;
    repeat (4) @(posedge clk_core);
    rst_n = 1'b1;
    repeat (release_cycles) @(posedge rx_clk200);
    rx_rst_n = 1'b1;
    repeat (150) @(posedge clk_core);

    // line order: PRBS7 on the line satisfies b[n] = b[n-6] xor b[n-7] only
    // if halves and bits leave in the right order
    order_errors = 0;
    for (int b = 0; b < 8; b++)
      for (int n = 64; n < 1000; n++)
        if (sent[b][n] !== (sent[b][n - 6] ^ sent[b][n - 7])) order_errors++;
    check(order_errors == 0, $sformatf("%0d line bits break the PRBS7 recurrence", order_errors));

    // round trip, received words against the line at one lag
    found = -65;
    for (int lag = -64; lag < 64 && found < -64; lag++) begin
      mismatches = 0;
      for (int b = 0; b < 8; b++)
        for (int n = 64; n < 1000; n++)
          if (received[b][n] !== sent[b][n - lag]) mismatches++;
      if (mismatches == 0) found = lag;
    end
    check(found > -65, $sformatf("no lag gives the sent bits (shift %0d, release %0d)", word_shift, release_cycles));
    $display("shift %0d, release %0d: received bits match the line at offset %0d", word_shift, release_cycles, found);
  endtask

  initial begin
    // both 4-bit boundaries and both pairings of the 4:8 stage
    run(0, 3);
    run(2, 3);
    run(0, 4);
    run(2, 4);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "stages_test failed");
    $finish;
  end

endmodule
