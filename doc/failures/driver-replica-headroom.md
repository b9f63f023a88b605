# Replica amplifier out of headroom at fast corners

The replica's single-stage OTA drove vbp straight from the drain of its output-side input device (xin2). Where the replica tail needs a high vbp, at fast transistors with a high supply, xin2 left saturation. At ff, 1.26 V, 110 C and wcs resistors the loop gain fell to 9 dB and the swing rose to 451.5 mVppd at the operating point, above the 440 mVppd limit, and at ff_cold xin2 was already 4 mV into triode.

The OTA now drives the gate of an NMOS (xdrive) whose drain sinks the current of a PMOS diode on vbp. The OTA output only has to reach one NMOS gate-source voltage, between 0.24 and 0.40 V at every corner run, while vbp ranges from 0.39 to 0.67 V. The inputs were swapped to keep the loop negative through the extra inversion. The mirror loads were shortened to 2 um by 4 um, so their pole stays above the crossover, and xdrive is wide enough for its gate to sit near the mirror diode, which keeps the systematic offset within 1 mV. A 4.7 pF cap_cmim on the OTA output is the dominant pole, and the 2.4 pF on vbp was removed because the diode now holds vbp at low impedance.

The old replica also carried a 0 V source (vloop) in series with its own tail gate for the driver deck's loop-gain analysis. An ideal source inside an IP block is read as part of the design by every user of the netlist, so it was removed. The driver testbench now drives an ac current into vbp and then into the OTA output from the bench side and takes the loop gain as the product of the two voltage ratios. On 2026-12-21 this agreed with an open-loop copy of the replica driving 64 tails at tt and ff_cold, with equal DC gain, crossovers within 1.2% and phase margins within 0.1 deg.

| Corner | Loop gain | Crossover | Phase margin | Replica node | Reference |
|---|---|---|---|---|---|
| ff, 1.26 V, 110 C, wcs | 37.0 dB | 1.5 MHz | 75 deg | 204.9 mV | 203.9 mV |
| ff, 1.26 V, -10 C, wcs | 42.6 dB | 2.2 MHz | 70 deg | 205.8 mV | 205.7 mV |
| ss, 1.14 V, -10 C, bcs | 41.6 dB | 2.4 MHz | 71 deg | 196.1 mV | 196.4 mV |
| ss, 1.14 V, 110 C, bcs | 37.4 dB | 1.7 MHz | 75 deg | 192.2 mV | 191.7 mV |

These figures are schematic, from the driver testbench on 2026-12-21 at the crossed corners, cut to its operating point and AC analysis except at ff, 1.26 V, 110 C and wcs, where the whole 192.5 ns run gave a swing of 413.2 mVppd, where the old replica gave 451.5 mVppd at the operating point. The OTA output voltages come from a development deck of the same replica and load. The four sign-off corners are in the driver reference manual.
