`timescale 1ps/1fs

module rx_slicer #(
  parameter int LANES = 8
);

  localparam int SAMPLES = model_params::RESPONSE_SAMPLES;

  real aperture_ps;
  real offset_mv [LANES][4];
  bit ready;

  initial begin
    aperture_ps = model_params::scalar("slicer_aperture_ps");
    if (aperture_ps < 0.0) $fatal(1, "model: slicer_aperture_ps must not be negative");
    for (int lane = 0; lane < LANES; lane++)
      for (int phase = 0; phase < 4; phase++)
        offset_mv[lane][phase] = model_params::vector("slicer_offset_mv", 4 * LANES, 4 * lane + phase);
    ready = 1'b1;
  end

  // the latch sees its input averaged over the aperture, centred on the clock edge
  function automatic void shape(inout real response [SAMPLES], input int count, input real step_ps);
    real integral [SAMPLES];
    real half;
    if (aperture_ps <= 0.0) return;
    half = aperture_ps / 2.0 / step_ps;
    integral[0] = 0.0;
    for (int i = 1; i < count; i++) integral[i] = integral[i - 1] + 0.5 * (response[i] + response[i - 1]);
    for (int i = 0; i < count; i++)
      response[i] = (integrated(integral, count, i + half) - integrated(integral, count, i - half)) / (2.0 * half);
  endfunction

  function automatic real integrated(input real integral [SAMPLES], input int count, input real position);
    int index;
    if (position <= 0.0) return 0.0;
    if (position >= count - 1) return integral[count - 1];
    index = $rtoi(position);
    return integral[index] + (position - index) * (integral[index + 1] - integral[index]);
  endfunction

  // slicer k of a lane samples at ring phase 2k
  function automatic bit decide(int lane, int index, real input_v);
    if (lane < 0 || lane >= LANES || index < 0 || index > 3) $fatal(1, "model: slicer %0d of lane %0d", index, lane);
    return (input_v + offset_mv[lane][index] * 1.0e-3) > 0.0;
  endfunction

endmodule
