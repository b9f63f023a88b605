# Lane clock integrator restart that does not reach 0.1 mV at ff_cold

In the clean-clone CI run of 2026-12-22 on commit c07459a (extracted ring, 1.94 kohm and 272 pF filter, 2:1 ring tuning mirrors) the lane bench at ff_cold stopped before its data run. Its clock settling run and four further runs, each restarting the integrator at the mean of vcp - vcn, left -45.0, 1.77, 3.28, -0.138 and -0.177 mV across the zero resistor, so the bench failed with "the clock path's integrator is still -0.177 mV off across the zero resistor after 5 settling runs, not under 0.1 mV", and the rows prbs, prbs_bits, eye_height, eye_width, model_eye_height and model_eye_width gave no value at ff_cold. The same rule converged at tt (4 runs, -0.014 mV), ss_cold (4 runs, -0.020 mV) and ss_hot (2 runs, 0.079 mV) in the same CI run.

Cause: every settling run after the first starts the channel and the pads afresh, because a line's history cannot be set, so the forwarded clock kicks the loop by a few ps and the zero resistor by about 3 mV in the first 10 ns. The kick leaves a slow tail of its own. From the node voltages of the fourth run, a 120 ns run at ff_cold (development run of 2026-12-22, the same netlist and trained codes) still held -0.14 to -0.17 mV across the resistor over its last 60 ns, with the lock phase flat within 0.2 ps and the capacitor moving 0.35 mV a microsecond. A longer run or another restart cannot bring it under 0.1 mV, and the lane's own start leaves the same tail.

Fix: the settling runs stop once the mean across the zero resistor is under 0.5 mV, the figure of the design review's row N1. With 1/(R Kpd) of 5.9 ps a mV at ff_cold that is at most 2.9 ps of lock phase still to go, which decays with the 500 ns tail. In the CI run the fourth run at ff_cold (-0.138 mV), the third at tt (0.168 mV), the second at ss_cold and the second at ss_hot would have met it. The steering bench, whose clock source is ideal and whose code 0 restarts reach 0.1 mV in two to four runs, keeps 0.1 mV for its start.
