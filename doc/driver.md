# Transmit driver

The data driver is a ground-referenced PMOS current-mode driver of 32 segments. Each segment (tx_segment) has a PMOS tail of 250 uA and a PMOS switch pair that steers the tail to padp or padn. Every pad carries 50 ohm (term50) to ground at both ends of the line, so each side sees 25 ohm and the 8 mA of the whole driver gives 200 mV per side and 400 mVppd differential, with a common mode near 100 mV.

Each segment has its own full-swing CMOS predriver (tx_predriver), which sends main, or inverted post when its sel line is high. The selectable segments are grouped by binary weight. Groups of 1, 2, 4 and 8 segments take sel0, sel1, sel2 and sel3, and the other 17 segments always send main. A de-emphasis code k is therefore the binary word sel3..sel0, and k segments subtract the previous bit while 32 - k send the current one. Transition bits get the full 8 mA and repeated bits get (32 - 2k) / 32 of it, which gives a de-emphasis of 20 log10(32 / (32 - 2k)).

| Code | sel3..sel0 | De-emphasis, ideal | Measured at tt, worst class |
|---|---|---|---|
| 0 | 0000 | 0 dB | -0.003 dB |
| 8 | 1000 | 6.02 dB | 5.988 dB |
| 15 | 1111 | 24.08 dB | 24.041 dB |

Every group is one predriver instance and one segment instance with m, because the segments of a group have equal inputs and outputs. The driver therefore holds five of each.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| tx_driver | main, post | in | current and previous bit from the two tx_mux21, CMOS |
| | sel0 ... sel3 | in | binary de-emphasis code, sel_b switching 2^b segments to inverted post, CMOS, static |
| | ibias | in | 100 uA at tt sourced into the pin, scaling as 1/R of rppd |
| | padp, padn | out | transmit pads |
| | vbp | out | tail bias of the segments, brought out for the testbench's loop probe |
| tx_predriver | main, post, sel | in | as above, one segment |
| | gp, gn | out | switch gates, gp low steers the tail to padp |
| tx_segment | gp, gn, vbp | in | switch gates and tail bias |
| | padp, padn | out | pads |
| tx_replica | ibias | in | reference current |
| | vbp | out | tail bias of the driver that it copies |
| clk_driver | clk, clkb | in | CMOS 400 MHz transmit clock, padp high while clk is high |
| | vbp | in | from its own tx_replica on vdd_clock |
| | padp, padn | out | clock pads |

The port order of tx_driver is main, post, sel0 to sel3, ibias, padp, padn, vbp, vdd, vss. Every block ends with vdd and vss. The vbp output of tx_driver is an addition to the port list of the architecture. No block uses it, and the driver testbench injects its loop-gain probe there.

## Predriver

Main and post enter inverters of equal size (0.5 um and 1 um), so each tx_mux21 output drives 32 equal gate loads of about 3 fF and the two taps leave the muxes together. Post needs one inversion more than main. It takes it in a half-width inverter, while main passes a pass gate of about the same delay. Two tri-state inverters then select main or inverted post. The mux output is split into gn (two inverters) and gp (pass gate and inverter).

The output stage of each gate is an inverter whose pull-up has a PMOS in series driven by the other gate. A gate can therefore rise only once the other has fallen, so gp and gn cross low with both switches on and the tail always has a path. The pull-downs are 0.75 um, which slows the falling gate enough to keep its feedthrough to the pads small. In 12 ns cuts of the driver testbench (schematic, 2026-12-21) the gates cross at 0.08 to 0.11 V at tt and 0.06 to 0.08 V at ss_cold.

A pad crosses zero when gp and gn are equal, which follows the falling gate. The rising pad follows gp through the pass gate and the falling pad follows gn through the split inverter, whose PMOS is narrowed to 0.7 um so that the two delays match.

## Replica bias

tx_replica holds a copy of one segment, with its switch on, into 800 ohm of rppd made of two term50 units in series. The reference is ibias into a 2 kohm rppd of the same cut as the bench reference, which sits at 0.2 V at every corner. Because the 800 ohm load and the pad terminations are made of the same rppd unit, the pad swing follows the terminations and not the process corner.

A PMOS-input OTA in weak inversion compares the replica node with the reference. Its output drives the gate of a wide NMOS, which sinks the current of a PMOS diode on vbp of a quarter tail size. The OTA output therefore stays near one NMOS gate-source voltage (0.24 to 0.40 V) while vbp moves between 0.39 and 0.67 V over the corners. A 4.7 pF cap_cmim on the OTA output sets the dominant pole. The vbp net carries the gates of the 32 segment tails, and the diode holds it at low impedance, so its pole lies well above the crossover.

The loop gain is measured in the driver testbench without a break in the loop. An ac current is driven into vbp and then into the OTA output, and the loop gain is minus the product of the two voltage ratios (OTA output over vbp for the first, vbp over OTA output for the second). This is exact for a loop through the two nodes as long as the passive coupling between them is small against the transconductance of the NMOS, which holds well above the crossover. At tt and ff_cold it agreed with an open-loop copy of the replica within 0.1 deg of phase margin and 1.2% of crossover.

## Clock driver

clk_driver is the data driver without segmentation. Its tail and switches are the segment devices with m=32, and its predriver is two inverter stages per side with the same gated pull-ups as the data predriver. It sends 8 mA into the clock pads.

The clock driver and its bias sit on vdd_clock. Its tail gate (vbp_clock in the lane) is set by a second tx_replica on vdd_clock, placed beside the driver and fed from the clock_replica output of the bias block. Because the replica tail and the driver tail have their sources on the same supply, the clock swing does not follow the difference between vdd_clock and vdd_tx. Taken from the data replica on vdd_tx, vbp moved the clock swing by about 6% per 10 mV between the rails (design review of the closed lane, M10). A PMOS diode on vdd_clock cannot be fed from the bias block alone, because every bias output sources current.

The clock replica is the data replica unchanged, one segment into 800 ohm of rppd, so the clock driver carries exactly 32 replica tails. Its loop has the same OTA, compensation and diode. The load on vbp_clock is the 32 tail units of clk_driver, as the data vbp carries 32 segment tails, so the loop figures of the two replicas agree within a few degrees. The bias block gained an output (clock_replica, xm13) equal to the data replica's leg. In the lane it comes from vdd_pll, like every other bias output. By its design currents the replica draws about 0.31 mA from vdd_clock at tt (250 uA in the segment, 60 uA in the diode and 3 uA in the OTA) and its leg 100 uA from vdd_pll, which at the one-eighth share of the energy row adds about 0.08 pJ/bit at 0.8 Gb/s. This is an estimate, and the lane bench has not been run with the clock replica.

| Corner | Loop gain | Crossover | Phase margin | Replica node | Reference | vbp | Tail VSD | Tail vdss |
|---|---|---|---|---|---|---|---|---|
| tt | 40.9 dB | 2.05 MHz | 77.0 deg | 200.6 mV | 200.5 mV | 520 mV | 533 mV | 273 mV |
| ss_hot | 38.2 dB | 1.10 MHz | 82.4 deg | 196.0 mV | 196.0 mV | 444 mV | 453 mV | 304 mV |
| ss_cold | 42.3 dB | 1.59 MHz | 79.4 deg | 197.3 mV | 197.8 mV | 421 mV | 407 mV | 248 mV |
| ff_cold | 41.8 dB | 3.50 MHz | 70.0 deg | 204.5 mV | 204.0 mV | 614 mV | 630 mV | 263 mV |

These are schematic figures from `signoff sim signoff/hawserclock.toml clock_replica_ac --corner CORNER` (the make target clock-replica), commit 7256cdc, 2026-12-22, at vdd_clock equal to vdd. Each run is five operating points and two AC sweeps of 161 points, and took 0.32 to 0.51 CPU s with the load average at 7.10 at its start and 7.10 to 7.17 at its end. The same runs give the static pad voltage (padp high, one side of the swing) with vdd_clock moved from vdd.

| Corner | 60 mV low | 20 mV low | equal | 20 mV high | 60 mV high |
|---|---|---|---|---|---|
| tt | 200.43 mV | 200.56 mV | 200.63 mV | 200.69 mV | 200.81 mV |
| ss_hot | 195.68 mV | 195.87 mV | 195.96 mV | 196.04 mV | 196.21 mV |
| ss_cold | 197.07 mV | 197.20 mV | 197.26 mV | 197.32 mV | 197.44 mV |
| ff_cold | 204.36 mV | 204.47 mV | 204.53 mV | 204.58 mV | 204.69 mV |

The level moves by 0.33 to 0.53 mV over 120 mV of vdd_clock, which is the finite loop gain acting on the change of the tail's source-drain voltage.

The swing of the running clock driver comes from the driver testbench, which holds three copies of the clock path with vdd_clock 20 mV below, equal to and 20 mV above vdd (see Testbench).

| Corner | clock_swing_low_mvppd | clock_swing_mvppd | clock_swing_high_mvppd | swing_mvppd (data) |
|---|---|---|---|---|
| tt | 403.67 | 403.86 | 404.04 | 404.75 |
| ss_hot | 393.63 | 393.88 | 394.12 | 394.87 |
| ss_cold | 395.67 | 395.90 | 396.12 | 397.30 |
| ff_cold | 412.41 | 412.57 | 412.72 | 413.16 |

These are schematic figures from `signoff sim signoff/hawserclock.toml driver --corner CORNER`, commit 3843408, 2026-12-22, one run of 192.5 ns per corner with the clock swing taken over the 147 half periods after the first 8 ns. The clock swing moves by 0.31 to 0.49 mVppd over the 40 mV between the offsets, under 0.04% per 10 mV, and lies within 1.5 mVppd of the data swing at every corner. The rows clock_swing_low and clock_swing_high hold it within 360 to 440 mVppd at the four corners. No corner outside the four and no offset beyond 20 mV was run with the clock switching.

## Wire loads

| Net | Load | Reason |
|---|---|---|
| main, post | 60 fF each | about 300 um across 32 predrivers |
| vbp | 60 fF | over the segments, routed beside main |
| padp, padn | 50 fF each | segment outputs to the pad |

## Testbench

The deck benches/driver.spice runs the real transmit path through tx_div2, tx_ser42 and the main and post tx_mux21, on the bench 400 MHz clock. The serializer inputs d0 and d2 are tied high and low, and one kit reset flop toggling on its own inverted output drives d1 and d3, so the words alternate between 1001 and 1100 and the line repeats 10011100. Its single one and its runs of two and three place rising and falling transitions, repeated ones and repeated zeros in both UI parities within every 8 UI. The replica takes ibias from the bias block (circuits/bias.spice), fed by the bench reference. The transmit pads carry term50 and pad_esd and reach the receive pads, which carry the same, through a bench wire of 1 ohm, 1 nH and 2 x 100 fF.

The clock path is held three times, each copy on its own supply: vdd_clock equal to vdd, 20 mV below and 20 mV above it. A copy is a tx_replica and clk_driver on its supply, with term50 and pad_esd on the clock pads (also on that supply) and the same bench wire to a far end on vdd. All three run from the bench ck and ckb. The copy at vdd_clock takes the clock_replica output of the bias block, and the copies below and above take the preamp and clock_receiver outputs, which are unused in this deck and equal to it. The clock copies share only the bench clock and the reference with the data driver. Their predrivers load ck and ckb, which moves the data figures slightly (see Results).

The code steps from 0 to 15 every 9 UI, starting 21.55 ns into the run, through 1 kohm from each select source. At most one UI next to each step falls inside the guard below, so every code keeps at least 8 whole UIs, one full period of the pattern. The run lasts 192.5 ns with a largest step of 20 ps. The post script benches/driver_post.py measures at the transmit pads with hawserclock/deemphasis.py. It finds the UI grid from the zero crossings, the pattern offset from the signs of the mid-UI samples, and the parity of each UI from the last transmit clock edge before it (the even bit is sent while ck is high). UIs within 0.3 UI of a code change and the first 8 ns are not used. Each transition UI belongs to one of four classes, by its parity and by its polarity (rising for a one, falling for a zero). For each code and class, the de-emphasis is 20 log10 of the mean transition amplitude over the mean amplitude of the repeated bits of the same parity and value. A missing class, a reversed polarity or a pattern that does not fit the received bits stops the script with an error. The swing is the mean repeated one less the mean repeated zero at code 0. The clock swing is taken from the zero crossings of each clock pair after the first 8 ns. Consecutive crossings must lie one UI apart within a quarter UI, and the swing is the mean of the mid-point samples between crossings that are high less the mean of those that are low. A stuck clock, a glitch through zero or a missed edge stops the script with an error.

The wrong-way kick is taken at every transition that follows a repeated bit, at every code. It is the largest move of the pad voltage against the coming edge between the middle of the previous UI and the middle of the transition UI, measured from its value at the first of the two. The tail margin is the source-drain voltage of each group's tail less its PSP vdss, sampled at every time point after the first 8 ns, so its least value falls on an edge.

| Figure | Definition |
|---|---|
| swing_mvppd | steady differential peak-to-peak at code 0 |
| deemphasis_least_db | code 0, the class value farthest from 0 dB |
| deemphasis_most_db | code 15, the smallest class value |
| deemphasis_least_step_db | smallest rise from one code to the next over every class |
| deemphasis_code8_even_rise_db ... deemphasis_code15_odd_fall_db | codes 8 and 15, each class |
| pad_kick_mv, pad_kick_pct | worst wrong-way kick at the transmit pads, and as a share of swing_mvppd |
| swing_rx_mvppd, deemphasis_rx_most_db | the same at the receive pads |
| tail_margin_least_mv | least tail source-drain voltage less vdss over every edge, worst of the five groups |
| replica_mv, replica_reference_mv | replica node and the reference across its 2 kohm at the operating point |
| replica_loop_db, replica_unity_mhz, replica_phase_margin_deg | replica loop gain at DC, crossover and phase margin with the full vbp load |
| replica_tail_vsd_v, replica_tail_vdsat_v | replica tail source-drain voltage and its PSP vdss |
| clock_swing_mvppd | steady differential peak-to-peak at the clock pads, vdd_clock equal to vdd |
| clock_swing_low_mvppd, clock_swing_high_mvppd | the same with vdd_clock 20 mV below and above vdd |
| simulated_ns, time_points | length of the transient and its count of time points |
| cpu_s | ngspice analysis time of the run, from its own rusage figure |
| cpu_per_simulated_ns_s | cpu_s over simulated_ns |
| load_start, load_end | one-minute load average before the first analysis (read by the deck) and after the post script |

The deck benches/driver_skew.spice drives main and post from two tx_mux21 with opposite square waves, as alternating data would, into 16 predrivers with sel low and 16 with sel high. Each group drives 16 segments into its own pads with 50 ohm at both ends. It prints pad_skew_rise_ps and pad_skew_fall_ps, the time from the zero crossing of the main pads to that of the post pads after the same ck edge, and pin_skew_rise_ps and pin_skew_fall_ps, the same at the predriver inputs. Each is positive when post is late and is named after the direction of the main pads. It also prints ck_to_pad_rise_ps and ck_to_pad_fall_ps, the delay from a ck edge to the zero crossing of the main pads.

The deck benches/clock_replica_ac.spice (bench clock_replica_ac, make target clock-replica) holds the bias block, the clock replica and clk_driver on vdd_clock, with clk held high and each clock pad loaded by two term50 and a pad_esd. It prints the replica's operating point, its loop gain, crossover and phase margin by the two-probe method of the data replica, and the static padp - padn voltage with vdd_clock equal to vdd and 20 and 60 mV either side. It has no row.

## Results

All figures are schematic, from `signoff sim signoff/hawserclock.toml driver --corner CORNER` at commit 3843408 on 2026-12-22, one run of 192.5 ns (154 UI) per corner. The clock swing at the same runs is given under Clock driver.

| Corner | swing_mvppd | swing_rx_mvppd | least_db | most_db | least_step_db | pad_kick_mv | pad_kick_pct | tail_margin_least_mv |
|---|---|---|---|---|---|---|---|---|
| tt | 404.75 | 396.82 | -0.003 | 24.041 | 0.553 | 20.41 | 5.04 | 223.7 |
| ss_hot | 394.87 | 387.83 | 0.005 | 24.046 | 0.553 | 15.46 | 3.91 | 125.1 |
| ss_cold | 397.30 | 390.13 | -0.005 | 24.040 | 0.552 | 18.91 | 4.76 | 136.3 |
| ff_cold | 413.16 | 404.25 | -0.003 | 24.035 | 0.554 | 28.02 | 6.78 | 309.3 |

The four classes agree within 0.05 dB at codes 8 and 15 at every corner. The receive pads see about 2% less than the transmit pads because of the 1 ohm of the bench wire. The swing follows the reference current from the bias block, which is 2% low at ss_hot and 2% high at ff_cold.

The wrong-way kick is about 10% larger than when clk_driver shared the data vbp (18.3 mV at tt and 25.6 mV at ff_cold in the runs of 2026-12-21), and code 8 reads 5.99 dB in place of 6.00 dB. In development runs at tt on 2026-12-22 (driver testbench, schematic, 192.5 ns each) the kick was 20.07 mV with the clock copies at vdd_clock only and 19.94 mV with all three copies and 2.3 pF added on the data vbp, which also brought code 8 back to 6.003 dB. Most of the change therefore comes from vbp, which no longer carries the clock driver's 32 tails and their edges, and a smaller part from the load of the two extra clock predrivers on ck. No row bounds the kick, and no decoupling was added.

| Corner | Loop gain | Crossover | Phase margin | Replica node | Reference | vbp | Tail VSD | Tail vdss |
|---|---|---|---|---|---|---|---|---|
| tt | 40.9 dB | 2.05 MHz | 76.9 deg | 200.6 mV | 200.5 mV | 520 mV | 533 mV | 273 mV |
| ss_hot | 38.2 dB | 1.10 MHz | 82.3 deg | 196.0 mV | 196.0 mV | 444 mV | 453 mV | 304 mV |
| ss_cold | 42.3 dB | 1.59 MHz | 79.4 deg | 197.3 mV | 197.8 mV | 421 mV | 407 mV | 248 mV |
| ff_cold | 41.8 dB | 3.49 MHz | 69.9 deg | 204.5 mV | 204.0 mV | 614 mV | 630 mV | 263 mV |

The replica node stays within 0.6 mV of the reference at every corner. With half the load on vbp the phase margin is 3 to 7 degrees higher than with clk_driver on the same net. On 2026-12-21, with clk_driver still on the data vbp, the same testbench gave 37.0 to 42.6 dB of loop gain at the crossed corners (ff at 1.26 V with wcs resistors at -10 and 110 C, ss at 1.14 V with bcs resistors at -10 and 110 C), cut to its operating point and AC analysis, and a swing of 413.2 mVppd over the whole run at ff, 1.26 V, 110 C with wcs resistors. At the crossings X1 to X5 of the crossed-corner page the loop gain is 35.2 to 42.8 dB, the least at X3 (ff, bcs resistors, 1.26 V, 110 C). X3 was run again with clk_driver still on the data vbp (`signoff sim signoff/hawserclock.toml driver --corner ff_cold --at temp=110`, commit 7d7f580, 2026-12-22, schematic, 192.5 ns) and read 35.19 dB, a crossover of 2.32 MHz, 70.2 deg of phase margin and 412.07 mVppd, for 81.5 CPU s (0.42 CPU s a simulated ns) with the load average at 7.5 at its start and 9.0 at its end. The crossed corners were not run with the clock replica.

The skew figures are schematic, from `signoff sim signoff/hawserclock.toml driver_skew` on 2026-12-21, 12 ns per corner.

| Corner | ck_to_pad_rise_ps | ck_to_pad_fall_ps | pin_skew_rise_ps | pin_skew_fall_ps | pad_skew_rise_ps | pad_skew_fall_ps |
|---|---|---|---|---|---|---|
| tt | 468.3 | 469.5 | 2.3 | -2.6 | 3.8 | -3.2 |
| ss_hot | 656.6 | 655.5 | -0.8 | 0.3 | 3.5 | -0.6 |
| ss_cold | 640.5 | 639.4 | 5.4 | -6.4 | 9.7 | -8.7 |
| ff_cold | 345.8 | 346.3 | -4.0 | 4.0 | -3.8 | 4.5 |

The rising and falling delays from ck to the pads agree within 1.2 ps at every corner. The skew between the main and post pads is the rise and fall mismatch of tx_mux21, which appears with opposite signs on rising and falling pads.

The skew deck holds neither the bias block nor a clock driver. At tt on 2026-12-22 (commit 3843408) it gave the same figures as in the table to 0.1 ps.

| Run | Time points | CPU | CPU per simulated ns | Load average, start and end |
|---|---|---|---|---|
| driver, tt | 11,244 | 91.7 s | 0.477 s | 4.22, 6.63 |
| driver, ss_hot | 10,749 | 84.5 s | 0.439 s | 6.09, 5.72 |
| driver, ss_cold | 10,904 | 90.4 s | 0.470 s | 5.58, 4.63 |
| driver, ff_cold | 11,699 | 101.6 s | 0.528 s | 4.63, 7.02 |
| driver_skew, tt | 6,065 | 7.1 s | 0.588 s | 8.10, 8.24 |

CPU is ngspice's analysis time of the runs above, and the load averages are one-minute figures on the shared 8-core machine. The two extra clock copies cost about 20% of a driver run. In development runs at tt on 2026-12-22 with the load average near 7.5, a deck with only the vdd_clock copy took 81.4 s for 11,108 time points, and the full deck with 2.3 pF added on the data vbp took 98.0 s. The deck as it was before the clock replica took 67.9 s for 11,137 time points at tt with a load average of 0.2 at its start (2026-12-22, commit 52b2578), so the figures above are not comparable with it.

