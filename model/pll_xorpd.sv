`timescale 1ps/1fs

module pll_xorpd;

  real unit_ua;
  real period_ps;
  bit ready;

  initial begin
    unit_ua = model_params::positive("detector_unit_ua");
    period_ps = model_params::positive("tx_clock_period_ps");
    ready = 1'b1;
  end

  // average XOR output over a cycle: a triangle in the phase that crosses zero at quadrature,
  // full current in phase, and sign swaps the outputs
  function automatic real current_ua(real lag_ps, int units, bit sign);
    real phase;
    real triangle;
    phase = lag_ps / period_ps;
    phase = phase - $floor(phase + 0.5);
    triangle = 4.0 * model_params::magnitude(phase) - 1.0;
    return (sign ? -1.0 : 1.0) * units * unit_ua * triangle;
  endfunction

endmodule
