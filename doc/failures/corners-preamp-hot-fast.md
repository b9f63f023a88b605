# rx_preamp input pair in triode at ff and 110 C

The preamp AC bench gave a differential gain of 2.18 at ff, 110 C, 1.14 V (crossing X2) and 2.05 at ff, 110 C, 1.26 V (X3), against 3.24 to 3.91 at the four locked corners and 3.35 at ff_cold. Both are schematic runs of `signoff sim signoff/hawserclock.toml preamp_ac --corner ff_cold --at temp=110` (with `--at vdd=1.14` for X2) on 2026-12-21. The gain does not depend on the supply, so the fault follows the transistor corner and the temperature.

An operating-point run of the same decks reads the PSP values of the pair device (xm6) directly:

| Figure | ff_cold | X2 | X3 | ss_hot |
|---|---|---|---|---|
| threshold, magnitude (V) | 0.388 | 0.308 | 0.308 | 0.436 |
| source-gate voltage (V) | 0.485 | 0.406 | 0.412 | 0.519 |
| source-drain voltage (V) | 0.216 | 0.152 | 0.143 | 0.289 |
| VDSAT (V) | 0.162 | 0.203 | 0.205 | 0.183 |
| gm (mS) | 2.97 | 2.26 | 2.29 | 2.06 |
| gds (mS) | 0.28 | 0.44 | 0.52 | 0.15 |

The output common mode is half the tail current times the load, about 0.35 V at every corner, because ibias scales as 1/R of the kit rppd. The tail node sits one source-gate voltage above the 100 mV input common mode. At ff and 110 C the threshold is 80 mV lower than at ff_cold, so the tail node falls by the same amount while the outputs stay put, and the pair is left with 0.14 to 0.15 V of source-drain voltage against a VDSAT of 0.20 V. The pair is in triode, so gds nearly doubles and gm falls by a quarter. At ff_cold itself the pair already has only 54 mV above VDSAT.

The offset row is referred to the pins, so a lower preamp gain scales the slicer share of the offset up. The offset bench was run at X3 with the 20 fixed mismatch seeds of the row (`signoff sim signoff/hawserclock.toml offset --corner ff_cold --at temp=110`, 2026-12-21). In samples 5, 9, 10 and 19 one slicer did not flip inside the ramp, which spans about -19 to +18 mV at the pins, so its offset is beyond the 18 mV limit. The other 16 samples gave 3.68 to 15.94 mV. For the same seeds the receive data path page gives at most 14.51 mV at ff_cold. The offset row therefore fails at X3 although it holds at the four locked corners, and X2, with nearly the same preamp gain, was not run.

## Proposed fix

With resistor loads to ground the output common mode is the DC drop of the loads, and the gain is gm/Id times that drop, so a smaller load alone would trade the gain away. Part of the pair current should instead be taken from each output by an NMOS current sink copied from the bias mirror, with the loads raised to keep the gain. At X3 the outputs must sit below about 0.21 V (the tail node less VDSAT less 0.1 V). A sink set by a replica of the pair, a scaled input device at the input common mode, would make the output common mode follow the source-gate voltage over temperature. The body tie of the pair to the tail should stay, because ss_cold needs it. The fix is checked by preamp_ac at X2, X3, ss_cold and ff_cold with the pair at least 0.1 V above VDSAT and a gain of at least 3, and by the offset bench at X3, where every sample must flip and stay within 18 mV.

## Fix

The outputs now carry NMOS sinks set by a replica of the pair. A 50 uA copy of the bias feeds the source of a replica pair device whose gate is held at the input common mode by two 10 kohm resistors from the pins. An rppd resistor from the replica source to ground takes a current that follows the source-gate voltage, and the rest of the 50 uA flows through an NMOS diode that the sinks copy 4:1. The loads were raised from 2 um / 14 um to 2 um / 18.5 um to recover the gain that the sinks take away through their output conductance. The body tie of the pair is kept. The receive data path page describes the block.

The preamp AC bench gives these schematic figures on 2026-12-21 (`signoff sim signoff/hawserclock.toml preamp_ac` with the corner and `--at` settings of each column):

| Figure | ss_cold | ss_hot | ff_cold | X2 | X3 |
|---|---|---|---|---|---|
| differential gain, before | 3.91 | 3.24 | 3.35 | 2.18 | 2.05 |
| differential gain, after | 4.44 | 3.76 | 4.11 | 3.21 | 3.25 |
| output common mode, after (V) | 0.231 | 0.205 | 0.198 | 0.172 | 0.175 |
| pair source-drain voltage, before (V) | 0.362 | 0.289 | 0.216 | 0.152 | 0.143 |
| pair source-drain voltage, after (V) | 0.459 | 0.411 | 0.370 | 0.313 | 0.314 |
| pair margin over VDSAT, after (V) | 0.319 | 0.229 | 0.211 | 0.114 | 0.114 |
| sink margin over VDSAT, after (V) | 0.110 | 0.032 | 0.065 | -0.015 | -0.015 |
| bandwidth, before (MHz) | 1024 | 984 | 1311 | 1530 | 1648 |
| bandwidth, after (MHz) | 657 | 608 | 804 | 737 | 747 |
| input capacitance, before (fF) | 117 | 103 | 122 | 101 | 100 |
| input capacitance, after (fF) | 115 | 101 | 125 | 105 | 106 |

The pair keeps at least 0.11 V over VDSAT and the gain is at least 3.2 at every column. The bandwidth falls to 608 MHz at ss_hot, still above the 400 MHz Nyquist frequency.

## Offset after the fix

The offset bench was run with the 20 fixed seeds of the row (`signoff sim signoff/hawserclock.toml offset --corner C --samples 20`, 2026-12-21). The worst slicer of the worst sample is 13.55 mV at tt and 17.66 mV at ff_cold. At X3, 19 samples give 4.77 to 14.50 mV, but in sample 4 the phase 6 slicer already decides one at the low end of the ramp, so its offset is beyond -19.3 mV. The row therefore still fails at X3 in 1 of 20 samples, against 4 of 20 before.

A DC operating point of the sample 4 deck at X3 with both pins at 100 mV gives 20.3 mV between the preamp outputs, or 6.2 mV at the pins, so the slicer itself contributes more than 13 mV at the pins, over 40 mV at its inputs. The new devices of the preamp come before the slicers in the netlist, so with the same seeds the slicers now draw other mismatch values than in the earlier runs, while the pair draws the same ones. The sample that fails is therefore a new slicer sample, not the old one made worse. The same sample and slicer (4, s6) is also the worst at tt and ff_cold.

A gain at X3 well above 3.25, or a smaller slicer offset, is needed for the row. The output common mode also fell from 0.33 to 0.36 V to 0.17 to 0.23 V, and whether the slicer's own offset grows at that common mode was not isolated.
