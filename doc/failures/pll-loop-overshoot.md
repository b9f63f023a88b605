# PLL overshoot after a steer step

The steering bench at tt (2026-12-21, schematic) saw the lock phase pass its final value by 20.9 ps about 38 ns after a 38.2 ps step (pair 0-1), ring back by 5.4 ps and settle within 2 ps only 97 to 100 ns after the step. At ss_hot the second code of every pair still moved by 2.1 to 2.6 ps at the end of its 120 ns segment, so the steering rows have no figure there.

Cause: the loop table in the PLL document was computed for the first detector, whose gain and output pole differ from the constant-tail detector with folded, weighted outputs. The detector path adds about 20 degrees of phase lag at 12 MHz and its gain is about 7% higher, and an overshoot of about half a step points to a phase margin well below the 65 degrees computed.

Fix: recompute the loop gain and margin with the new detector's measured gain (28.8 uA/rad at tt) and pole, and set the filter zero for at least 60 degrees at every corner; the steering bench's settle times and spreads at four corners cover it. Until then the rows stay pending.
