`timescale 1ns / 1ps

module register_test;

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         rst_n_sync;
  logic [5:0]   reg_addr = '0;
  logic [31:0]  reg_wdata = '0;
  logic         reg_write = 1'b0;
  logic         reg_read = 1'b0;
  logic [31:0]  reg_rdata;
  logic [3:0]   state = 4'd0;
  logic         locked = 1'b1;
  logic         aligned = 1'b0;
  logic         count_done = 1'b1;
  logic [2:0]   fail_cause = 3'd5;
  logic [3:0]   band = 4'd9;
  logic [5:0]   steer = 6'd42;
  logic [15:0]  frequency = 16'd64;
  logic signed [4:0] integrator = -5'sd3;
  logic [5:0]   excursion = 6'd2;
  logic [15:0]  lock_time = 16'd1234;
  logic [127:0] errors;
  logic [63:0]  delays;
  logic         command_valid;
  logic [3:0]   command;
  logic         steer_write;
  logic [5:0]   steer_value;
  logic [3:0]   deemph;
  logic         count_start;
  logic [15:0]  count_bits;
  logic         excursion_clear;

  int checks = 0;
  int failures = 0;

  reset_sync synchroniser (.clk, .rst_n, .rst_n_sync);

  register_block registers (
    .clk, .rst_n(rst_n_sync), .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .state, .locked, .aligned, .count_done, .fail_cause, .band, .steer, .frequency, .integrator,
    .excursion, .lock_time, .errors, .delays, .command_valid, .command, .steer_write, .steer_value, .deemph,
    .count_start, .count_bits, .excursion_clear
  );

  always #5 clk = !clk;

  initial for (int lane = 0; lane < 8; lane++) begin
    errors[16*lane +: 16] = 16'(16'h1000 * lane + 16'h0A0 + lane);
    delays[8*lane +: 8]   = 8'(100 + lane);
  end

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  task automatic write(input logic [5:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_addr  = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk);
    reg_write = 1'b0;
    @(negedge clk);
  endtask

  // data is valid on the core cycle after reg_read
  task automatic read(input logic [5:0] address, output logic [31:0] value);
    @(negedge clk);
    reg_addr = address;
    reg_read = 1'b1;
    @(negedge clk);
    reg_read = 1'b0;
    reg_addr = 6'h3F;
    value = reg_rdata;
  endtask

  // strobes are one cycle long
  int strobes = 0;
  always @(posedge clk) if (command_valid || steer_write || count_start || excursion_clear) strobes++;

  initial begin
    logic [31:0] value;
    logic [31:0] timer_before;

    // reset asserts at once and releases on the second edge
    #1;
    check(rst_n_sync == 1'b0 && reg_rdata == '0 && deemph == '0, "outputs not reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(posedge clk);
    #1;
    check(rst_n_sync == 1'b0, "reset released after one edge");
    @(posedge clk);
    #1;
    check(rst_n_sync == 1'b1, "reset not released after two edges");
    #2 rst_n = 1'b0;
    #1 check(rst_n_sync == 1'b0, "reset not asserted without a clock edge");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(posedge clk);

    read(6'h00, value);
    check(value == 32'h4843_0001, $sformatf("ID reads %08h", value));
    read(6'h02, value);
    check(value == 32'h0000_0550, $sformatf("STATUS reads %08h", value));
    read(6'h03, value);
    check(value == 32'd9, $sformatf("BAND reads %08h", value));
    read(6'h04, value);
    check(value == 32'd42, $sformatf("STEER reads %08h", value));
    read(6'h08, value);
    check(value == 32'd64, $sformatf("FREQUENCY reads %08h", value));
    read(6'h09, value);
    check(value == 32'h0000_FFFD, $sformatf("FILTER reads %08h", value));
    read(6'h0A, value);
    check(value == 32'd2, $sformatf("EXCURSION reads %08h", value));
    for (int lane = 0; lane < 8; lane++) begin
      read(6'(6'h10 + lane), value);
      check(value == 32'(16'h1000 * lane + 16'h0A0 + lane), $sformatf("ERRORS%0d reads %08h", lane, value));
      read(6'(6'h18 + lane), value);
      check(value == 32'(100 + lane), $sformatf("DELAY%0d reads %08h", lane, value));
    end
    read(6'h0C, value);
    check(value == 32'd1234, $sformatf("LOCK_TIME reads %08h", value));
    read(6'h0B, value);
    check(value == 32'd0, $sformatf("unmapped address reads %08h", value));
    read(6'h0D, value);
    check(value == 32'd0, $sformatf("unmapped address reads %08h", value));
    read(6'h3F, value);
    check(value == 32'd0, $sformatf("unmapped address reads %08h", value));

    // read data holds until the next read
    @(negedge clk);
    reg_addr = 6'h03;
    @(negedge clk);
    check(reg_rdata == 32'd0, "read data changed without a read strobe");

    // TIMER counts core cycles
    read(6'h07, timer_before);
    read(6'h07, value);
    check(value - timer_before == 32'd2, $sformatf("TIMER moved %0d in two cycles", value - timer_before));

    // STEER and DEEMPH are written only in scan
    strobes = 0;
    write(6'h04, 32'd17);
    write(6'h05, 32'd6);
    check(strobes == 0 && deemph == 4'd0, "STEER or DEEMPH accepted outside scan");
    state = 4'd3;
    write(6'h04, 32'hFFFF_FF17);
    check(strobes == 1 && steer_value == 6'h17, $sformatf("STEER write gave %0d strobes, value %02h", strobes, steer_value));
    write(6'h05, 32'd6);
    check(deemph == 4'd6, $sformatf("DEEMPH is %0d", deemph));
    read(6'h05, value);
    check(value == 32'd6, $sformatf("DEEMPH reads %08h", value));
    state = 4'd5;

    // COMMAND, COUNT and EXCURSION strobes
    strobes = 0;
    write(6'h01, 32'd4);
    check(strobes == 1 && command == 4'd4, "COMMAND strobe");
    write(6'h06, 32'd128);
    check(strobes == 2 && count_bits == 16'd128, "COUNT strobe");
    write(6'h0A, 32'd0);
    check(strobes == 3, "EXCURSION clear strobe");
    write(6'h00, 32'd0);
    write(6'h07, 32'd0);
    check(strobes == 3, "write to a read-only register gave a strobe");
    read(6'h00, value);
    check(value == 32'h4843_0001, "ID changed by a write");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "register_test failed");
    $finish;
  end

endmodule
