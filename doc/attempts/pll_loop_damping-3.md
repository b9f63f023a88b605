# pll_loop_damping, attempt 3

Change: the loop filter went from 2.4 kohm and 22.7 pF to 1.8 kohm (0.9 kohm a side, rppd w=2u l=6.7u) and 75.7 pF (ten plates of 70 um by 72 um), which puts the zero at 1.17 MHz, between the present filter (2.92 MHz) and the 272 pF of attempt 2 (0.33 MHz). The ripple capacitors, the detector and the pump were kept. The lag model of the PLL document (Loop parameters) gives 9.0 MHz crossover, 56 degrees of margin, 15% overshoot of a one-code step and 156 ns to settle within 2 ps, against 40% and 79 ns for the present filter, because the zero leaves a tail of about 5 ps with a time constant near 140 ns.

Figure: in the steering bench at tt, with the pairs cut to 0-1, 6-7 and 32-33 and the segment of code 1 lengthened to 260 ns for this run, the steps read 43.0, 44.2 and 42.2 ps with 6.4%, 4.3% and 4.5% overshoot, and the second codes met the bench's settle rule (2 ps over 20 ns) 34 to 68 ns after the step. The present filter reads 38.3 to 40.7 ps with 34% to 39% overshoot at tt in the same bench. The steps are 3 to 5 ps longer than nominal, which is the model's tail still moving by less than 2 ps in 20 ns when each code is read, so the low overshoot figures are read before the tail has gone and the step is misstated by up to 13%. The filter was not taken, and its 49,000 um2 of capacitor was not drawn.

Run: `signoff sim signoff/hawserclock.toml steering --corner tt --out /tmp/hc/s5/loop3_tt` on 2026-12-21, in a copy of the project with the filter and the three pairs changed, schematic netlists with the extracted ring (parallel fingers merged), 974 ns simulated, 850 CPU s. The lag-model figures are computed, not simulated.
