module receive_fifo #(
  parameter int WIDTH = 128
) (
  input  logic             rx_clk200,
  input  logic             rx_rst_n,
  input  logic             write_enable,
  input  logic [WIDTH-1:0] write_word,
  input  logic             clk_core,
  input  logic             rst_n,
  input  logic             recentre,
  output logic [WIDTH-1:0] read_word,
  output logic [2:0]       level
);

  // four entries, with pointers one bit wider so that a full FIFO reads level 4
  logic [WIDTH-1:0] entries [4];
  logic [2:0]       write_pointer;
  logic [2:0]       write_gray;
  logic [2:0]       gray_meta;
  logic [2:0]       gray_sync;
  logic [2:0]       write_synced;
  logic [2:0]       read_pointer;

  // write side
  always_ff @(posedge rx_clk200 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      write_pointer <= '0;
      write_gray    <= '0;
    end else if (write_enable) begin
      write_pointer <= write_pointer + 3'd1;
      write_gray    <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
    end
  end

  always_ff @(posedge rx_clk200 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      for (int k = 0; k < 4; k++) entries[k] <= '0;
    end else if (write_enable) begin
      entries[write_pointer[1:0]] <= write_word;
    end
  end

  // Gray write pointer into the core domain
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= write_gray;
      gray_sync <= gray_meta;
    end
  end

  assign write_synced = {gray_sync[2], gray_sync[2] ^ gray_sync[1], gray_sync[2] ^ gray_sync[1] ^ gray_sync[0]};

  // read side, one entry every core cycle. the synchronised pointer lags the
  // writes by two core cycles, so reading at it takes each entry 20 to 30 ns
  // after its write and 10 to 20 ns before it is written again.
  always_ff @(posedge clk_core or negedge rst_n) begin
    if (!rst_n) begin
      read_pointer <= '0;
      read_word    <= '0;
    end else begin
      read_pointer <= recentre ? write_synced : read_pointer + 3'd1;
      read_word    <= entries[read_pointer[1:0]];
    end
  end

  assign level = write_synced - read_pointer;

endmodule
