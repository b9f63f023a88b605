# pll_loop_damping, attempt 1

Change: the loop filter went from 2.4 kohm, 22.7 pF and 1.1 pF of differential ripple capacitance to 4.0 kohm (2.0 kohm a side), 45.4 pF and 0.55 pF (1.1 pF a side), to move the zero to 0.9 MHz and the crossover to about 15 to 17 MHz. Without the detector and ring control lag this filter gives 73 degrees of margin and under 5% overshoot.

Figure: in the steering bench at tt the loop did not settle. Code 0 started 125 ps from its lock and swung about 40 ps either side of it with a period near 65 ns for 100 ns without decaying, so no overshoot figure could be read. The filter before it overshoots a one-code step by 59 to 72% at four corners.

Run: `signoff sim signoff/hawserclock.toml steering --corner tt`, 2026-12-21, schematic. The filter was put back (the failure note "Loop filter with a faster crossover did not settle").
