module register_block (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [31:0] reg_rdata,
  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        aligned,
  input  logic        count_done,
  input  logic [2:0]  fail_cause,
  input  logic [3:0]  band,
  input  logic [5:0]  steer,
  input  logic [15:0] frequency,
  input  logic signed [4:0] integrator,
  input  logic [5:0]  excursion,
  input  logic [15:0] lock_time,
  input  logic [127:0] errors,
  input  logic [63:0] delays,
  input  logic [10:0] fifo_status,
  output logic        command_valid,
  output logic [3:0]  command,
  output logic        steer_write,
  output logic [5:0]  steer_value,
  output logic [3:0]  deemph,
  output logic        count_start,
  output logic [15:0] count_bits,
  output logic        excursion_clear,
  output logic        fifo_clear
);

  localparam logic [31:0] IDENTITY = 32'h4843_0001;
  localparam logic [3:0]  SCAN     = 4'd3;

  localparam logic [5:0] ID        = 6'h00;
  localparam logic [5:0] COMMAND   = 6'h01;
  localparam logic [5:0] STATUS    = 6'h02;
  localparam logic [5:0] BAND      = 6'h03;
  localparam logic [5:0] STEER     = 6'h04;
  localparam logic [5:0] DEEMPH    = 6'h05;
  localparam logic [5:0] COUNT     = 6'h06;
  localparam logic [5:0] TIMER     = 6'h07;
  localparam logic [5:0] FREQUENCY = 6'h08;
  localparam logic [5:0] FILTER    = 6'h09;
  localparam logic [5:0] EXCURSION = 6'h0A;
  localparam logic [5:0] FIFO      = 6'h0B;
  localparam logic [5:0] LOCK_TIME = 6'h0C;

  logic [31:0] timer;
  logic [31:0] read_value;
  logic        unused_write_bits;

  assign unused_write_bits = ^reg_wdata[31:16];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) timer <= '0;
    else        timer <= timer + 32'd1;
  end

  // write strobes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      command_valid   <= 1'b0;
      command         <= '0;
      steer_write     <= 1'b0;
      steer_value     <= '0;
      deemph          <= '0;
      count_start     <= 1'b0;
      count_bits      <= '0;
      excursion_clear <= 1'b0;
      fifo_clear      <= 1'b0;
    end else begin
      command_valid   <= reg_write && reg_addr == COMMAND;
      steer_write     <= reg_write && reg_addr == STEER && state == SCAN;
      count_start     <= reg_write && reg_addr == COUNT;
      excursion_clear <= reg_write && reg_addr == EXCURSION;
      fifo_clear      <= reg_write && reg_addr == FIFO;
      if (reg_write && reg_addr == COMMAND)                 command     <= reg_wdata[3:0];
      if (reg_write && reg_addr == STEER && state == SCAN)  steer_value <= reg_wdata[5:0];
      if (reg_write && reg_addr == DEEMPH && state == SCAN) deemph      <= reg_wdata[3:0];
      if (reg_write && reg_addr == COUNT)                   count_bits  <= reg_wdata[15:0];
    end
  end

  // read mux
  always @* begin
    read_value = '0;
    if (reg_addr[5:4] == 2'b01) begin
      if (reg_addr[3]) read_value[7:0]  = delays[8*reg_addr[2:0] +: 8];
      else             read_value[15:0] = errors[16*reg_addr[2:0] +: 16];
    end else begin
      case (reg_addr)
        ID:        read_value        = IDENTITY;
        STATUS:    read_value[10:0]  = {fail_cause, 1'b0, count_done, aligned, locked, state};
        BAND:      read_value[3:0]   = band;
        STEER:     read_value[5:0]   = steer;
        DEEMPH:    read_value[3:0]   = deemph;
        TIMER:     read_value        = timer;
        FREQUENCY: read_value[15:0]  = frequency;
        FILTER:    read_value[15:0]  = {{11{integrator[4]}}, integrator};
        EXCURSION: read_value[5:0]   = excursion;
        FIFO:      read_value[10:0]  = fifo_status;
        LOCK_TIME: read_value[15:0]  = lock_time;
        default:   read_value        = '0;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)        reg_rdata <= '0;
    else if (reg_read) reg_rdata <= read_value;
  end

endmodule
