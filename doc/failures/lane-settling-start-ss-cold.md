# Settling run that never started at ss_cold

The first lane runs from trained codes at ss_cold (2026-12-21, schematic) spent more than 24 CPU minutes in the clock settling run without reaching its first time point, while the same run took about 3.5 CPU minutes at tt, ss_hot and ff_cold. Its log shows dynamic gmin stepping, true gmin stepping and source stepping failing in turn, with singular matrices reported at internal nodes of tx_div2 and of the loop filter, after which ngspice falls back to a pseudo-transient operating point that did not end.

Cause: the first operating point of a deck with the ring phases, the loop filter and the transmit divider held by `.ic` had no path that ngspice's stepping methods could follow at 1.14 V and -10 C. Operating-point decks of the same circuit showed that it converges by source stepping with no `.ic`, converges or not with a smaller ring orbit depending on the phase, and fails with ph0 at vdd and ph4 at vdd - 0.55 V, as the older bench started the ring.

Fix: the settling and lane decks carry `.option rshunt=1e12`, 1 pA a volt from every node to ground, which is far below every current in the lane (the pump's error current at lock is about 0.1 uA). With it dynamic gmin stepping converges at the first try at ss_cold for both the full-swing and the reduced orbit. A start that cannot converge still costs the bench its time-out, because the failure patterns are read only once ngspice ends.
