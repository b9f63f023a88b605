`timescale 1ns / 1ps

module reset_test;

  logic        clk_core = 1'b0;
  logic        tx_clk200 = 1'b0;
  logic        rx_clk200 = 1'b0;
  logic        ring_div16 = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_write = 1'b0;
  logic        reg_read = 1'b0;
  logic [31:0] reg_rdata;
  logic [31:0] tx_data;
  logic [31:0] rx_data = '0;
  logic [31:0] rx_edge = '0;
  logic [3:0]  band;
  logic        hold;
  logic [31:0] pd_weight;
  logic [3:0]  pd_sign;
  logic [3:0]  deemph;
  logic        data_enable;

  hawserclock_logic logic_under_test (
    .clk_core, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .tx_clk200, .tx_data, .rx_clk200, .rx_data, .rx_edge, .ring_div16,
    .band, .hold, .pd_weight, .pd_sign, .deemph, .data_enable
  );

  // clk_core is tx_clk200 divided by 2, the ring runs free at 400 MHz
  always #2.5 tx_clk200 = !tx_clk200;
  always @(posedge tx_clk200) clk_core <= !clk_core;
  initial begin
    #1.7;
    forever #2.5 rx_clk200 = !rx_clk200;
  end
  always #20 ring_div16 = !ring_div16;

  // a random pattern on the receive inputs
  int seed = 11;
  always @(posedge rx_clk200) begin
    rx_data <= $random(seed);
    rx_edge <= $random(seed);
  end

  // each output counts once, however often it is seen unknown
  logic [7:0] unknown;
  string      names [8] = '{"reg_rdata", "tx_data", "band", "hold", "pd_weight", "pd_sign", "deemph", "data_enable"};

  task automatic sample();
    logic [7:0] now;
    now = {$isunknown(data_enable), $isunknown(deemph), $isunknown(pd_sign), $isunknown(pd_weight),
           $isunknown(hold), $isunknown(band), $isunknown(tx_data), $isunknown(reg_rdata)};
    for (int k = 0; k < 8; k++)
      if (now[k] && !unknown[k]) $display("unknown output %s at %0t ps", names[k], $time);
    unknown = unknown | now;
  endtask

  initial begin
    int count;
    unknown = '0;

    // reset asserted with no clock edge yet, then held
    #0.5 rst_n = 1'b0;
    #0.5 sample();
    repeat (4) begin
      @(posedge clk_core);
      #1 sample();
    end

    // released: every cycle, every register read, and a band search started
    @(negedge clk_core);
    rst_n = 1'b1;
    for (int address = 0; address < 64; address++) begin
      @(negedge clk_core);
      reg_addr = 6'(address);
      reg_read = 1'b1;
      @(negedge clk_core);
      reg_read = 1'b0;
      sample();
    end
    @(negedge clk_core);
    reg_addr  = 6'h01;
    reg_wdata = 32'd1;
    reg_write = 1'b1;
    @(negedge clk_core);
    reg_write = 1'b0;
    repeat (2000) begin
      @(negedge clk_core);
      sample();
    end

    // asserted again in the middle of a search
    #1.3 rst_n = 1'b0;
    #0.2 sample();
    @(posedge clk_core);
    #1 sample();

    count = 0;
    for (int k = 0; k < 8; k++) count += unknown[k];
    $display("unknown_outputs = %0d", count);
    if (count != 0) $fatal(1, "reset_test: outputs unknown after reset");
    $finish;
  end

endmodule
