# Code 0 unsettled at ss_cold

The steering bench at ss_cold (`signoff sim signoff/hawserclock.toml steering --corner ss_cold`, 2026-12-21, schematic) stopped on code 0, whose lock phase still moved by 2.16 ps in the last 20 ns of its 150 ns segment. The other seven pairs of the run settled.

Cause: the control-voltage search ended at 38.6 mV of vcp - vcn, and the loop locked at 30.6 mV. The search scales its 400 MHz target by the ratio of the ring-alone frequency to the held frequency at vcp = vcn, and at ss_cold that ratio does not carry over to the tuned voltage as it does at the other corners, where the search missed the lock by 1.5 to 2.2 mV. Code 0 therefore started with the ring fast, swung 63 ps early within 25 ns and rang for the rest of its segment.

Fix: a pair in which a code does not settle, pair 0-1 included, is run once more with that segment longer. At ss_cold pair 0-1 ran again with 210 ns of code 0, which settled after 135.2 ns, at a cost of 410 ns of simulation. The search itself has not been changed, so ss_cold still pays for the repeat.
