# Steering pairs kicked off their start state

The first run of the lean steering bench at tt (`signoff sim signoff/hawserclock.toml steering --corner tt`, 2026-12-21, schematic) started pairs 6-7 and 16-17 within 1.1 and 2.4 ps of where their first codes settled, yet both phases swung to 23 to 25 ps early about 20 ns into the run and still moved by 3.9 to 4.1 ps in the last 20 ns of their 90 ns first segments. In the same run code 0 started 118 ps late, although it had been placed only 18 ps from its lock, and needed 140 ns to settle. At ss_hot code 0 started 127 ps late and still moved by 4.7 ps at the end of its 160 ns segment, so the bench stopped there.

Cause: two separate effects. The filter was kicked at the start, as vcp - vcn rose from 82.0 mV to 89.0 mV in the first 5 ns of pair 6-7, and the underdamped loop took the rest of the segment to ring that out. The detector outputs most likely caused it, because they begin at the operating point of one instant of the cycle and need about 10 ns to reach their cycle mean (the PLL document, Loop parameters). The 118 ps of code 0 came from the ring state itself. It was taken from the ring-alone control-voltage run, whose waveforms differ in shape from those of the ring loaded by the detectors, so the same node voltages stand for a phase about 100 ps later.

Fix: the bench holds vcp and vcn at their start levels through 0.1 S for the first 10 ns of every pair, so the detectors settle before the loop is let go. Code 0 is now placed 10 ps after the quadrature point instead of 130 ps, which takes the 100 ps into account. With these changes code 0 started within 7.4 ps of its lock at tt and ss_hot, and pair 6-7 at tt, started 4.2 ps from its lock, swung to 5.4 ps early instead of 25 ps. The first codes of the other pairs started 0.5 to 4.9 ps from their locks and settled 41 to 73 ns into their 100 ns segments, so these segments cannot be made much shorter with the present loop.
