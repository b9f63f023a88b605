# PLL overshoot after a steer step

The steering bench at tt (2026-12-21, schematic) saw the lock phase pass its final value by 20.9 ps about 38 ns after a 38.2 ps step (pair 0-1), ring back by 5.4 ps and settle within 2 ps only 97 to 100 ns after the step. At ss_hot the second code of every pair still moved by 2.1 to 2.6 ps at the end of its 120 ns segment, so the steering rows have no figure there.

Cause: the loop table in the PLL document left out the lag of the detector output and of the ring control path. Two development runs at tt (2026-12-21, schematic) measured them. The period mean of the pump current reaches 55% of a phase step only 6.25 ns after it, and 88% after 12.5 ns. The ring frequency reaches about 63% of a control step 5 ns after it. Two poles at 32 MHz and 40 MHz with 2.5 ns of delay describe both roughly, and they cut the margin at the 10 MHz crossover from 65 degrees to about 24 degrees.

Fix: not made. No series R and C filter of a practical size gives a margin of 60 degrees or an overshoot under 10% with this lag (the PLL document, Loop parameters). A filter of 4.0 kohm, 45.4 pF and 0.55 pF, which would have met both without the lag, made the loop worse (pll-loop-filter-fast-crossover). The filter was left as it was. The detector fold diodes and the ring control mirrors must be made faster, or the pump gain lowered with a larger capacitor, before the loop can settle within 60 ns. Until then the rows stay pending.

Later fix: the detector's fold diodes and units went to 8u/1u, which moves the fold pole from about 48 MHz to about 200 MHz, and the filter to 1.8 kohm and 272 pF (Slow detector output from the fold node). The steering bench at four corners (2026-12-21, schematic) then gave at most 1.1% overshoot and 35 to 48 ns to settle within 2 ps at tt, ss_hot and ff_cold, and 10% to 15% and 62 to 68 ns at ss_cold.
