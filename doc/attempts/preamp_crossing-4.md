# preamp_crossing, attempt 4

Change: rx_preamp pair 72 um / 0.2 um (ng=24), replica 9 um / 0.2 um, sinks 32 um / 0.5 um (ng=8) with their diode at 8 um / 0.5 um. rx_slicer pair 12 um / 0.2 um on a 6 um tail. Device count and order are unchanged.

Figure: worst slicer of the worst sample, before and after, schematic, 20 samples each.

| Corner | Before (mV) | After (mV) |
|---|---|---|
| tt | 11.05 | 6.48 |
| ff_cold | 15.28 | 8.56 |
| x2 | 18.34 | 12.08 |
| x3 | beyond 19.3 | 13.75 |
| x6 | 20.09 | 13.06 |

The before column is from the receive data path page (x6 run on 2026-12-23 at commit ad65f5a). The after column is from `signoff sim ... offset --corner C --samples 20 -j 1` at commit faa16fb, 2026-12-23, with the fine ramp for readings of 12 mV or more.

Variants simulated on the way, at x3 and x6 with the earlier bench (2.5 mV steps), 2026-12-23, schematic:

| Variant | x3 worst (mV) | x6 worst (mV) | Decision at ss_cold (ps) |
|---|---|---|---|
| new preamp, slicer 8 um tail, pair 12 um / 0.2 um | 15.36 | 14.21 | 529 |
| new preamp, slicer 16 um tail, pair 12 um / 0.2 um | 16.14 | 15.06 (one sample stopped on a time step) | 501 |
| new preamp, slicer 12 um tail, pair 12 um / 0.2 um | 15.36 | not run | 509 |
| new preamp, 8 um tail, cross-coupled PMOS 8 um / 0.15 um | 15.36 | not run | 551 |
| new preamp, slicer 6 um tail, pair 12 um / 0.2 um (kept) | 13.76 | 14.21 (one sample stopped on a time step) | 551 |

A double-tail slicer (PMOS integrator whose drains drive the PMOS reset devices of a separate NMOS latch with a NAND hold latch) was tried in four sizings with the old preamp at x6. It gave standard deviations of 8.3 to 9.9 mV over the slicer offsets, against 5.2 mV for the StrongARM, and 1 to 6 of 20 samples did not flip. In one sample, removing the latch NMOS mismatch moved a slicer from -18.0 to -4.9 mV, because both integrator drains reach vdd about 60 ps after the clock edge and the difference is gone before the latch regenerates. Decision times were 389 to 409 ps at ss_cold. The double tail was not kept.
