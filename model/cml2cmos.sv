`timescale 1ps/1fs

module cml2cmos;

  real delay_ps;
  real jitter_ps;
  bit ready;

  initial begin
    delay_ps = model_params::positive("cml2cmos_delay_ps");
    jitter_ps = model_params::scalar("sampling_jitter_ps");
    if (jitter_ps < 0.0) $fatal(1, "model: sampling_jitter_ps must not be negative");
    ready = 1'b1;
  end

  // random jitter of the ring and converter, shared by every lane's slicer on that phase
  function automatic real edge_ps(real phase_ps);
    real jitter;
    jitter = (jitter_ps > 0.0) ? jitter_ps * model_params::gaussian(model_params::JITTER) : 0.0;
    return phase_ps + delay_ps + jitter;
  endfunction

endmodule
