# Steering bench over its run budget

The run budget gives the steering bench 10 CPU minutes a corner, taken from an estimate of 1.6 us of PLL at about 0.3 CPU seconds a simulated ns. The clock deck (clock driver, channel, pads, pll and the ring's lane load) costs about 1.1 CPU seconds a ns at tt, and the loop needs about 100 ns after a one-code step to settle within 2 ps. At tt the bench spent 2517 CPU seconds on 2128 ns in 18 runs (steering bench, tt, 2026-12-21, schematic), of which the eight pairs of 230 ns are almost all.

The pairs were already cut to what the settling rule needs. Each starts within 5 ps of its first code's lock from a prediction made in the same bench run, the loop filter starts at the common mode that the held pump settles to, and the code-0 run that anchors the predictions is run once and not repeated for each pair. The second code settles 97 to 100 ns after its step and its reading window needs 20 ns after that, so the step segment cannot be shortened. The bench does not fit its budget at this cost. It needs about 45 CPU minutes a corner unless the loop settles faster.
