# pll_pump_hot_headroom, attempt 2

Change: the PMOS cascodes and their bias (cascode diode, sink and rppd drop) removed, so each output has one device above it. The PMOS sources went from 128u/0.25u to 512u/4u a side and the cmfb diode from 16u/0.25u to 64u/4u, for a low output conductance without a cascode. The common-mode reference went from vdd/2 to 0.55 vdd (rppd of 34 um over 42 um instead of 38 um each) and the NMOS cascode drop from 41 um to 50 um of rppd, so that the room freed above the outputs went to the detector units and the NMOS cascodes.

Figure: least margin over VDSAT of each output device, the differential error current and the common-mode decay per cycle.

| Run | Units (V) | NMOS cascodes (V) | PMOS sources (V) | Error (uA) | Decay |
|---|---|---|---|---|---|
| X2 (ff, 110 C, 1.14 V) | 0.124 | 0.097 | 0.186 | 0.411 | 0.896 |
| ff_cold | 0.193 | 0.197 | 0.280 | 0.472 | 0.884 |

With the NMOS cascode drop at 52 um instead of 50 um, the DC sweep alone gave units, NMOS cascodes and PMOS sources of 0.127, 0.093 and 0.210 V at ss_hot and 0.113, 0.101 and 0.206 V at X5 (ss, bcs, 110 C, 1.14 V), with errors of 0.30 and 0.34 uA. Every device kept at least 0.093 V where it was run, but the error was twice the 0.2 uA allowed and the common-mode loop rang, so the attempt was stopped without the other corners (see the failure note on long uncascoded pump sources).

Run: copies of the pump_dc deck that `signoff sim signoff/hawserclock.toml pump_dc --corner ss_hot` wrote, with the pump replaced and the corner sections, `.temp` and vdd set for each column, run with `ngspice -b` and the sign-off command's `.spiceinit`, 2026-12-21, schematic.
