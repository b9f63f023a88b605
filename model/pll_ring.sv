`timescale 1ps/1fs

module pll_ring;

  real band_mhz [16];
  real kvco_mhz_per_v;
  real low;
  real high;
  bit ready;

  initial begin
    for (int band = 0; band < 16; band++) band_mhz[band] = model_params::vector("ring_band_mhz", 16, band);
    for (int band = 0; band < 16; band++)
      if (!(band_mhz[band] > 0.0)) $fatal(1, "model: ring_band_mhz[%0d] must be positive", band);
    kvco_mhz_per_v = model_params::scalar("ring_kvco_mhz_per_v");
    if (kvco_mhz_per_v == 0.0) $fatal(1, "model: ring_kvco_mhz_per_v must not be zero");
    low = model_params::positive("ring_tune_low_pct") / 100.0;
    high = model_params::positive("ring_tune_high_pct") / 100.0;
    if (low >= 1.0) $fatal(1, "model: ring_tune_low_pct must be below 100");
    ready = 1'b1;
  end

  // band centre at vcp = vcn, Kvco around it, within the band's tuning range
  function automatic real frequency_mhz(logic [3:0] code, real control_v);
    real frequency;
    frequency = band_mhz[code] + kvco_mhz_per_v * control_v;
    if (frequency > band_mhz[code] * (1.0 + high)) frequency = band_mhz[code] * (1.0 + high);
    if (frequency < band_mhz[code] * (1.0 - low)) frequency = band_mhz[code] * (1.0 - low);
    return frequency;
  endfunction

  // the band can reach the target with a tenth of its tuning and control range to spare
  function automatic bit reaches(logic [3:0] code, real target_mhz, real limit_v);
    real lowest;
    real highest;
    lowest = frequency_mhz(code, -0.9 * limit_v);
    highest = frequency_mhz(code, 0.9 * limit_v);
    if (lowest < band_mhz[code] * (1.0 - 0.9 * low)) lowest = band_mhz[code] * (1.0 - 0.9 * low);
    if (highest > band_mhz[code] * (1.0 + 0.9 * high)) highest = band_mhz[code] * (1.0 + 0.9 * high);
    return target_mhz >= lowest && target_mhz <= highest;
  endfunction

endmodule
