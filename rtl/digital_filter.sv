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

  logic [63:0]        last_data;
  logic [63:0]        last_edges;
  logic               last_valid;
  logic signed [4:0]  late_votes;
  logic [4:0]         cycle;
  logic signed [11:0] sum;
  logic signed [11:0] total;
  logic signed [1:0]  proportional;
  logic signed [4:0]  next_integrator;
  logic signed [6:0]  phase;
  logic signed [6:0]  stepped_phase;
  logic signed [1:0]  step;
  logic signed [6:0]  offset;
  logic signed [6:0]  highest;
  logic signed [6:0]  lowest;
  logic signed [6:0]  offset_up;
  logic signed [6:0]  offset_down;
  logic               up_above;
  logic               up_below;
  logic               up_inside;
  logic               down_above;
  logic               down_below;
  logic               down_inside;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data  <= '0;
      last_edges <= '0;
      last_valid <= 1'b0;
    end else begin
      last_data  <= data;
      last_edges <= edges;
      last_valid <= enable;
    end
  end

  logic signed [7:0] early_votes;
  logic signed [1:0] early_bit_votes [56];
  logic signed [1:0] last_bit_votes [8];

  // alexander votes of the last word, late is +1. only transitions after a
  // run vote, because crossings after other patterns sit elsewhere and make
  // the loop wander between them.
  function automatic logic signed [1:0] vote(input logic before_bit, input logic now_bit,
                                             input logic next_bit, input logic edge_bit);
    if (before_bit == now_bit && now_bit != next_bit) return (edge_bit == next_bit) ? 2'sd1 : -2'sd1;
    return 2'sd0;
  endfunction

  // the first seven bits of every lane are voted a cycle ahead, from the word
  // on its way into last_data, because the whole sum in one cycle was too slow.
  // only the last bit of a lane waits for the next word.
  always @* begin
    for (int lane = 0; lane < 8; lane++)
      for (int k = 0; k < 7; k++)
        early_bit_votes[7*lane + k] = vote((k == 0) ? last_data[8*lane + 7] : data[8*lane + k - 1],
                                           data[8*lane + k], data[8*lane + k + 1], edges[8*lane + k]);
  end

  // balanced sums, because a running sum over the bits makes a chain of about 40 ns
  always_ff @(posedge clk or negedge rst_n) begin
    logic signed [4:0] lane_votes [8];
    if (!rst_n) begin
      early_votes <= '0;
    end else begin
      for (int lane = 0; lane < 8; lane++)
        lane_votes[lane] = ((5'(early_bit_votes[7*lane])     + 5'(early_bit_votes[7*lane + 1]))
                          + (5'(early_bit_votes[7*lane + 2]) + 5'(early_bit_votes[7*lane + 3])))
                         + ((5'(early_bit_votes[7*lane + 4]) + 5'(early_bit_votes[7*lane + 5]))
                          + 5'(early_bit_votes[7*lane + 6]));
      early_votes <= ((8'(lane_votes[0]) + 8'(lane_votes[1])) + (8'(lane_votes[2]) + 8'(lane_votes[3])))
                   + ((8'(lane_votes[4]) + 8'(lane_votes[5])) + (8'(lane_votes[6]) + 8'(lane_votes[7])));
    end
  end

  always @* begin
    for (int lane = 0; lane < 8; lane++)
      last_bit_votes[lane] = vote(last_data[8*lane + 6], last_data[8*lane + 7], data[8*lane],
                                  last_edges[8*lane + 7]);
    late_votes = ((5'(last_bit_votes[0]) + 5'(last_bit_votes[1])) + (5'(last_bit_votes[2]) + 5'(last_bit_votes[3])))
               + ((5'(last_bit_votes[4]) + 5'(last_bit_votes[5])) + (5'(last_bit_votes[6]) + 5'(last_bit_votes[7])));
  end

  // once a window. the early part is added first, while the late votes settle.
  assign total = (sum + 12'(early_votes)) + 12'(late_votes);

  // the update is worked out for each value of p and picked by p last, so
  // that the vote sum and the update do not add up on one path
  logic signed [4:0] integrator_by [3];
  logic signed [7:0] phase_by [3];
  logic signed [1:0] step_by [3];

  always @* begin
    logic signed [1:0] candidate;
    for (int index = 0; index < 3; index++) begin
      candidate = 2'(index - 1);
      integrator_by[index] = integrator + 5'(candidate);
      if (integrator_by[index] > 5'(LIMIT))       integrator_by[index] = 5'(LIMIT);
      else if (integrator_by[index] < -5'(LIMIT)) integrator_by[index] = -5'(LIMIT);

      phase_by[index] = 8'(phase) + 8'(16 * candidate) + 8'(integrator_by[index]);
      if (phase_by[index] >= 8'sd16) begin
        step_by[index]  = 2'sd1;
        phase_by[index] = phase_by[index] - 8'sd16;
      end else if (phase_by[index] <= -8'sd16) begin
        step_by[index]  = -2'sd1;
        phase_by[index] = phase_by[index] + 8'sd16;
      end else begin
        step_by[index]  = 2'sd0;
      end

      // at most one step is kept pending, so a long push cannot wind A up
      if (phase_by[index] > 8'sd31)       phase_by[index] = 8'sd31;
      else if (phase_by[index] < -8'sd31) phase_by[index] = -8'sd31;
    end
  end

  always @* begin
    if (total >= 12'(THRESHOLD))       proportional = 2'sd1;
    else if (total <= -12'(THRESHOLD)) proportional = -2'sd1;
    else                                        proportional = 2'sd0;

    case (proportional)
      -2'sd1: begin
        next_integrator = integrator_by[0];
        stepped_phase   = 7'(phase_by[0]);
        step            = step_by[0];
      end
      2'sd1: begin
        next_integrator = integrator_by[2];
        stepped_phase   = 7'(phase_by[2]);
        step            = step_by[2];
      end
      default: begin
        next_integrator = integrator_by[1];
        stepped_phase   = 7'(phase_by[1]);
        step            = step_by[1];
      end
    endcase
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

  // peak-to-peak of the filter's own steps, unwrapped. both moves are compared
  // ahead of the step, which comes late in the cycle.
  always_ff @(posedge clk or negedge rst_n) begin
    logic signed [6:0] moved;
    if (!rst_n) begin
      offset  <= '0;
      highest <= '0;
      lowest  <= '0;
    end else if (excursion_clear) begin
      offset  <= '0;
      highest <= '0;
      lowest  <= '0;
    end else if (enable && last_valid && cycle == 5'(WINDOW - 1) && step != 2'sd0) begin
      moved = (step == 2'sd1) ? offset_up : offset_down;
      if ((step == 2'sd1) ? up_above : down_above) highest <= moved;
      if ((step == 2'sd1) ? up_below : down_below) lowest  <= moved;
      if ((step == 2'sd1) ? up_inside : down_inside) offset <= moved;
    end
  end

  assign offset_up   = offset + 7'sd1;
  assign offset_down = offset - 7'sd1;
  assign up_above    = offset_up > highest;
  assign up_below    = offset_up < lowest;
  assign up_inside   = offset_up > -7'sd64 && offset_up < 7'sd63;
  assign down_above  = offset_down > highest;
  assign down_below  = offset_down < lowest;
  assign down_inside = offset_down > -7'sd64 && offset_down < 7'sd63;

  always @* begin
    logic [7:0] span;
    span      = 8'(highest) - 8'(lowest);
    excursion = (span > 8'd63) ? 6'd63 : span[5:0];
  end

endmodule
