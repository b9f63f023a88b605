# rx_slicer offset at ff and 110 C

With the replica-set preamp sinks, the offset bench at ff, 110 C, 1.26 V (crossing X3, `signoff sim signoff/hawserclock.toml offset --corner ff_cold --at temp=110 --samples 20 -j 2`, 2026-12-21, schematic) fails in sample 4, where the phase 6 slicer decides one over the whole ramp. The standard deviation of the other 76 slicer offsets is 6.53 mV at the pins, against 3.86 mV at tt.

## Cause

The kit's mismatch model draws a length error with a sigma of 2 nm and a width error of 4 nm for every device, whatever its area, besides the threshold and mobility terms that scale with the gate area. At 0.13 um the length error is 1.5% of the length, and a wider device does not reduce it. The instance parameters of the sample 4 deck show a length difference of 5.05 nm between the cross-coupled PMOS devices of s6 (xm6 and xm7) and 2.85 nm across its input pair. With the tail and pair of attempt 2 (below), setting xm6 and xm7 to their nominal size with `alter` in that deck moves the s6 offset from -20.9 to -11.4 mV at the pins, and setting the input pair to nominal moves it to -16.2 mV.

The StrongARM's first stage integrates on xn and xp only until xm6 and xm7 turn on, about one PMOS threshold above ground. With a 32 um tail the input pair runs at a large overdrive and a low gm/Id, so this stage gains little, and the mismatch of the latch devices reaches the inputs almost undivided. A one-slicer deck, driven by ideal sources at 0.175 V common mode at X3 and run with ngspice outside the project's benches, gave these offsets at the slicer inputs for one device moved by one sigma (the length by 2 nm, or the threshold by its area-scaled sigma):

| Slicer | Pair length | Pair threshold | xm6 length | xm6 threshold | xm8 length | xm8 threshold | Estimate of sigma, both sides (mV) | Decision time at ss_cold (ps) |
|---|---|---|---|---|---|---|---|---|
| 32 um tail, pair 16 um / 0.13 um | 11.3 | 1.7 | 13.0 | 3.7 | 0.7 | 4.7 | 25.9 | 451 |
| 16 um tail, pair 16 um / 0.13 um | 10.0 | 1.7 | 10.0 | 3.0 | 0.7 | 3.3 | 21.1 | 457 |
| 8 um tail, pair 16 um / 0.13 um | 8.0 | 1.3 | 8.0 | 2.7 | 0.7 | 2.7 | 17.0 | 484 |
| 16 um tail, pair 12 um / 0.17 um | 6.3 | 1.3 | 8.7 | 2.7 | 0.7 | 3.3 | 16.5 | 489 |
| 8 um tail, pair 12 um / 0.17 um | 5.3 | 1.7 | 7.0 | 2.3 | 0.7 | 3.0 | 13.8 | 516 |

Each offset is a third of the shift for a three-sigma move. The first two rows were read on a rising ramp in 0.5 mV steps, the others as the mean of a rising and a falling ramp in 1 mV steps. The decision times come from `signoff sim signoff/hawserclock.toml slicer_decision --corner ss_cold` with each slicer. Longer cross-coupled PMOS devices were also tried. With the 8 um tail and xm6 and xm7 at 16 um / 0.26 um the slicer no longer flipped inside a plus and minus 20 mV ramp. With the 16 um tail, the 12 um / 0.17 um pair and xm6 and xm7 at 12 um / 0.2 um the decision took 580 ps at ss_cold, and the threshold of the NMOS pair became the largest term (7.7 mV).

## Fix

The tail is now 16 um and the input pair 12 um / 0.17 um, which keeps the pair's gate area near 2 um2 and lowers the slicer load on the preamp. The offset figures at every corner, X2 and X3 are on the receive data path page and in attempt 2 of the preamp crossing. The four locked corners hold, with ff_cold at 15.28 mV. Sample 4 at X3 still does not flip, because the 5 nm length difference of its xm6 and xm7 is still referred to the inputs with little gain, and a narrower tail or longer latch devices would cost the decision time at ss_cold.
