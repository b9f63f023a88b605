`timescale 1ns / 1ps

module steer_test;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [5:0]  steer = '0;
  logic [31:0] pd_weight;
  logic [3:0]  pd_sign;

  int checks = 0;
  int failures = 0;

  steer_decoder decoder (.clk, .rst_n, .steer, .pd_weight, .pd_sign);

  always #5 clk = !clk;

  task automatic check(input logic condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s", message);
    end
  endtask

  function automatic int units(input logic [7:0] thermometer);
    units = 0;
    for (int k = 0; k < 8; k++) units += thermometer[k];
  endfunction

  task automatic expect_code(input logic [5:0] code, input logic [31:0] weight, input logic [3:0] sign);
    steer <= code;
    repeat (2) @(posedge clk);
    #1;
    check(pd_weight == weight && pd_sign == sign,
          $sformatf("code %0d gives %08h/%b, expected %08h/%b", code, pd_weight, pd_sign, weight, sign));
  endtask

  initial begin
    #1;
    check(pd_weight == 32'h0000_00FF && pd_sign == 4'b0000, "reset value is not code 0");
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;

    // worked cases
    expect_code(6'd0,  32'h0000_00FF, 4'b0000);
    expect_code(6'd9,  32'h0001_7F00, 4'b0000);
    expect_code(6'd27, 32'h1F00_0007, 4'b0001);
    expect_code(6'd36, 32'h0000_0F0F, 4'b0011);
    expect_code(6'd63, 32'h0100_007F, 4'b1000);

    // every code: legal thermometers, eight units over the sector's two detectors
    for (int code = 0; code < 64; code++) begin
      int sector;
      int weight;
      int total;
      int low;
      int high;
      logic legal;
      sector = code / 8;
      weight = code % 8;
      steer <= 6'(code);
      repeat (2) @(posedge clk);
      #1;
      total = 0;
      legal = 1'b1;
      for (int j = 0; j < 4; j++) begin
        total += units(pd_weight[8*j +: 8]);
        if (pd_weight[8*j +: 8] != 8'((9'd1 << units(pd_weight[8*j +: 8])) - 9'd1)) legal = 1'b0;
      end
      low  = units(pd_weight[8*(sector % 4) +: 8]);
      high = units(pd_weight[8*((sector + 1) % 4) +: 8]);
      check(legal, $sformatf("code %0d: weights %08h are not thermometers", code, pd_weight));
      check(total == 8, $sformatf("code %0d: %0d units", code, total));
      check(low == 8 - weight && high == weight, $sformatf("code %0d: %0d and %0d units", code, low, high));
      check(pd_sign[sector % 4] == (sector / 4) && (weight == 0 || pd_sign[(sector + 1) % 4] == (((sector + 1) % 8) / 4)),
            $sformatf("code %0d: signs %b", code, pd_sign));
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "steer_test failed");
    $finish;
  end

endmodule
