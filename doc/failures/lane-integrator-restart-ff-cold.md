# Lane clock integrator restart that does not reach 0.1 mV at ff_cold

In the clean-clone CI run of 2026-12-22 on commit c07459a (extracted ring, 1.94 kohm and 272 pF filter, 2:1 ring tuning mirrors) the lane bench at ff_cold stopped before its data run. Its clock settling run and four further runs, each restarting the integrator at the mean of vcp - vcn, left -45.0, 1.77, 3.28, -0.138 and -0.177 mV across the zero resistor, so the bench failed with "the clock path's integrator is still -0.177 mV off across the zero resistor after 5 settling runs, not under 0.1 mV", and the rows prbs, prbs_bits, eye_height, eye_width, model_eye_height and model_eye_width gave no value at ff_cold. The same rule converged at tt (4 runs, -0.014 mV), ss_cold (4 runs, -0.020 mV) and ss_hot (2 runs, 0.079 mV) in the same CI run.

Cause, as far as the figures show: the first run starts 45 mV from lock at ff_cold, and after the error has come down each restart leaves a residue of about 0.15 mV of its own, because the detector outputs start from the operating point of one instant of the cycle and the filter is clamped for its first 10 ns. The steering bench's held runs of a pair's second code showed the same residue of 0.2 to 0.3 mV (failure note "Held run of a pair's second code did not settle").

Fix: open. Candidates are a better first start at ff_cold (the tuned control voltage of the steering bench's start search instead of the lane's present start), restart runs long enough for the restart's own residue to decay, or a start state taken from the detector outputs' cycle mean. None has been run.
