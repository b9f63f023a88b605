# Loop filter with a faster crossover did not settle

A loop filter of 2.0 kohm a side, 45.4 pF (six 70 um by 72 um plates) and 1.1 pF from each side to vss was tried to move the zero to 0.9 MHz and the crossover to about 17 MHz, which without any detector or ring lag gives 73 degrees and under 5% overshoot. In the steering bench at tt (2026-12-21, schematic) code 0 started 125 ps from its lock and then swung by about 40 ps either side of it with a period near 65 ns for 100 ns without decaying, so the bench stopped at code 0.

Cause: the detector output and ring control path lag about 60 degrees at 15 MHz (the PLL document, Loop parameters), so the faster crossover left almost no margin. The smaller ripple capacitors also raised the pump's common-mode decay per cycle in pump_dc from 0.125 to 0.28 at tt.

Fix: the filter was put back to 2.4 kohm, 22.7 pF and 2.2 pF a side. The ripple capacitors must stay at 2.2 pF a side for the common-mode loop.
