# pll_pump_hot_headroom, attempt 3

Change: as in attempt 2, the PMOS cascodes and their bias were removed, the common-mode reference raised (to 0.56 vdd, rppd of 33.5 um over 42.5 um) and the NMOS cascode drop lengthened to 50 um of rppd. The PMOS sources are 64u/0.5u a side (W/L of 128 in the gate area of the earlier 128u/0.25u sources) with the cmfb diode at 8u/0.5u, so the cmfb pole stays where it was. The common-mode sense now has one PMOS diode a side (3u/0.5u, m=5, with four fifths of each copied into cmfb), and each output gets a 2.16u/0.5u copy of its own sense current, which cancels the output conductance of the uncascoded source and of the cascode side.

Figure: least margin over VDSAT of each output device, with the other pump figures.

| Figure | tt | ss_hot | ss_cold | ff_cold | X1 | X2 | X3 | X5 |
|---|---|---|---|---|---|---|---|---|
| pump_error_ua | 0.008 | 0.085 | 0.040 | 0.139 | 0.028 | 0.044 | 0.007 | 0.138 |
| common mode (V) | 0.709 to 0.710 | 0.668 to 0.670 | 0.660 to 0.662 | 0.753 to 0.754 | 0.738 to 0.740 | 0.683 to 0.684 | 0.763 to 0.764 | 0.668 to 0.671 |
| outputs (V) | 0.609 to 0.809 | 0.568 to 0.768 | 0.560 to 0.760 | 0.653 to 0.853 | 0.638 to 0.838 | 0.583 to 0.783 | 0.663 to 0.863 | 0.568 to 0.768 |
| pump_unit_margin_v | 0.166 | 0.118 | 0.167 | 0.193 | 0.184 | 0.124 | 0.136 | 0.104 |
| pump_ncascode_margin_v | 0.169 | 0.113 | 0.156 | 0.207 | 0.216 | 0.106 | 0.170 | 0.120 |
| pump_source_margin_v | 0.244 | 0.200 | 0.255 | 0.268 | 0.293 | 0.175 | 0.212 | 0.196 |
| pump_cancel_margin_v | 0.199 | 0.160 | 0.221 | 0.216 | 0.252 | 0.124 | 0.154 | 0.151 |
| pump_source_ua | 64.9 | 55.2 | 49.2 | 80.1 | 56.5 | 76.6 | 84.1 | 62.4 |
| pump_cm_step_mv | 5.36 | 6.57 | 5.85 | 4.59 | 5.62 | 5.42 | 5.28 | 5.62 |
| pump_cm_decay | 0.092 | 0.085 | 0.082 | 0.099 | 0.074 | 0.109 | 0.102 | 0.129 |
| CPU (s) | 48 | 50 | 65 | 59 | 62 | 40 | 60 | not timed |

The least margin is 0.166 V at tt, 0.113 V at ss_hot, 0.156 V at ss_cold, 0.193 V at ff_cold, 0.184 V at X1, 0.106 V at X2, 0.136 V at X3 and 0.104 V at X5, against 0.060 to 0.116 V after attempt 1, so the 0.1 V rule is met at every corner and crossing run. The error stays under 0.2 uA and the decay at or below 0.129.

The steering run at tt gave a span of 2461.9 ps, a largest step of 39.40 ps and a least step of 36.74 ps (limits 2420 to 2500, at most 80 and at least 1), with the held pump common mode at 714 mV. It cost 2515 CPU seconds (1718 s of wall time on a loaded machine). A run of the step before the last sizing (sense diodes at 2u, cancellation at 1.43u, reference at 34 um over 42 um) gave 2461.8, 39.44 and 36.70 ps, but left the cancellation devices at 0.0997 V at X2, so the sense diodes were widened.

Run: `signoff sim signoff/hawserclock.toml pump_dc --corner C` for tt, ss_hot, ss_cold and ff_cold, `--corner ss_cold --at vdd=1.26` for X1, `--corner ff_cold --at temp=110 --at vdd=1.14` for X2 and `--corner ff_cold --at temp=110` for X3, and a copy of the ss_hot deck with bcs resistors, capacitors and HBTs run with `ngspice -b` for X5, and `signoff sim signoff/hawserclock.toml steering --corner tt`, all on 2026-12-21, schematic.
