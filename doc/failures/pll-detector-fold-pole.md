# Slow detector output from the fold node

The period mean of the pump current reached only 55% of a 40 ps phase step 6.25 ns after it and 88% after 12.5 ns (development run (a) in the PLL document, Loop parameters, tt, 2026-12-21, schematic). Together with the ring control path this lag left the loop 24 to 29 degrees of margin at its 10 to 11 MHz crossover, and a one-code step overshot by 59% to 72%.

Cause: each fold node of pll_xorpd carried its 16u/2u diode (m=4) and eight 16u/2u units, about 380 um2 of gate, against the 1/gm of a diode at 30 to 40 uA. That pole lay near 48 MHz. Run (a) on the same deck with the fold and units at 8u/1u reached 59% after 3.75 ns and 95% after 6.25 ns, and at 4u/0.5u 81% and 99%, so the node was the detector's dominant pole.

Fix: the fold diodes and units are 8u/1u, with the same width over length and the same unit-to-diode ratio, which puts the pole near 200 MHz. In detector_op the unit margin at ss_cold, ss_hot and ff_cold at 110 C stays within 5 mV of the 2 um sizes, and the fold cascode margin, which is read over the switching transient, falls by 15 to 17 mV to no less than 0.147 V. The loop filter was resized for the new lag (the PLL document, Loop parameters).
