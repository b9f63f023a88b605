`timescale 1ps/1fs

module rx_preamp #(
  parameter int LANES = 8
);

  localparam int SAMPLES = model_params::RESPONSE_SAMPLES;

  real gain;
  real bandwidth_mhz;
  real input_ff;
  real offset_mv [LANES];
  real noise_mv;
  bit ready;

  initial begin
    // negative where the outputs invert the data
    gain = model_params::scalar("preamp_gain");
    if (!(gain > 0.1 || gain < -0.1)) $fatal(1, "model: preamp_gain = %g is too small to carry data", gain);
    bandwidth_mhz = model_params::positive("preamp_bandwidth_mhz");
    input_ff = model_params::scalar("preamp_input_ff");
    if (input_ff < 0.0) $fatal(1, "model: preamp_input_ff must not be negative");
    for (int lane = 0; lane < LANES; lane++) offset_mv[lane] = model_params::vector("preamp_offset_mv", LANES, lane);
    noise_mv = model_params::scalar("preamp_noise_mv");
    if (noise_mv < 0.0) $fatal(1, "model: preamp_noise_mv must not be negative");
    ready = 1'b1;
  end

  function automatic void shape(inout real response [SAMPLES], input int count, input real step_ps);
    model_params::one_pole(response, count, step_ps, 1.0e6 / (6.283185307179586 * bandwidth_mhz));
    for (int i = 0; i < count; i++) response[i] = gain * response[i];
  endfunction

  // offset and a fresh noise draw, referred to the pins and carried to the output
  function automatic real input_error_v(int lane);
    real noise;
    if (lane < 0 || lane >= LANES) $fatal(1, "model: preamp lane %0d", lane);
    noise = (noise_mv > 0.0) ? noise_mv * model_params::gaussian(model_params::NOISE) : 0.0;
    return gain * (offset_mv[lane] + noise) * 1.0e-3;
  endfunction

endmodule
