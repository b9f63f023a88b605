`timescale 1ps/1fs

module tx_driver #(
  parameter int LANES = 8
) (
  input logic [4*LANES-1:0] word,
  input real word_start_ps,
  input int word_count,
  input logic [3:0] deemph,
  output real level [4*LANES],
  output real level_start_ps,
  output int level_count
);

  real amplitude_v;
  real post_tap [16];
  bit previous [LANES];

  initial begin
    amplitude_v = model_params::positive("driver_swing_mvppd") / 2000.0;
    for (int code = 0; code < 16; code++) begin
      post_tap[code] = model_params::vector("driver_post_tap", 16, code);
      if (post_tap[code] < 0.0 || post_tap[code] >= 0.5)
        $fatal(1, "model: driver_post_tap[%0d] = %g must lie in [0, 0.5)", code, post_tap[code]);
    end
    for (int lane = 0; lane < LANES; lane++) previous[lane] = 1'b0;
    for (int i = 0; i < 4 * LANES; i++) level[i] = 0.0;
    level_start_ps = 0.0;
    level_count = 0;
  end

  // k of 32 segments send the inverted previous bit, so a run keeps (32 - 2k)/32 of the swing
  initial forever begin
    real tap;
    @(word_count);
    assert (!$isunknown(deemph)) else $fatal(1, "model: deemph is unknown at %t", $realtime);
    tap = post_tap[deemph];
    for (int lane = 0; lane < LANES; lane++) begin
      for (int k = 0; k < 4; k++) begin
        real main;
        real post;
        main = word[4 * lane + k] ? 1.0 : -1.0;
        post = previous[lane] ? 1.0 : -1.0;
        level[4 * lane + k] = amplitude_v * ((1.0 - tap) * main - tap * post);
        previous[lane] = word[4 * lane + k];
      end
    end
    level_start_ps = word_start_ps;
    level_count = word_count;
  end

endmodule
