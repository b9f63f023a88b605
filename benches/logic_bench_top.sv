`timescale 1ps/1fs

module logic_bench_top (
  input  logic        rst_n,
  input  logic [5:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_write,
  input  logic        reg_read,
  output logic [31:0] reg_rdata,
  output logic        clk_core,
  input  logic [7:0]  open_line,
  input  logic        swap_lanes,
  input  real         drift_ps_per_us,
  output real         ring_mhz,
  output real         phase_error_ps,
  output real         loop_voltage,
  output logic        lock,
  input  logic        eye_start,
  output real         eye_height_mv,
  output real         eye_width_ui,
  output logic        eye_done,
  output logic [5:0]  steer,
  output logic [2:0]  fifo_level,
  output logic [3:0]  state,
  output logic [63:0] received,
  output logic [6:0]  cycle_errors
);

  logic        tx_clk200;
  logic [31:0] tx_data;
  logic        rx_clk200;
  logic [31:0] rx_data;
  logic [31:0] rx_edge;
  logic [31:0] rx_data_in;
  logic [31:0] rx_edge_in;
  logic        ring_div16;
  logic [3:0]  band;
  logic        hold;
  logic [31:0] pd_weight;
  logic [3:0]  pd_sign;
  logic [3:0]  deemph;
  logic        data_enable;

  hawserclock_logic logic_block (
    .clk_core, .rst_n, .reg_addr, .reg_wdata, .reg_write, .reg_read, .reg_rdata,
    .tx_clk200, .tx_data, .rx_clk200, .rx_data(rx_data_in), .rx_edge(rx_edge_in), .ring_div16,
    .band, .hold, .pd_weight, .pd_sign, .deemph, .data_enable
  );

  lane_model model (
    .clk_core, .tx_clk200, .tx_data, .rx_clk200, .rx_data, .rx_edge, .ring_div16,
    .band, .hold, .pd_weight, .pd_sign, .deemph, .data_enable,
    .open_line, .drift_ps_per_us, .eye_start,
    .ring_mhz, .phase_error_ps, .loop_voltage, .lock,
    .eye_height_mv, .eye_width_ui, .eye_done
  );

  // a slip in the port map: receive lanes 0 and 2 exchanged
  always @* begin
    rx_data_in = rx_data;
    rx_edge_in = rx_edge;
    if (swap_lanes) begin
      rx_data_in[3:0]  = rx_data[11:8];
      rx_data_in[11:8] = rx_data[3:0];
      rx_edge_in[3:0]  = rx_edge[11:8];
      rx_edge_in[11:8] = rx_edge[3:0];
    end
  end

  // watched by the harness only
  assign steer        = logic_block.steer;
  assign fifo_level   = logic_block.level;
  assign state        = logic_block.state;
  assign received     = logic_block.received;
  assign cycle_errors = logic_block.cycle_errors;

endmodule
