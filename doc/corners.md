# Crossed corners

The four locked corners tie each transistor corner to one supply, one temperature and one corner of the kit's resistors, capacitors and HBTs. The slow transistors run with wcs passives at 1.14 V, hot and cold, and the fast transistors with bcs passives at 1.26 V and -10 C. The specification allows any supply from 1.14 to 1.26 V and any temperature from -10 to 110 C, and the passives need not follow the transistors, so five crossings of these settings were simulated once with the shortest bench of each block. They are design checks outside CI and carry no row of the specification.

| Crossing | Transistors | Resistors, capacitors, HBT | Supply (V) | Temperature (C) | Nearest locked corner |
|---|---|---|---|---|---|
| X1 | ss | wcs | 1.26 | -10 | ss_cold |
| X2 | ff | bcs | 1.14 | 110 | ff_cold |
| X3 | ff | bcs | 1.26 | 110 | ff_cold |
| X4 | ff | wcs | 1.26 | -10 | ff_cold |
| X5 | ss | bcs | 1.14 | 110 | ss_hot |

The kit's diode section follows the transistor corner in every run (dio_ss or dio_ff).

## Running a crossing

X1 to X3 differ from a locked corner only in supply or temperature, and are run by the sign-off command with `--at`:

| Crossing | Command |
|---|---|
| X1 | `signoff sim signoff/hawserclock.toml BENCH --corner ss_cold --at vdd=1.26` |
| X2 | `signoff sim signoff/hawserclock.toml BENCH --corner ff_cold --at temp=110 --at vdd=1.14` |
| X3 | `signoff sim signoff/hawserclock.toml BENCH --corner ff_cold --at temp=110` |

Each `--at` takes one name, because a comma separates the values of a sweep, so `--at temp=110,vdd=1.14` is refused. The passives of a run always come from its corner, so X4 and X5 cannot be set from the project's configuration. They were run from a copy of the deck that the sign-off command wrote for the nearest run (ff_cold or X3 for X4, ss_hot or X2 for X5), with the same cell netlist, in which the sections of cornerRES.lib, cornerCAP.lib and cornerHBT.lib (and, where needed, `.temp` or the transistor and diode sections) were changed. The copy was run with `ngspice -b` and the sign-off command's own `.spiceinit`, and the bench's post script was then run with SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_TEMP set as the command sets them. For every run the library lines and `.temp` at the top of the deck and the temperature that ngspice reports in the log were checked against the crossing.

## Results

Every figure is from the schematic with the kit models, from runs of 2026-12-21, and only the offset run includes mismatch. Each crossing stands beside its nearest locked corner, and the locked columns come from the same series of runs. The benches and their figures are described in the pages on the receive data path, the ring oscillator, the transmit driver and the PLL.

### Termination (term50)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| resistance at DC and 400 MHz (ohm) | 54.4 | 54.4 | 45.4 | 45.8 | 45.8 | 54.4 | 55.1 | 45.8 |

### Pad and ESD (pad_esd)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| pad capacitance (fF) | 209.5 | 209.0 | 188.0 | 193.0 | 192.4 | 209.0 | 214.0 | 193.0 |

### Preamp (preamp_ac)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| differential gain | 3.91 | 3.96 | 3.35 | 2.18 | 2.05 | 3.55 | 3.24 | 3.02 |
| bandwidth (MHz) | 1024 | 1040 | 1311 | 1530 | 1648 | 1099 | 984 | 1173 |
| output common mode (V) | 0.334 | 0.350 | 0.364 | 0.350 | 0.364 | 0.371 | 0.334 | 0.318 |
| pair source-drain voltage (V) | 0.362 | 0.350 | 0.216 | 0.152 | 0.143 | 0.206 | 0.289 | 0.307 |
| tail source-drain voltage (V) | 0.444 | 0.560 | 0.680 | 0.638 | 0.753 | 0.683 | 0.516 | 0.515 |
| input capacitance (fF) | 117 | 118 | 122 | 101 | 100 | 123 | 103 | 102 |

### Slicer (slicer_decision)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| decision time, 5 mV at the pins (ps) | 465 | 342 | 220 | 277 | 231 | 218 | 436 | 441 |
| clk pin capacitance (fF) | 29.8 | 30.2 | 33.0 | 32.6 | 32.9 | 33.0 | 29.7 | 29.7 |

### Bias (bias_dc)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| reference (uA) | 91.7 | 91.7 | 111.2 | 109.3 | 109.3 | 91.7 | 90.0 | 109.3 |
| outputs at 0.2 V (uA) | 90.7 | 92.2 | 113.5 | 108.9 | 110.6 | 94.4 | 88.3 | 104.8 |
| outputs at 0.7 V (uA) | 88.8 | 90.7 | 111.7 | 107.0 | 109.1 | 92.7 | 86.8 | 103.0 |
| worst error (%) | 3.1 | 1.1 | 2.1 | 2.1 | 1.1 | 2.9 | 3.6 | 5.8 |

### Serializer (serializer)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| main errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| post errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| mux delay (ps) | 161.4 | 126.2 | 90.6 | 109.6 | 93.6 | 90.6 | 167.0 | 167.0 |
| main to post skew (ps) | 10.4 | 9.4 | 13.6 | 23.0 | 19.3 | 13.6 | 19.2 | 19.2 |
| least setup (ps) | 660 | 789 | 934 | 857 | 916 | 934 | 650 | 650 |
| least hold (ps) | 156 | 122 | 88 | 114 | 97 | 88 | 166 | 166 |
| divider start faults | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

### Ring phases and converters (ring_phase, band 10)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| band 10 frequency (MHz) | 328.3 | 333.5 | 467.0 | 455.2 | 465.1 | 341.3 | 319.8 | 435.1 |
| worst spacing error (ps) | 0.97 | 0.80 | 0.18 | 0.39 | 0.32 | -0.57 | -1.37 | 0.57 |
| single-ended swing (V) | 0.434 | 0.485 | 0.521 | 0.475 | 0.515 | 0.540 | 0.448 | 0.431 |
| common mode (V) | 0.752 | 0.823 | 0.775 | 0.681 | 0.756 | 0.753 | 0.731 | 0.748 |
| converter duty, worst (%) | 49.60 | 50.35 | 51.40 | 51.84 | 52.22 | 51.47 | 50.51 | 50.29 |
| converter delay, worst (ps) | 483 | 386 | 252 | 286 | 244 | 281 | 454 | 411 |

The termination and the pad capacitance follow the passives and the temperature, so X4 repeats X1 and X5 repeats X2. The serializer holds transistors only, so X4 repeats ff_cold and X5 repeats ss_hot. The preamp falls to a gain of about 2 at X2 and X3, which is the one design failure of these blocks (see Failures). The slicer decides at every crossing. At X5 the bias outputs are 4.1 to 5.8% below the reference, against at most 3.6% at the locked corners, because the ss mirror then carries the 109 uA that the bcs resistor gives the reference. No limit is set for this error. The main to post skew of the serializer reaches 23.0 ps at X2, above the 19.2 ps of the worst locked corner, and has no limit of its own either.

### Ring band table (ring_band)

The locked columns are those of the band table on the ring oscillator page (runs of 2026-12-21), which gives no band steps for a single corner.

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| band 0 (MHz) | 574.6 | 577.9 | 775.8 | 721.6 | 740.1 | 589.4 | 547.2 | 692.6 |
| band 15 (MHz) | 270.4 | 271.5 | 391.2 | 381.1 | 389.0 | 278.2 | 265.3 | 363.5 |
| band nearest 400 MHz | 6 | 6 | 14 | 14 | 14 | 7 | 5 | 12 |
| its offset from 400 MHz (%) | 0.05 | 0.49 | 1.30 | -1.57 | 0.50 | -2.33 | 2.35 | 0.85 |
| largest band step (%) | | 7.21 | | 5.90 | 5.92 | 7.21 | | 5.94 |
| smallest band step (%) | | 3.88 | | 3.30 | 3.34 | 3.85 | | 3.35 |
| single-ended swing at that band (V) | 0.430 | 0.481 | 0.530 | 0.482 | 0.522 | 0.537 | 0.439 | 0.431 |
| ring current at that band (mA) | 3.60 | 4.06 | 5.53 | 5.14 | 5.64 | 4.75 | 3.74 | 4.36 |

Every crossing has a band within 2.4% of 400 MHz, with bands on both sides of it. The fast transistors with wcs passives (X4) behave like a slow corner, because the ring delay follows the product of the rppd load and the capacitance. Band 15 is fastest at ff_cold (391.2 MHz), so no crossing comes closer to having no band below 400 MHz.

### Ring start-up (ring_start)

| Run | Band | Result |
|---|---|---|
| ss_cold | 10 | fails, only 2 rising crossings in the window |
| X1 | 10 | fails, only 2 rising crossings in the window |
| X1 | 6 | fails, period not settled in the window |
| X2 | 10 | passes, latest settling 12.4 ns, 5 cases |
| X3 | 10 | passes, latest settling 11.0 ns, 5 cases |
| X4 | 10 | fails, only 2 rising crossings in the window |
| X4 | 7 | passes, latest settling 10.7 ns, 5 cases |
| X5 | 10 | fails, period not settled in the window |

The ring oscillates in every case of every run. The failures come from the bench's judging window, which is too short for the slow bands and for the late settling of the all-zero start at X5 (see Failures). The start-up bench had been run at tt only before, so the ss_cold run is the one locked reference here.

### Offset at X3 (offset)

Because of the preamp result the offset bench was also run at X3, with the 20 fixed mismatch seeds of the offset row. In 4 of the 20 samples a slicer did not flip inside the ramp, so its offset is beyond about 18 mV at the pins. The other 16 samples gave 3.68 to 15.94 mV, against 14.51 mV for the worst sample at ff_cold on the receive data path page.

### Circuits in change

The driver, receive path, pump and detector circuits were being changed in the work tree during this series, so their benches were run last, after 04:00 UTC on 2026-12-21. At that time the work tree held uncommitted changes to clk_driver, lane, pll_chargepump, pll_xorpd, rx_demux24, term50, tx_driver, tx_predriver and tx_replica. The figures below hold for that version only.

### Driver (driver)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| swing at the transmit pads (mVppd) | 396.7 | 404.3 | 413.0 | 404.7 | 412.1 | 414.8 | 394.5 | 387.6 |
| swing at the receive pads (mVppd) | 389.6 | 397.0 | 404.1 | 396.1 | 403.3 | 407.3 | 387.4 | 379.3 |
| de-emphasis, lowest code (dB) | 0.007 | 0.004 | 0.002 | 0.002 | 0.001 | 0.002 | 0.007 | 0.006 |
| de-emphasis, highest code (dB) | 24.06 | 24.06 | 24.06 | 24.06 | 24.06 | 24.06 | 24.06 | 24.07 |
| least de-emphasis step (dB) | 0.550 | 0.552 | 0.556 | 0.556 | 0.557 | 0.555 | 0.553 | 0.553 |
| wrong-way pad kick (%) | 4.4 | 5.1 | 6.2 | 4.2 | 5.2 | 7.5 | 3.7 | 3.5 |
| least tail margin during edges (mV) | 136 | 242 | 274 | 195 | 291 | 306 | 124 | 83 |
| replica loop gain (dB) | 42.3 | 42.8 | 41.8 | 36.1 | 35.2 | 42.6 | 38.2 | 37.4 |
| replica phase margin (deg) | 76 | 73 | 63 | 72 | 70 | 70 | 79 | 75 |
| replica tail VSD (V) | 0.407 | 0.525 | 0.630 | 0.565 | 0.682 | 0.651 | 0.453 | 0.430 |
| replica tail VDSAT (V) | 0.248 | 0.248 | 0.263 | 0.317 | 0.318 | 0.245 | 0.304 | 0.324 |
| vbp (V) | 0.421 | 0.542 | 0.614 | 0.518 | 0.638 | 0.641 | 0.444 | 0.412 |
| ngspice CPU time (s) | 166 | 114 | 126 | 167 | 145 | 162 | 127 | 144 |

Every swing is inside 360 to 440 mVppd and the de-emphasis steps stay monotonic at every crossing. X5 gives the lowest swing (387.6 mVppd), in line with its bias outputs sitting 4 to 6% below their reference, and the least tail margin during edges (83 mV, against 124 mV at ss_hot).

### Charge pump (pump_dc)

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| differential error current (uA) | 0.123 | 0.129 | 0.167 | 0.169 | 0.164 | 0.148 | 0.132 | 0.149 |
| lower output (V) | 0.469 | 0.539 | 0.553 | 0.494 | 0.564 | 0.553 | 0.479 | 0.479 |
| upper output (V) | 0.669 | 0.739 | 0.753 | 0.694 | 0.764 | 0.753 | 0.679 | 0.679 |
| unit margin over VDSAT (V) | 0.113 | 0.125 | 0.129 | 0.054 | 0.062 | 0.143 | 0.054 | 0.040 |
| NMOS cascode margin (V) | 0.108 | 0.162 | 0.155 | 0.065 | 0.123 | 0.150 | 0.071 | 0.076 |
| source margin (V) | 0.109 | 0.114 | 0.113 | 0.074 | 0.078 | 0.119 | 0.076 | 0.071 |
| PMOS cascode margin (V) | 0.123 | 0.162 | 0.128 | 0.023 | 0.064 | 0.131 | 0.055 | 0.053 |
| source current (uA) | 51.0 | 58.9 | 84.2 | 80.1 | 88.4 | 73.2 | 57.3 | 64.8 |
| common-mode step (mV) | 6.48 | 6.17 | 4.95 | 5.79 | 5.64 | 5.84 | 7.13 | 6.13 |
| common-mode decay | 0.159 | 0.147 | 0.205 | 0.216 | 0.205 | 0.132 | 0.163 | 0.245 |

The differential error current stays under 0.2 uA everywhere. At 110 C several stacked devices have less than 0.1 V over VDSAT, down to 23 mV for the PMOS cascode at X2 (see Failures). The common-mode decay per cycle reaches 0.245 at X5 and 0.216 at X2, above the 0.2 aimed for.

### Detector curve at X3 (pll_detector)

| Run | 0 (from 63) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 15 (from 14) | 16 | least | largest | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| X3 | 47.5 | 39.7 | 39.0 | 38.4 | 38.2 | 38.3 | 38.8 | 39.6 | 40.5 | 39.7 | 46.9 | 40.5 | 38.2 | 47.5 | 748 |

Steps are in ps. Every step of the codes run is between 38.2 and 47.5 ps, against 39.06 ps ideal and the 80 ps of the steering row. The step from 63 to 0 is 47.5 ps against 41.9 ps at ff_cold on the PLL page, and the step from 14 to 15 is 46.9 ps against 42.2 ps at tt, the only valid locked figure there.

### Receive path at X3 (rx_path)

| Figure | 100 mVppd | 20 mVppd |
|---|---|---|
| bit errors | 0 | 0 |
| bits compared | 132 | 132 |
| edge errors | 0 | 0 |
| edge samples checked | 66 | 66 |
| pin swing (mVppd) | 96.2 | 19.4 |
| data demux setup (ps) | 562.3 | 536.4 |
| data demux hold (ps) | 630.5 | 654.4 |
| edge demux setup (ps) | 568.2 | 539.6 |
| edge demux hold (ps) | 602.3 | 626.3 |

The two runs cost 534.7 s of ngspice CPU time. With the preamp gain at 2.05 the path still decides every bit and every edge at 20 mVppd, because the run has no mismatch and no noise. The offset run above is the one that fails at X3. For ff_cold the receive data path page gives 478.1 ps of data demux setup and 691.2 ps of hold.

## Failures

| Failure | Where | Cause | Proposed fix | Failure note |
|---|---|---|---|---|
| preamp gain 2.05 to 2.18 against at least 3.24 at the locked corners, and offset beyond 18 mV in 4 of 20 samples | X2, X3 (offset run at X3 only) | the input pair is in triode, with 0.14 to 0.15 V of source-drain voltage against a VDSAT of 0.20 V, because the output common mode is fixed by the loads while the pair threshold falls by 80 mV at 110 C | NMOS current sinks at the outputs, copied from the bias mirror or set by a replica of the pair, with larger loads, so the outputs sit at least 0.1 V below the tail node less VDSAT | rx_preamp input pair in triode at ff and 110 C |
| stacked pump devices less than 0.1 V over VDSAT, 23 mV for the PMOS cascode at X2 | ss_hot, X2, X3, X5 | VDSAT grows with temperature while 1.14 V leaves the stack no more room than at ss_cold, where it was sized | size the PMOS source and cascode and the detector units at ss_hot and X2, with a cascode bias that tracks VDSAT | pll_chargepump headroom at 110 C |
| start-up bench fails although the ring runs | ss_cold, X1, X4 and X5 at band 10, X1 at band 6 | the 8 ns judging window holds only two periods in slow bands, and the all-zero start at X5 is still settling at 20 ns | run each corner at its band nearest 400 MHz, lengthen the runs to about 30 ns, judge over at least four periods | ring_start fails on slow bands and late settling |

The preamp is a design failure at conditions inside the specification that the locked corners do not reach. The pump still works at every run but misses its own headroom rule, at ss_hot as well. The start-up result is a failure of the bench, and `make blocks CORNER=ss_cold` stops on it.

## Not run

The lane and the lock bench (pll_lock) were not run at any crossing, because one run of either costs more than the whole series. The tuning curve (ring_tune) was left out in favour of the band table. The start-up bench has no locked reference other than ss_cold, and the offset bench was run at X3 alone. Among the circuits that were being changed, rx_path and pll_detector were run at X3 only. The ring band table at the locked corners was taken from the ring page and not rerun. Only the driver, detector and receive path benches print their own CPU time. The other runs took from under 1 s (term50) to about 8 minutes (ring_band) of wall time each on a shared machine, which is not a CPU figure.
