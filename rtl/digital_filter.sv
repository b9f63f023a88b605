module digital_filter #(
  parameter int WINDOW    = 32,
  parameter int DISCARD   = 16,
  parameter int THRESHOLD = 4,
  parameter int LIMIT     = 8
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [63:0]       data,
  input  logic [63:0]       edges,
  input  logic              steer_load,
  input  logic [5:0]        steer_value,
  input  logic              excursion_clear,
  output logic [5:0]        steer,
  output logic signed [4:0] integrator,
  output logic [5:0]        excursion
);

  logic [63:0]        older_data;
  logic [63:0]        last_data;
  logic [63:0]        last_edges;
  logic               last_valid;
  logic signed [7:0]  votes;
  logic [4:0]         cycle;
  logic signed [11:0] sum;
  logic signed [11:0] total;
  logic signed [1:0]  proportional;
  logic signed [4:0]  next_integrator;
  logic signed [6:0]  phase;
  logic signed [7:0]  next_phase;
  logic signed [7:0]  stepped_phase;
  logic signed [1:0]  step;
  logic signed [6:0]  offset;
  logic signed [6:0]  highest;
  logic signed [6:0]  lowest;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      older_data <= '0;
      last_data  <= '0;
      last_edges <= '0;
      last_valid <= 1'b0;
    end else begin
      older_data <= last_data;
      last_data  <= data;
      last_edges <= edges;
      last_valid <= enable;
    end
  end

  // alexander votes of the last word, late is +1. only transitions after a
  // run vote, because crossings after other patterns sit elsewhere and make
  // the loop wander between them.
  always @* begin
    logic before_bit;
    logic now_bit;
    logic next_bit;
    logic edge_bit;
    votes = '0;
    for (int lane = 0; lane < 8; lane++) begin
      for (int k = 0; k < 8; k++) begin
        before_bit = (k == 0) ? older_data[8*lane + 7] : last_data[8*lane + k - 1];
        now_bit    = last_data[8*lane + k];
        next_bit   = (k == 7) ? data[8*lane] : last_data[8*lane + k + 1];
        edge_bit   = last_edges[8*lane + k];
        if (before_bit == now_bit && now_bit != next_bit)
          votes = (edge_bit == next_bit) ? votes + 8'sd1 : votes - 8'sd1;
      end
    end
  end

  // once a window
  assign total = sum + 12'(votes);

  always @* begin
    if (total >= 12'(THRESHOLD))       proportional = 2'sd1;
    else if (total <= -12'(THRESHOLD)) proportional = -2'sd1;
    else                                        proportional = 2'sd0;

    next_integrator = integrator + 5'(proportional);
    if (next_integrator > 5'(LIMIT))       next_integrator = 5'(LIMIT);
    else if (next_integrator < -5'(LIMIT)) next_integrator = -5'(LIMIT);

    next_phase = 8'(phase) + 8'(16 * proportional) + 8'(next_integrator);
    if (next_phase >= 8'sd16) begin
      step          = 2'sd1;
      stepped_phase = next_phase - 8'sd16;
    end else if (next_phase <= -8'sd16) begin
      step          = -2'sd1;
      stepped_phase = next_phase + 8'sd16;
    end else begin
      step          = 2'sd0;
      stepped_phase = next_phase;
    end

    // at most one step is kept pending, so a long push cannot wind A up
    if (stepped_phase > 8'sd31)       stepped_phase = 8'sd31;
    else if (stepped_phase < -8'sd31) stepped_phase = -8'sd31;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle      <= '0;
      sum        <= '0;
      integrator <= '0;
      phase      <= '0;
      steer      <= '0;
    end else if (steer_load) begin
      cycle <= '0;
      sum   <= '0;
      phase <= '0;
      steer <= steer_value;
    end else if (!(enable && last_valid)) begin
      cycle <= '0;
      sum   <= '0;
    end else begin
      cycle <= cycle + 5'd1;
      if (cycle == 5'(WINDOW - 1)) begin
        sum        <= '0;
        integrator <= next_integrator;
        phase      <= 7'(stepped_phase);
        steer      <= steer + 6'(step);
      end else if (cycle >= 5'(DISCARD)) begin
        sum <= total;
      end
    end
  end

  // peak-to-peak of the filter's own steps, unwrapped
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      offset  <= '0;
      highest <= '0;
      lowest  <= '0;
    end else if (excursion_clear) begin
      offset  <= '0;
      highest <= '0;
      lowest  <= '0;
    end else if (enable && last_valid && cycle == 5'(WINDOW - 1) && step != 2'sd0) begin
      if (offset + 7'(step) > highest) highest <= offset + 7'(step);
      if (offset + 7'(step) < lowest)  lowest  <= offset + 7'(step);
      if (offset + 7'(step) > -7'sd64 && offset + 7'(step) < 7'sd63) offset <= offset + 7'(step);
    end
  end

  always @* begin
    logic [7:0] span;
    span      = 8'(highest) - 8'(lowest);
    excursion = (span > 8'd63) ? 6'd63 : span[5:0];
  end

endmodule
