# pll_loop_damping, attempt 2

Change: the fold diodes and weighted units of pll_xorpd went from 16u/2u to 8u/1u with the same width over length and the same unit-to-diode ratio, which moves the detector's output pole from about 48 MHz to about 200 MHz (the failure note "Slow detector output from the fold node"). The loop filter went from 2.4 kohm and 22.7 pF to 1.8 kohm (0.9 kohm a side) and 272 pF (36 plates of 70 um by 72 um, 181,000 um2), with the 2.2 pF ripple capacitors a side kept. With the lag model of the PLL document (Loop parameters) this gives a crossover of 8.9 MHz, 62 degrees of margin, 6% overshoot of a one-code step and 55 ns to settle within 2 ps. A second hold switch across the integrating capacitor keeps its discharge time constant near 22 ns.

Figure: the steering bench at four corners, with the eight one-code steps of each.

| Corner | Largest overshoot (%) | Settle time of the second codes (ns) | Steps (ps) | Span (ps) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.9 | 35.4 to 42.6 | 42.5 to 45.0 | 2469.1 | 1055 |
| ss_hot | 0.9 | 42.5 to 47.7 | 41.6 to 46.9 | 2470.4 | 1300 |
| ss_cold | 14.5 | 62.1 to 67.7 | 33.0 to 36.8 | 2456.7 | 1431 |
| ff_cold | 1.1 | 36.0 to 45.0 | 42.8 to 44.4 | 2467.3 | 1580 |

The filter before it overshot by 59% to 72% and settled 82 to 164 ns after the step. Every steering row stays met. The aim of at most about 10% overshoot and settling well inside 60 ns is met at tt, ss_hot and ff_cold. At ss_cold the loop answers faster than at the other corners, passes its final phase by 10% to 15% and settles 62 to 68 ns after the step. Neither the ring gain nor the detector gain was measured at ss_cold, so the cause of the higher loop gain there is open. The detector curve bench with the loop open (`signoff sim signoff/hawserclock.toml pll_detector --corner tt`, same day, schematic, 1364 CPU s) gave one-code steps of 38.5 to 39.9 ps over codes 63 to 9 and 14 to 16 with the 8u/1u fold, against 38.4 to 42.3 ps with the 16u/2u fold, so the detector's code scaling is kept. Why the sampled closed-loop steps read 42.5 to 46.9 ps at three corners, against 35.2 to 42.2 ps before, is open.

Run: `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/loop/C_a2`, 2026-12-21, schematic, tt first and then ss_hot, ss_cold and ff_cold, one corner at a time with up to two ngspice runs at once. The detector step response is development run (a) at tt on the same day.

Taken back: in the lane at ss_cold the filter's slow tail, with a time constant near 490 ns, left the lock phase drifting by 36 ps over the 350 ns run after a settled clock run, so too few words were compared (the failure note "Lane lock drift from the slow filter tail"). The filter is back at 2.4 kohm and 22.7 pF, with the 8u/1u fold kept. This also explains part of the larger closed-loop steps above, because each pair was read while its tail still moved.
