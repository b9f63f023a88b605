# Crossed corners

The four locked corners tie each transistor corner to one supply, one temperature and one corner of the kit's resistors, capacitors and HBTs. The slow transistors run with wcs passives at 1.14 V, hot and cold, and the fast transistors with bcs passives at 1.26 V and -10 C. The specification allows any supply from 1.14 to 1.26 V and any temperature from -10 to 110 C, and the passives need not follow the transistors. Eight crossings of these settings are defined in `benches/crossings.toml`, and each block's shortest bench is run once at each of them, outside CI. The kit's diode section follows the transistor corner in every run.

| Crossing | Transistors | Resistors, capacitors, HBT | Supply (V) | Temperature (C) | What it stresses |
|---|---|---|---|---|---|
| x1 | ss | wcs | 1.26 | -10 | slow and cold at high supply |
| x2 | ff | bcs | 1.14 | 110 | fast and hot at low supply |
| x3 | ff | bcs | 1.26 | 110 | fast and hot at high supply |
| x4 | ff | wcs | 1.26 | -10 | fast transistors, slow passives, cold |
| x5 | ss | bcs | 1.14 | 110 | slow transistors, fast passives, hot |
| x6 | ff | wcs | 1.26 | 110 | fast transistors, slow passives, hot |
| x7 | ss | bcs | 1.14 | -10 | slow transistors, fast passives, cold |
| x8 | ff | wcs | 1.14 | 110 | fast transistors, slow passives, hot, low supply |

The offset row is also held at x2, x3, x6 and x8 in CI, by the configuration `signoff/offset_crossings.toml` (row offset_crossings of the project's own, at most 18 mV over the same 20 fixed seeds).

## Running a crossing

`benches/crossings.toml` includes the lane's sign-off configuration and adds the eight corners, so every bench runs at a crossing with the same cells, models and extracted ring as in CI.

| Target | Command |
|---|---|
| `make crossing CROSSING=x2` | every block bench of the tables below at one crossing, into build/crossings/ |
| `make crossing-offset CROSSING=x2` | the offset bench with the 20 seeds of the offset row |
| `make crossing-lane CROSSING=x5` | the whole lane, trained on the model of the crossing |
| `signoff sim benches/crossings.toml BENCH --corner x2` | one bench |

ring_start and ring_phase run at the band nearest 400 MHz with the loop at the pump's common mode, which the Makefile lists for each crossing (BAND_x1 to BAND_x8). The band deck holds vcp and vcn at vdd/2, which runs the ring about 3.5% slower than the pump's common mode at x3 and x6, so its nearest band (13 and 6) is one band off there.

## Results

Every figure is from the schematic with the kit models and the extracted ring (capacitance only), with no mismatch unless stated. Unless a table says otherwise, the runs are of 2026-12-23 on commit ad65f5a, `signoff sim signoff/hawserclock.toml BENCH --corner C` for the locked corners and `signoff sim benches/crossings.toml BENCH --corner xN` for the crossings, at most three at a time on the shared 8-core machine. The receive columns are from commit 42d34ba or faa16fb, which carry the receive path now committed. The pages on the transmit driver, the receive data path, the PLL and the ring oscillator describe the benches and their figures.

### Termination and pad

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| resistance at DC (ohm) | 50.0 | 55.1 | 54.4 | 45.4 | 54.4 | 45.8 | 45.8 | 54.4 | 45.8 | 55.1 | 45.4 | 55.1 |

| pad capacitance (fF) | 200.3 | 214.0 | 209.5 | 188.0 | 209.0 | 193.0 | 192.4 | 209.0 | 193.0 | 213.5 | 188.4 | 214.0 |


The termination follows the resistor corner and temperature only, and the pad capacitance the capacitor corner and temperature.

### Bias (bias_dc)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reference (uA) | 100.1 | 90.0 | 91.7 | 111.2 | 91.7 | 109.3 | 109.3 | 91.7 | 109.3 | 90.0 | 111.2 | 90.0 |
| outputs at 0.2 V (uA) | 100.4 | 88.3 | 90.7 | 113.5 | 92.2 | 108.9 | 110.6 | 94.4 | 104.8 | 91.8 | 109.3 | 90.7 |
| outputs at 0.7 V (uA) | 98.7 | 86.8 | 88.8 | 111.7 | 90.7 | 107.0 | 109.1 | 92.7 | 103.0 | 90.6 | 107.0 | 89.1 |
| worst error (%) | 1.4 | 3.6 | 3.1 | 2.1 | 1.1 | 2.1 | 1.1 | 2.9 | 5.8 | 2.0 | 3.8 | 1.0 |


At x5 the outputs sit 5.8% below their reference, against at most 3.6% at the locked corners, because the slow mirror carries the larger reference current of the bcs resistor. No limit is set for this error, and the driver and receive benches include it.

### Serializer (serializer)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| main errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| post errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mux delay (ps) | 120.4 | 167.0 | 161.4 | 90.6 | 126.2 | 109.6 | 93.6 | 90.6 | 167.0 | 93.6 | 161.4 | 109.6 |
| main to post skew (ps) | 10.5 | 19.2 | 10.4 | 13.6 | 9.4 | 23.0 | 19.3 | 13.6 | 19.2 | 19.3 | 10.4 | 23.0 |
| least setup (ps) | 819.4 | 650.0 | 659.9 | 934.2 | 788.9 | 857.3 | 915.9 | 934.2 | 650.0 | 915.9 | 659.9 | 857.3 |
| least hold (ps) | 115.8 | 165.5 | 156.5 | 88.5 | 122.0 | 114.2 | 97.2 | 88.5 | 165.5 | 97.2 | 156.5 | 114.2 |
| divider start faults | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |


Each run compares 135 main and 134 post bits over 190 ns, at 88 to 121 CPU s. The main to post skew reaches 23.0 ps at x2 and x8, above the 19.2 ps of ss_hot, and has no limit of its own.

### Driver (driver, driver_skew, clock_replica_ac)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| swing at the transmit pads (mVppd) | 404.8 | 394.9 | 397.3 | 413.2 | 404.6 | 404.8 | 412.2 | 415.0 | 388.0 | 413.3 | 395.7 | 407.1 |
| swing at the receive pads (mVppd) | 396.8 | 387.8 | 390.1 | 404.2 | 397.3 | 396.2 | 403.4 | 407.5 | 379.7 | 405.9 | 387.1 | 399.8 |
| clock swing, vdd_clock 20 mV low (mVppd) | 403.7 | 393.6 | 395.7 | 412.4 | 403.3 | 404.1 | 411.5 | 414.1 | 386.8 | 412.6 | 394.1 | 406.3 |
| clock swing, vdd_clock 20 mV high (mVppd) | 404.0 | 394.1 | 396.1 | 412.7 | 403.6 | 404.6 | 412.1 | 414.4 | 387.3 | 413.0 | 394.6 | 406.7 |
| de-emphasis, lowest code (dB) | -0.003 | 0.005 | -0.005 | -0.003 | -0.004 | -0.002 | -0.001 | -0.003 | 0.004 | -0.001 | -0.005 | -0.002 |
| de-emphasis, highest code (dB) | 24.04 | 24.05 | 24.04 | 24.04 | 24.04 | 24.04 | 24.04 | 24.03 | 24.05 | 24.03 | 24.04 | 24.03 |
| least de-emphasis step (dB) | 0.553 | 0.553 | 0.552 | 0.554 | 0.552 | 0.554 | 0.554 | 0.554 | 0.553 | 0.553 | 0.552 | 0.553 |
| wrong-way pad kick (%) | 5.0 | 3.9 | 4.8 | 6.8 | 5.4 | 4.5 | 5.0 | 7.6 | 3.8 | 6.2 | 4.7 | 4.9 |
| least tail margin during edges (mV) | 224 | 125 | 136 | 309 | 244 | 199 | 296 | 347 | 84 | 340 | 98 | 239 |
| replica loop gain (dB) | 40.9 | 38.2 | 42.3 | 41.8 | 42.8 | 36.1 | 35.2 | 42.6 | 37.4 | 37.0 | 41.5 | 37.4 |
| replica phase margin (deg) | 77 | 82 | 79 | 70 | 78 | 77 | 76 | 75 | 80 | 80 | 76 | 81 |
| ngspice CPU for 192.5 ns (s) | 82 | 77 | 82 | 92 | 88 | 142 | 93 | 105 | 79 | 88 | 82 | 81 |

| main to post pad skew, rising (ps) | 2.3 | -0.8 | 5.4 | -4.0 | 5.5 | -10.7 | -8.7 | -4.0 | -0.8 | -8.7 | 5.4 | -10.7 |
| main to post pad skew, falling (ps) | -2.6 | 0.3 | -6.4 | 4.0 | -6.1 | 10.8 | 9.0 | 4.0 | 0.3 | 9.0 | -6.4 | 10.8 |

| clock replica loop gain (dB) | 40.9 | 38.2 | 42.3 | 41.8 | 42.8 | 36.1 | 35.2 | 42.6 | 37.4 | 37.0 | 41.5 | 37.4 |
| clock replica phase margin (deg) | 77 | 82 | 79 | 70 | 78 | 77 | 76 | 75 | 80 | 80 | 76 | 81 |


Every data and clock swing lies inside the specification's 360 to 440 mVppd (388.0 mVppd at x5 to 415.0 at x4), with vdd_clock 20 mV either side of vdd_tx as well. De-emphasis rises by at least 0.552 dB a code and reaches 24.0 dB everywhere. The least tail margin during edges is 84 mV at x5 and 98 mV at x7, against 125 mV at ss_hot, and the replica loop gain is least at x3 (35.2 dB). The driver deck simulates 192.5 ns, at 0.40 to 0.74 CPU s a simulated ns with the load average between 2.2 and 6.3.

### Preamp, slicer and offset

The preamp and slicer are those with the 72 um / 0.2 um preamp pair and the 6 um slicer tail. Their AC, decision and offset figures at every locked corner and crossing are on the receive data path page (Results), from runs of 2026-12-23 on commits 42d34ba and faa16fb. The main figures are these.

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| preamp gain | 4.35 | 3.89 | 4.78 | 4.46 | 4.85 | 3.43 | 3.47 | 4.76 | 3.61 | 3.71 | 4.46 | 3.67 |
| offset, worst of 20 samples (mV) | 6.48 | 6.81 | 5.26 | 8.56 | 5.44 | 12.08 | 13.75 | 9.36 | 8.58 | 13.06 | 4.98 | 11.45 |

The offset row holds everywhere, with 4.25 mV to spare at x3, where the earlier design failed (see Failures). The same seeds run in CI at x2, x3, x6 and x8 through `signoff/offset_crossings.toml`, which on commit bc1b796 gave 12.08, 13.75, 13.06 and 11.45 mV (SIGNOFF PASS, 80 runs, 265 s of wall time at four runs at a time). The slicer decides in 268 to 561 ps at 5 mV at the pins, slowest at x7.

### Charge pump (pump_dc)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| differential error current (uA) | 0.009 | 0.074 | 0.046 | 0.154 | 0.030 | 0.070 | 0.032 | 0.193 | 0.128 | 0.073 | 0.095 | 0.101 |
| lower output (V) | 0.610 | 0.569 | 0.561 | 0.653 | 0.640 | 0.583 | 0.663 | 0.653 | 0.570 | 0.662 | 0.561 | 0.582 |
| upper output (V) | 0.810 | 0.769 | 0.761 | 0.853 | 0.840 | 0.783 | 0.863 | 0.853 | 0.770 | 0.862 | 0.761 | 0.782 |
| unit margin over VDSAT (V) | 0.166 | 0.120 | 0.168 | 0.193 | 0.185 | 0.124 | 0.136 | 0.206 | 0.106 | 0.150 | 0.158 | 0.137 |
| NMOS cascode margin (V) | 0.170 | 0.114 | 0.157 | 0.208 | 0.217 | 0.106 | 0.171 | 0.200 | 0.120 | 0.164 | 0.160 | 0.100 |
| source margin (V) | 0.244 | 0.199 | 0.254 | 0.267 | 0.292 | 0.175 | 0.212 | 0.272 | 0.195 | 0.218 | 0.251 | 0.180 |
| common-mode decay a cycle | 0.093 | 0.086 | 0.084 | 0.100 | 0.075 | 0.109 | 0.102 | 0.063 | 0.130 | 0.064 | 0.127 | 0.070 |


The differential error current stays under 0.2 uA everywhere, by the least margin at x4 (0.193 uA). At ss_cold every output device keeps at least 0.157 V over VDSAT. Elsewhere the least margin is the NMOS cascode at x8 (99.9 mV), where the headroom rule of the plan does not apply.

### Phase detector (detector_op)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tail margin, balanced (V) | 0.111 | 0.053 | 0.106 | 0.146 | 0.121 | 0.084 | 0.098 | 0.154 | 0.041 | 0.106 | 0.099 | 0.092 |
| reference pair margin, balanced (V) | 0.173 | 0.138 | 0.103 | 0.230 | 0.195 | 0.161 | 0.250 | 0.231 | 0.140 | 0.253 | 0.100 | 0.162 |
| fold cascode margin (V) | 0.205 | 0.147 | 0.174 | 0.262 | 0.238 | 0.159 | 0.225 | 0.270 | 0.143 | 0.240 | 0.169 | 0.171 |
| fold source margin (V) | 0.136 | 0.086 | 0.121 | 0.171 | 0.149 | 0.110 | 0.145 | 0.194 | 0.061 | 0.172 | 0.102 | 0.137 |
| unit margin (V) | 0.162 | 0.114 | 0.164 | 0.188 | 0.184 | 0.114 | 0.127 | 0.204 | 0.098 | 0.144 | 0.152 | 0.130 |
| tail current (uA) | 38.9 | 34.1 | 31.6 | 45.6 | 32.9 | 47.2 | 48.5 | 38.5 | 39.7 | 41.1 | 37.7 | 40.1 |


The reference pair's on device works in triode as a switch in the switched states, as the PLL page describes, and the balanced margins are those that the headroom rule reads. At x7 the tail keeps 98.6 mV in the balanced state, 1.4 mV short of 100 mV, at the crossing nearest ss_cold. At x5 the tail keeps 41 mV and the fold sources 61 mV, against 53 and 86 mV at ss_hot, where the rule does not apply either. The detector curve (pll_detector) at x2 and x7 gave steps of 37.8 to 41.4 ps over sector 0, its two boundaries and codes 14 to 16.

### Ring band table (ring_band)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| band 0 (MHz) | 601.3 | 507.8 | 533.1 | 701.3 | 545.9 | 665.0 | 682.6 | 561.6 | 632.6 | 552.2 | 666.8 | 537.0 |
| band 15 (MHz) | 315.6 | 261.9 | 267.0 | 381.1 | 270.8 | 374.4 | 382.5 | 279.0 | 355.2 | 284.8 | 365.2 | 278.3 |
| band nearest 400 MHz at vdd/2 | 8 | 4 | 5 | 13 | 6 | 13 | 13 | 6 | 11 | 6 | 12 | 6 |
| its offset from 400 MHz (%) | 1.85 | 1.83 | 0.50 | 1.38 | -2.14 | -0.83 | 1.36 | 0.66 | 0.69 | 0.93 | 0.42 | -1.56 |
| largest band step (%) | 5.91 | 5.96 | 6.36 | 5.58 | 6.57 | 5.08 | 5.19 | 6.56 | 5.08 | 6.06 | 5.40 | 5.95 |
| smallest band step (%) | 3.16 | 3.26 | 3.45 | 2.97 | 3.50 | 2.78 | 2.80 | 3.50 | 2.79 | 3.26 | 2.93 | 3.24 |
| single-ended swing (V) | 0.476 | 0.440 | 0.424 | 0.523 | 0.479 | 0.477 | 0.517 | 0.532 | 0.430 | 0.527 | 0.420 | 0.487 |


Each run simulates 16 runs of 21 ns and costs 646 to 740 CPU s at the crossings. Every crossing has a band within 2.2% of 400 MHz at vdd/2, with bands on both sides of it.

### Free ring and start-up (ring_free, ring_start)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| band 8 frequency, vcp = vcn (MHz) | 407.4 | 339.4 | 350.5 | 486.4 | 356.9 | 470.6 | 481.6 | 367.5 | 446.9 | 369.1 | 464.5 | 360.0 |
| worst spacing error (ps) | 1.01 | 2.04 | 1.42 | 0.55 | 1.24 | 0.75 | 0.65 | 1.05 | 0.92 | 1.30 | 0.73 | 1.51 |
| single-ended swing (V) | 0.475 | 0.442 | 0.426 | 0.513 | 0.476 | 0.470 | 0.509 | 0.530 | 0.427 | 0.526 | 0.414 | 0.486 |
| converter duty (%) | 50.83 | 50.54 | 49.57 | 51.45 | 50.38 | 51.88 | 52.27 | 51.55 | 50.30 | 52.35 | 49.37 | 52.00 |
| converter delay (ps) | 337 | 450 | 478 | 250 | 381 | 285 | 242 | 278 | 410 | 266 | 430 | 314 |


| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| band | 8 | 4 | 5 | 13 | 6 | 13 | 13 | 6 | 11 | 6 | 12 | 6 |
| latest settling (ns) | 6.6 | 9.3 | 8.6 | 6.1 | 7.2 | 8.4 | 7.0 | 6.3 | 10.2 | 7.1 | 8.3 | 7.4 |
| frequency (MHz) | 406.8 | 406.1 | 400.9 | 405.5 | 390.2 | 396.6 | 405.4 | 401.7 | 402.4 | 402.9 | 401.4 | 392.9 |


The free ring runs at its deck's band 8 everywhere. The start-up bench ran its five start cases and passed at every corner and crossing, at 150 simulated ns and 227 to 266 CPU s a run.

### Locked ring (ring_phase)

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x2 | x3 | x4 | x5 | x6 | x7 | x8 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| band | 8 | 4 | 5 | 13 | 6 | 13 | 13 | 6 | 11 | 6 | 12 | 6 |
| held frequency (MHz) | 407.1 | 405.4 | 398.6 | 409.8 | 391.6 | 402.0 | 414.4 | 408.2 | 399.9 | 413.9 | 398.2 | 400.5 |
| settled vcp - vcn (mV) | -57.8 | -51.7 | -4.0 | -87.5 | 46.5 | -30.4 | -176.2 | -77.1 | -9.3 | -179.6 | -1.1 | -14.4 |
| lock phase movement, last 20 ns (ps) | 0.03 | 0.01 | 0.15 | 0.56 | 0.23 | 2.61 |  | 0.07 | 0.35 |  | 0.34 | 1.06 |
| worst spacing error (ps) | 0.68 | 0.70 | 0.58 | 0.59 | 0.63 |  |  | 0.63 | 0.52 |  | 0.59 | 0.59 |
| single-ended swing (V) | 0.486 | 0.441 | 0.418 | 0.545 | 0.465 |  |  | 0.552 | 0.418 |  | 0.413 | 0.492 |
| converter delay (ps) | 337 | 432 | 462 | 261 | 373 |  |  | 277 | 417 |  | 440 | 312 |
| ngspice CPU (s) | 123 | 132 | 130 | 151 | 134 | 122 | 62 | 121 | 129 | 68 | 136 | 121 |
| result | ok | ok | ok | ok | ok | failed (exit 1) | failed (exit 1) | ok | ok | failed (exit 1) | ok | ok |


The first series used the bench as it was on ad65f5a, with one settle run and one judged run. It failed at x2, x3 and x6, where the tuning gain is about half of the bench's Kvco guess and the filter's slow tail was still in the judged window (failure note "ring_phase does not lock at the fast, hot crossings"). With the restarts now in the bench (commit b95940f), the reruns of 2026-12-23 gave:

| Crossing | Band | Held (MHz) | Settle runs | Judged runs | Movement (ps) | Worst spacing error (ps) |
|---|---|---|---|---|---|---|
| x2 | 13 | 402.0 | 1 | 2 | 1.30 | 0.47 |
| x3 | 14 | 402.8 | 1 | 2 | 1.84 | 0.47 |
| x6 | 7 | 395.4 | 1 | 1 | 1.31 | 0.58 |
| x3 | 13 | 414.4 | 3 | 3, fails | 8.48 | |
| x6 | 6 | 413.9 | 3 | 3, fails | 6.42 | |

The x6 run at band 7 was made before the change, and passed on its first runs, so the change does not alter it. tt was rerun with the change and printed the same figures to the digit. The spacing row (at most 10 ps) holds wherever the ring locks, at 0.47 to 0.70 ps. In bands 13 at x3 and 6 at x6, 3.5% from 400 MHz at the pump's common mode, the loop settles near -183 mV, where the pump outputs reach the ends of their range, and the lock phase still wanders by 8 to 14 ps over 20 ns. The band search never picks those bands, but a band that far off at the fast, hot crossings leaves little tuning.

### Loop (loop_gain)

| Figure | x1 | x2 | x7 |
|---|---|---|---|
| band (chosen at the pump's common mode) | 6 | 14 | 13 |
| Kvco (MHz/V) | 181 to 196 | 88 to 97 | 188 to 200 |
| detector gain (uA/rad) | 26.1 to 27.2 | 32.7 to 34.3 | 27.1 to 28.1 |
| crossover (MHz) | 9.8 to 11.0 | 5.1 to 5.9 | 8.8 to 9.7 |
| phase margin (deg) | 60.8 | 71.6 | 66.5 |
| jitter peaking (dB) | 0.21 | 0.50 | 0.32 |
| one-code step overshoot (%) | 6.6 | 5.8 | 3.8 |
| one-code step settling within 2 ps (ns) | 44 | 224 | 34 |
| CPU (s), for 618 simulated ns | 450 | 411 | 429 |

The peaking row of the project's own (at most 1.0 dB) holds at all three. At x2 the ring's tuning gain falls to about half of its tt value, so the loop crosses over at 5.1 MHz and a one-code step takes 224 ns to settle within 2 ps, against 30 to 89 ns at the locked corners (steering page). No row bounds the settle time, and the pending row pll_loop_damping carries the aim of about 50 ns.

### Lane at x5

x5 (ss transistors, bcs passives, 1.14 V, 110 C) gave the lowest driver swing, the least driver tail margin, the largest bias error and the least detector margins of the block runs, so the lane was run there once (`signoff sim benches/crossings.toml lane --corner x5`, 2026-12-23, commit faa16fb, which holds the receive path now committed, extracted ring).

| Figure | x5 |
|---|---|
| trained band, steer, de-emphasis (model) | 11, 38, 2 |
| errors, bits compared | 0 in 264 |
| eye height (mVppd), width (UI) at the pins | 213.7, 0.968 |
| energy (pJ/bit) | 18.67 |
| model against transistors, eye height and width (%) | 1.11, 0.91 |
| clock settling runs, simulated (ns) | 2, 162.0 |
| data demux setup and hold (ps) | 510.9, 531.2 |
| edge demux setup and hold (ps) | 161.5, 569.0 |
| CPU: settling, lane, model, whole bench (s) | 146, 956, 94, 1197 |

Every lane row of the specification holds at x5. The edge demux setup of 161.5 ps is the least margin of the lane there. The edge slicer decides later with the slicer resized for offset (551 ps at ss_cold, 489 ps before), and the edge demux samples 300 ps after it by design. The pending list carries it as edge_demux_margin.

## Failures

| Failure | Where | Cause | Fix | Failure note |
|---|---|---|---|---|
| offset beyond 18 mV in sample 4 (20.09 mV at x6, beyond -19 mV at x3, 18.34 mV at x2) | x2, x3, x6 | the preamp pair's length mismatch at 0.13 um and the slicer's cross-coupled devices, referred to the pins through a gain of about 3.2 | preamp pair 72 um / 0.2 um with shorter sinks, slicer pair 0.2 um long on a 6 um tail; the offset row is now met at every corner and crossing and held at x2, x3, x6 and x8 in CI | Receive offset at the hot fast crossings |
| ring_phase does not lock | x2, x3, x6 | one settle run from a Kvco guess of 130 MHz/V, where the tuning gain is about half of that, and a band from the vdd/2 deck | settle and judged runs restarted from their own end, up to three of each; bands at the pump's common mode | ring_phase does not lock at the fast, hot crossings |
| edge demux setup 161.5 ps against 300 ps | x5 (224.2 ps at ss_cold) | the slower slicer | none yet; listed in signoff/pending (edge_demux_margin), with no error in any run | |
| detector tail 98.6 mV over VDSAT against 100 mV | x7 | the larger bias current of the bcs resistor in the slow mirror | none; the rule is set at ss_cold, where the tail keeps 106 mV | |
| one-code step settles in 224 ns | x2 | Kvco of 88 to 97 MHz/V at ff, 110 C and 1.14 V | none; carried by pll_loop_damping | |

The preamp and slicer failure was a design failure at conditions inside the specification that the locked corners do not reach, and is mended. The ring_phase failure was one of the bench. The last three are margins below a design aim, and no row of the specification fails there.

## Not run

The steering bench, the lock bench (pll_lock, about 40 CPU minutes a run) and rx_path were not run at any crossing. ring_phase, which locks the same clock path with the lane's loads in 186 simulated ns, stands in for the lock bench, and the lane at x5 covers the receive path and the demux timing there. loop_gain ran at x1, x2 and x7 only, and pll_detector at x2 and x7 only. The lane ran at x5 only. The ring_tune bench was left out in favour of the band table.
