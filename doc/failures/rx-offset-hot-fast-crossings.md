# Receive offset at the hot fast crossings

With the preamp pair at 48 um / 0.13 um and the slicer at a 16 um tail and a 12 um / 0.17 um pair, the offset row held at the four locked corners (worst 15.28 mV at ff_cold) but failed at ff and 110 C. At ff, wcs, 1.26 V, 110 C (crossing x6) the phase 6 slicer of sample 4 read -20.09 mV at the pins (`signoff sim benches/crossings.toml offset --corner x6 --samples 20 -j 3`, 2026-12-23, commit ad65f5a, schematic, 20 samples, 176.5 s of analysis CPU for 1750 simulated ns, load 0.63 at the start and 4.22 at the end). At x3 the same slicer did not flip inside the ramp, and at x2 it read 18.34 mV.

## Cause

The sample 4 deck at x6 was rerun with chosen devices set to their drawn size and zero threshold and mobility error by `alter`, on the same bench:

| Devices without mismatch | s6 offset (mV) |
|---|---|
| none | -20.09 |
| preamp pair (xm5, xm6) | -14.20 |
| slicer input pair (xm4, xm5) | -17.69 |
| slicer cross-coupled PMOS (xm6, xm7) | -11.59 |
| slicer cross-coupled NMOS (xm8, xm9) | -19.44 |
| all six slicer devices above | -7.22 |

Two length errors carry the failure. The preamp pair sits near 1.3 mV per nm at the pins at 0.13 um, and the cross-coupled PMOS of s6 differ by 5.05 nm, which the StrongARM's short first integration refers to its inputs with little gain. The preamp gain of 3.25 to 3.45 at ff and 110 C then scales the slicer's share up at the pins.

## Fix

The preamp pair is now 72 um / 0.2 um (ng=24), the same W/L at 1% length error, with the replica at 9 um / 0.2 um. The sinks went from 64 um / 1 um to 32 um / 0.5 um, whose smaller drain capacitance pays for the wider pair, so the gain rose to 3.43 at x2 and 3.47 at x3 with 623 MHz at ss_hot. The slicer pair is now 12 um / 0.2 um on a 6 um tail, which lowers its overdrive and lengthens the integration before the latch turns on. The device count and order are unchanged, so every seed draws the same mismatch as before, and sample 4 is the same sample. Its s6 offset is now 13.06 mV at x6 and 13.75 mV at x3, read on the fine ramp, and the row holds at the four locked corners and all eight crossings (see the receive data path page).
