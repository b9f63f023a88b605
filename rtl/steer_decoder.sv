module steer_decoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  steer,
  output logic [31:0] pd_weight,
  output logic [3:0]  pd_sign
);

  logic [2:0]  sector;
  logic [2:0]  weight;
  logic [2:0]  upper;
  logic [31:0] next_weight;
  logic [3:0]  next_sign;

  function automatic logic [7:0] thermometer(input logic [3:0] units);
    thermometer = 8'((9'd1 << units) - 9'd1);
  endfunction

  assign sector = steer[5:3];
  assign weight = steer[2:0];
  assign upper  = sector + 3'd1;

  // virtual detector v is detector v mod 4 with sign v div 4
  always @* begin
    next_weight = '0;
    next_sign   = '0;
    next_weight[8*sector[1:0] +: 8] = thermometer(4'd8 - {1'b0, weight});
    next_sign[sector[1:0]]          = sector[2];
    next_weight[8*upper[1:0] +: 8]  = thermometer({1'b0, weight});
    next_sign[upper[1:0]]           = upper[2];
  end

  // registered so the detector weights never glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd_weight <= {24'd0, 8'hFF};
      pd_sign   <= '0;
    end else begin
      pd_weight <= next_weight;
      pd_sign   <= next_sign;
    end
  end

endmodule
