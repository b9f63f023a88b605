# pll_loop_damping, attempt 4

Change: the loop filter went from 1.8 kohm and 272 pF to 2.1 kohm (1.05 kohm a side, rppd w=2u l=7.8u) and 242 pF (32 plates of 70 um by 72 um), with the ring's tuning mirrors at 2:1. The resistor was sized for about 7% overshoot at ss_cold, the corner of highest loop gain, and the capacitor so that the zero's tail stays under 2 ps at ff_cold, both by the small-signal loop on the gains that the loop gain bench measured with the 1:8 mirrors and the mirror poles of the 2:1 ring.

Figure: the loop gain bench at four corners. The settle time at ss_hot misses the aim of 50 ns.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| filter resistance (ohm), fitted | 2086 | 2319 | 2277 | 1876 |
| filter capacitance (pF), fitted | 242.3 | 266.6 | 266.4 | 218.1 |
| delay beyond the two poles (ns) | 2.65 | 3.03 | 2.50 | 2.58 |
| phase margin (degrees) | 62.9 | 60.9 | 59.2 | 68.6 |
| overshoot of a one-code step (%) | 4.9 | 6.6 | 8.2 | 4.7 |
| settle within 2 ps (ns) | 34.3 | 55.2 | 47.2 | 44.4 |
| peaking (dB) | 0.29 | 0.27 | 0.24 | 0.40 |
| CPU (s) | 472 | 426 | 477 | 433 |

At ss_hot the overshoot of 6.6% is 2.6 ps, above the 2 ps band, so the step settles only when the overshoot has decayed through the zero's slow tail. The delay beyond the poles came out 0.5 to 0.9 ns longer than with the 1:8 mirrors, because the faster mirror leaves more of the ring's lag outside its pole, which took some of the margin that the prediction had left.

Run: `signoff sim signoff/hawserclock.toml loop_gain --corner C --out /tmp/hc/loop/lr_C` on 2026-12-22, in a copy of commit 5778f28 with the ring schematic and layout script of commit ea4d3a7 (the 2:1 ring before its degeneration resistors were trimmed) and this filter, extracted ring, 618 simulated ns a corner, 0.69 to 0.77 CPU s a simulated ns with the load average between 3.1 and 7.0 on 8 cores. The small-signal figures are computed from the measured gains, not simulated in closed loop.

The filter went to 1.94 kohm and 272 pF instead (PLL document, Filter sizing).
