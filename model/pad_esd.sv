`timescale 1ps/1fs

module pad_esd;

  localparam int SAMPLES = model_params::RESPONSE_SAMPLES;

  real capacitance_ff;
  real resistance_ohm;
  bit ready;

  // the pad sees its own termination in parallel with the line
  initial begin
    real termination;
    real line;
    capacitance_ff = model_params::scalar("pad_capacitance_ff");
    termination = model_params::positive("termination_ohm");
    line = model_params::positive("line_impedance_ohm");
    if (capacitance_ff < 0.0) $fatal(1, "model: pad_capacitance_ff must not be negative");
    resistance_ohm = termination * line / (termination + line);
    ready = 1'b1;
  end

  function automatic void shape(inout real response [SAMPLES], input int count, input real step_ps,
                                input real load_ff);
    model_params::one_pole(response, count, step_ps, resistance_ohm * (capacitance_ff + load_ff) * 1.0e-3);
  endfunction

endmodule
