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

These columns come from the preamp with its replica-set output sinks, run again on 2026-12-21 after the repair. X4 and X5 were not run again, because they need copied decks.

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| differential gain | 4.44 | 4.50 | 4.11 | 3.21 | 3.25 | | 3.76 | |
| bandwidth (MHz) | 657 | 667 | 804 | 737 | 747 | | 608 | |
| output common mode (V) | 0.231 | 0.234 | 0.198 | 0.172 | 0.175 | | 0.205 | |
| pair source-drain voltage (V) | 0.459 | 0.459 | 0.370 | 0.313 | 0.314 | | 0.411 | |
| pair margin over VDSAT (V) | 0.319 | 0.317 | 0.211 | 0.114 | 0.114 | | 0.229 | |
| tail margin over VDSAT (V) | 0.165 | 0.278 | 0.379 | 0.283 | 0.395 | | 0.175 | |
| sink margin over VDSAT (V) | 0.110 | 0.111 | 0.065 | -0.015 | -0.015 | | 0.032 | |
| input capacitance (fF) | 115 | 117 | 125 | 105 | 106 | | 101 | |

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

### Ring phases and converters (free ring, band 10)

These runs used the free-ring deck, since renamed `ring_free`, at vcp = vcn.

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| band 10 frequency (MHz) | 328.3 | 333.5 | 467.0 | 455.2 | 465.1 | 341.3 | 319.8 | 435.1 |
| worst spacing error (ps) | 0.97 | 0.80 | 0.18 | 0.39 | 0.32 | -0.57 | -1.37 | 0.57 |
| single-ended swing (V) | 0.434 | 0.485 | 0.521 | 0.475 | 0.515 | 0.540 | 0.448 | 0.431 |
| common mode (V) | 0.752 | 0.823 | 0.775 | 0.681 | 0.756 | 0.753 | 0.731 | 0.748 |
| converter duty, worst (%) | 49.60 | 50.35 | 51.40 | 51.84 | 52.22 | 51.47 | 50.51 | 50.29 |
| converter delay, worst (ps) | 483 | 386 | 252 | 286 | 244 | 281 | 454 | 411 |

The termination and the pad capacitance follow the passives and the temperature, so X4 repeats X1 and X5 repeats X2. The serializer holds transistors only, so X4 repeats ff_cold and X5 repeats ss_hot. With the repaired preamp the pair keeps at least 0.11 V over VDSAT and a gain of at least 3.21 at X2 and X3, where it had fallen to about 2 (see Failures). The slicer decides at every crossing. At X5 the bias outputs are 4.1 to 5.8% below the reference, against at most 3.6% at the locked corners, because the ss mirror then carries the 109 uA that the bcs resistor gives the reference. No limit is set for this error. The main to post skew of the serializer reaches 23.0 ps at X2, above the 19.2 ps of the worst locked corner, and has no limit of its own either.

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

The first eight rows come from the earlier bench, which judged the last 8 ns of a 20 ns run. The last six come from the repaired bench, which runs 30 ns and judges the last 5.5 measured periods of each case (runs of 2026-12-21, `--at bsel=N` for the band).

| Run | Band | Bench | Result |
|---|---|---|---|
| ss_cold | 10 | 8 ns window | fails, only 2 rising crossings in the window |
| X1 | 10 | 8 ns window | fails, only 2 rising crossings in the window |
| X1 | 6 | 8 ns window | fails, period not settled in the window |
| X2 | 10 | 8 ns window | passes, latest settling 12.4 ns, 5 cases |
| X3 | 10 | 8 ns window | passes, latest settling 11.0 ns, 5 cases |
| X4 | 10 | 8 ns window | fails, only 2 rising crossings in the window |
| X4 | 7 | 8 ns window | passes, latest settling 10.7 ns, 5 cases |
| X5 | 10 | 8 ns window | fails, period not settled in the window |
| ss_cold | 6 | 5.5 periods | passes, latest settling 17.4 ns, 394.4 MHz |
| X1 | 6 | 5.5 periods | passes, latest settling 15.4 ns, 401.2 MHz |
| ff_cold | 14 | 5.5 periods | passes, latest settling 11.6 ns, 400.7 MHz |
| ss_hot | 5 | 5.5 periods | passes, latest settling 17.3 ns, 403.8 MHz |
| tt | 10 | 5.5 periods | passes, latest settling 13.8 ns, 386.5 MHz |
| ss_cold | 10 | 5.5 periods | fails, period not settled in the all-zero case |

The ring oscillates in every case of every run. With the band nearest 400 MHz every run passes, and the latest settling is always that of the all-zero start. At ss_cold in band 10 the all-zero start runs with periods of 1.6 to 1.9 ns, near the band 0 frequency, until about 17 ns, and reaches its band period of 3.05 ns only after 20 ns, so its 16.8 ns window still holds the fast periods. The bench therefore still fails when it is run at its default band 10 at ss_cold. X2, X3, X4 and X5 were not run with the repaired bench.

### Offset at X3 (offset)

Because of the preamp result the offset bench was also run at X3, with the 20 fixed mismatch seeds of the offset row. With the earlier preamp a slicer did not flip inside the ramp in 4 of the 20 samples, so its offset was beyond about 18 mV at the pins, and the other 16 samples gave 3.68 to 15.94 mV. With the repaired preamp (run of 2026-12-21) 19 samples give 4.77 to 14.50 mV, and in sample 4 the phase 6 slicer does not flip inside the ramp (-19.3 to 18.4 mV), so the row still fails at X3. The same sample and slicer is the worst at tt (13.55 mV) and ff_cold (17.66 mV) on the receive data path page.

The slicer was then resized (tail 16 um, input pair 12 um / 0.17 um, see the receive data path page) and the offset bench was run again with the same 20 seeds at the four locked corners, X2 and X3 (`signoff sim signoff/hawserclock.toml offset --samples 20`, 2026-12-21, schematic). The device order did not change, so each sample draws the same mismatch values as before.

| Worst of 20 samples (mV) | tt | ss_hot | ss_cold | ff_cold | X2 | X3 |
|---|---|---|---|---|---|---|
| slicer before | 13.55 | 8.96 | 6.26 | 17.66 | not run | sample 4 beyond -19.3 |
| slicer after | 11.05 | 7.23 | 6.91 | 15.28 | 18.34 | sample 4 beyond -19.3 |

At X3 the other 19 samples now give at most 13.70 mV, and sample 4's phase 6 slicer sits near -21 mV. At X2 every sample flips, and the same slicer is 0.34 mV over 18 mV. The row therefore still fails at both fast, hot crossings, while the four locked corners gain margin except ss_cold, where one slicer moved by one 2.5 mV step of the ramp.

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

The X3 column was run again on 2026-12-22 on commit 7d7f580 (`signoff sim signoff/hawserclock.toml driver --corner ff_cold --at temp=110`, schematic, 192.5 ns, 81.5 CPU s, load average 7.5 at its start and 9.0 at its end). It read a loop gain of 35.19 dB, 70.2 deg of phase margin, 412.07 mVppd at the transmit pads, a tail VSD of 0.682 V and vbp of 0.638 V, as in the table, so the column holds for the committed driver. Every swing is inside 360 to 440 mVppd and the de-emphasis steps stay monotonic at every crossing. X5 gives the lowest swing (387.6 mVppd), in line with its bias outputs sitting 4 to 6% below their reference, and the least tail margin during edges (83 mV, against 124 mV at ss_hot).

### Charge pump (pump_dc)

The pump was resized for 110 C after this series. The figures below are from runs of that version on 2026-12-21 after 07:49 UTC, with the same commands and copied decks, and the loop filter as committed. The figures of the earlier pump are in the failure note on pll_chargepump headroom at 110 C.

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | X4 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|---|
| differential error current (uA) | 0.124 | 0.132 | 0.169 | 0.167 | 0.165 | 0.149 | 0.135 | 0.150 |
| lower output (V) | 0.470 | 0.540 | 0.558 | 0.505 | 0.577 | 0.557 | 0.484 | 0.484 |
| upper output (V) | 0.670 | 0.740 | 0.758 | 0.705 | 0.777 | 0.757 | 0.684 | 0.684 |
| unit margin over VDSAT (V) | 0.120 | 0.133 | 0.139 | 0.074 | 0.083 | 0.151 | 0.071 | 0.059 |
| NMOS cascode margin (V) | 0.115 | 0.170 | 0.168 | 0.080 | 0.140 | 0.162 | 0.079 | 0.083 |
| source margin (V) | 0.108 | 0.115 | 0.116 | 0.066 | 0.071 | 0.122 | 0.067 | 0.061 |
| PMOS cascode margin (V) | 0.151 | 0.191 | 0.157 | 0.060 | 0.101 | 0.155 | 0.093 | 0.097 |
| source current (uA) | 50.9 | 58.9 | 84.2 | 80.5 | 88.9 | 73.2 | 57.5 | 65.2 |
| common-mode step (mV) | 6.73 | 6.41 | 5.03 | 5.98 | 5.86 | 5.93 | 7.23 | 6.23 |
| common-mode decay | 0.086 | 0.074 | 0.112 | 0.124 | 0.110 | 0.067 | 0.099 | 0.155 |

The differential error current stays under 0.2 uA and the common-mode decay per cycle under 0.2 everywhere. Every stacked device keeps 0.1 V over VDSAT at the cold runs, but at 110 C the least margin is 0.059 V (X5) to 0.071 V (X3), against 0.023 V before the resizing. At 1.14 V and 110 C the four stacked devices cannot all keep 0.1 V, because the model's VDSAT does not fall below about 0.13 V there (see Failures).

The pump was then redesigned with one device fewer on each side of the outputs (no PMOS cascode, the common mode at 0.56 vdd, and a copy of each output's sense current that cancels the output conductance). pump_dc with the same commands on 2026-12-21 (schematic) gave these figures. X4 was not run.

| Figure | ss_cold | X1 | ff_cold | X2 | X3 | ss_hot | X5 |
|---|---|---|---|---|---|---|---|
| differential error current (uA) | 0.040 | 0.028 | 0.139 | 0.044 | 0.007 | 0.085 | 0.138 |
| outputs (V) | 0.560 to 0.760 | 0.638 to 0.838 | 0.653 to 0.853 | 0.583 to 0.783 | 0.663 to 0.863 | 0.568 to 0.768 | 0.568 to 0.768 |
| least margin over VDSAT (V) | 0.156 | 0.184 | 0.193 | 0.106 | 0.136 | 0.113 | 0.104 |
| common-mode decay | 0.082 | 0.074 | 0.099 | 0.109 | 0.102 | 0.085 | 0.129 |

Every output device now keeps 0.1 V over VDSAT at every run.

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

The two runs cost 534.7 s of ngspice CPU time. These runs were made on the preamp before its repair. With its gain at 2.05 the path still decides every bit and every edge at 20 mVppd, because the run has no mismatch and no noise. The offset run above is the one that fails at X3. For ff_cold the receive data path page gives 478.1 ps of data demux setup and 691.2 ps of hold.

## Failures

| Failure | Where | Cause | Proposed fix | Failure note |
|---|---|---|---|---|
| offset beyond 18 mV in 1 of 20 samples after the repair (4 of 20 before, with a preamp gain of 2.05 to 2.18), and 18.34 mV at X2 after the slicer resizing | X3, X2 | The input pair was in triode because the loads fixed the output common mode while the pair threshold falls by 80 mV at 110 C. The repaired pair has 0.11 V over VDSAT and a gain of 3.25, and the remaining failure is the phase 6 slicer of sample 4, more than 13 mV at the pins. | NMOS sinks set by a replica of the pair, with larger loads (done), and a slicer with a narrower tail and a longer pair (done). The offset still needs more first-stage gain or more preamp gain at ff and 110 C. | rx_preamp input pair in triode at ff and 110 C, slicer offset at ff and 110 C |
| stacked pump devices less than 0.1 V over VDSAT, 59 to 71 mV after resizing (23 mV before) | ss_hot, X2, X3, X5 | VDSAT grows with temperature and does not fall below about 0.13 V at 110 C, while 1.14 V leaves four stacked devices 0.94 V over the tuning sweep | a pump with one device less on each side (done, at least 0.104 V at every run) | pll_chargepump headroom at 110 C |
| start-up bench fails although the ring runs | ss_cold, X1, X4 and X5 at band 10, X1 at band 6 before the repair, ss_cold at band 10 after it | The 8 ns judging window held only two periods in slow bands, and the all-zero start settles late. At ss_cold in band 10 it settles only after 20 ns. | Runs of 30 ns judged over their last 5.5 periods, each corner at its band nearest 400 MHz (done). | ring_start fails on slow bands and late settling |

The preamp was a design failure at conditions inside the specification that the locked corners do not reach. Its pair is now saturated there, but the offset row still fails at X3 in one sample and at X2 by 0.34 mV after the slicer resizing. The pump, after its redesign with one device fewer on each side, meets its headroom rule at every run. The start-up result was a failure of the bench. `make blocks CORNER=ss_cold` still stops on it, because that target runs the bench at its default band 10.

## Not run

The lane and the lock bench (pll_lock) were not run at any crossing, because one run of either costs more than the whole series. The tuning curve (ring_tune) was left out in favour of the band table. The start-up bench was run again at the four locked corners and X1 only, and the offset bench was run at X3 alone. Among the circuits that were being changed, rx_path and pll_detector were run at X3 only. The ring band table at the locked corners was taken from the ring page and not rerun. Only the driver, detector and receive path benches print their own CPU time. The other runs took from under 1 s (term50) to about 8 minutes (ring_band) of wall time each on a shared machine, which is not a CPU figure.
