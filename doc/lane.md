# Lane

The lane is one data bit and the clock path of hawserclock at transistor level, from the transmit serializer through pads and channel to the receive demux. It is the parent `lane` in circuits/lane.spice, which holds only instances of leaf blocks and of the parents `tx_driver` and `pll`. The bench benches/lane.py trains the logic on the real-number model first, then carries PRBS7 through the whole lane at the codes that training found and compares the demux outputs with the bits sent.

## Contents

| Group | Instances |
|---|---|
| transmit bit | tx_div2 (on the falling edge of ck), tx_ser42, tx_mux21 main and post, tx_driver (32 segments and its replica) |
| forwarded clock | clk_driver, biased from a tx_replica of its own on vdd_clock (`vbp_clock`) |
| pads | term50 and pad_esd on every transmit and receive pad of data, clock and both neighbours |
| board | channel, with the left and right neighbours at the connectors |
| bias | bias, fed from the bench reference |
| clock path | pll (clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter, pll_ring) |
| receive bit | rx_preamp, four rx_slicer (data at ring phases 0 and 4, edges at 2 and 6) through four cml2cmos |
| demux clock | a fifth cml2cmos on ring phase 1, a kit inverter for its complement, rx_div2 (a tx_div2) |
| demux | rx_demux24 for data (q0 to q3) and for edges (e0 to e3), each output loaded by a kit inverter standing for the D pin of the 4:8 flop. The data demux's first rank runs on rclk through a kit delay cell, and the edge demux's on rclk retimed by a kit latch on phase 4 (eclk) |
| clock wire | `ring_wire` (benches/ring_wire.spice), 100 fF of estimated route on every ring phase |
| other bits | seven slicer clock converters on each of (ph0, ph4), (ph4, ph0), (ph2, ph6) and (ph6, ph2), and seven demux clock converters on (ph1, ph5), each loaded with 53 fF (slicer clock pin 33 fF at its worst corner and 20 fF of wire) |
| ring balance | dummy cml2cmos, eight each on (ph5, ph1), (ph3, ph7) and (ph7, ph3), on vdd_pll |

The seven other bits appear only as ring loads. Their slicer and demux clock converters sit on the same phase pairs as this bit's, and dummy converters on the odd pairs make every ring phase carry sixteen cml2cmos inputs. Converters on one phase pair see the same waveforms, so each group is a single instance with `m` and a load of `m` times 53 fF. The clock wire is one subcircuit that the lane, the clock decks of the lane bench, the ring benches and the lock bench all place, so every deck that holds the ring carries the same 100 fF a phase.

## Ports

| Port | Direction | Function |
|---|---|---|
| ck, ckb | in | 400 MHz transmit clock, CMOS |
| d0 to d3 | in | 200 Mb/s data from the 8:4 stage, line bit 4w + k on dk in word w |
| clk200 | out | divided transmit clock that launches d0 to d3 |
| ibias | in | bench reference current, 100 uA at tt |
| sel0 to sel3 | in | de-emphasis selects, sel_k switches 2^k segments to inverted post data |
| b0 to b3, hold | in | ring band and loop filter hold |
| pd0_w0 to pd3_w7, pd0_sign to pd3_sign | in | steer lines in the order of hawserclock/codes.py |
| left_p, left_n, right_p, right_n | in | near ends of the neighbouring lines |
| q0 to q3, e0 to e3 | out | data and edge demux outputs in line order |
| vdd_tx, vdd_rx, vdd_clock, vdd_pll, vdd_other, vss | supply | separate supplies, all at the corner's vdd |

Supplies are split so that energy per bit can be read from the bench. vdd_tx feeds the transmit bit and its pads, vdd_rx the receive bit, vdd_clock the clock driver, its replica and its pads, and vdd_pll the bias block, the pll, the clock receive pads and the dummy converters, which are PLL load. The bias block's legs for the replica and the preamp belong to the bit although they sit on vdd_pll, so the bench reads their drain currents and moves their power from the PLL to the bit. vdd_other feeds the other bits' converters and 4:8 loads and the neighbours' pads, and is not counted.

## Bench

benches/lane.py runs under signoff as a command bench with every leaf block as a cell. Its decks include `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the kit standard cells and the parents from circuits/, and run in `$SIGNOFF_DIR` with one ngspice thread each, the KLU solver (23% less CPU time than the default solver on the lane at tt) and `.option reltol=2e-3` with `tran 20p` (21% less transient CPU time than reltol 1e-3, see Lane transient cost, Setting for the bench). The bench transmit clock is benches/tx_clock.spice (40 ps edges through kit inverters). PRBS7 (seed 0x7f) is split into d0 to d3 and launched by kit flops (sg13g2_dfrbp_1) on clk200. The neighbours are PRBS7 with seeds 0x25 and 0x5a, offset by 0.4 and 0.7 UI, from 0.6 V sources with 40 ps edges through 50 ohm into their terminated lines, which gives 200 mV a side as the driver does.

The bench runs these steps at each corner.

1. Model. The model bench's own functions (benches/model_bench.py, imported, see Lane model, Model bench) run the block simulations of the corner, write the parameter file and train the logic on the model from a wrong band. Their figures are printed with the prefix `model_`, so that none is read as one of the lane's.
2. Clock settling. The clock deck (tx_clock, clk_driver, channel, pads, bias, replica, pll, clock wire and the ring's 64 converter loads) runs at the trained band and steer code with the hold low. It also holds the lane's transmit blocks on ck and ckb (tx_div2, tx_ser42 and both tx_mux21, data held low), because their load delays ck by about 9 ps at tt, and a forwarded clock that arrives that much later in the lane than in the settling run took the lane's loop some 60 ns to follow. Both figures come from a 120 ns settling run without those blocks and a 60 ns lane from its end, run by the bench's own functions at tt on 2026-12-21 (schematic, reltol 2e-3). The loop filter starts at the trained loop voltage, split about the pump's output common mode of 0.59 vdd (vcp = 0.59 vdd + V / 2, vcn = 0.59 vdd - V / 2, where pump_dc gives 0.58 to 0.60 vdd at the four corners), and each zero node of the filter starts at the voltage of its own side, because no current flows in the zero resistors at lock. The ring starts at its predicted lock phase (see below). The run lasts 120 ns (48 clock periods). Where the lock phase has not stayed within 3 ps over the last eight periods by then, or the mean voltage across the zero resistor over the last four periods is 0.5 mV or more, the run goes on from its own end state for up to four further runs of 60 ns. Each further run starts its integrating capacitor at the mean of vcp - vcn over the last four periods of the run before, which is the capacitor's mean plus the mean across the zero resistor, so that no current flows in the resistor at the start. The lane itself starts from the last run with its capacitor set in the same way. The integrator's tail falls with about 500 ns, and a start 0.5 mV off across the resistor leaves some 2.9 ps (ff_cold) to 4.2 ps (ss_cold) of lock phase to go, by 1/(R Kpd) with the detector gains of the PLL document,, which a 3 ps rule over eight periods cannot see. A tighter limit cannot be met, because every restart starts the channel and pads afresh and leaves a tail of its own. At ff_cold a restart from a run that ended at -0.138 mV held -0.14 to -0.17 mV over the last 60 ns of a 120 ns run, with the lock phase flat within 0.2 ps and the capacitor moving 0.35 mV a microsecond (development run of 2026-12-22 from the fourth settling run of the clean-clone CI run on commit c07459a, extracted ring). The lane's own start leaves the same tail. When the integrator is still 0.5 mV or more off after the last run, the bench stops with a message and every lane row fails. The bench prints the time after which the lock phase stays within 3 ps (clock_settle_ns) and the number of runs (clock_settle_runs). At the end of each run ngspice writes every node voltage (`wrnodev`). A further run carries the nodes of the pll and the ring loads, while the bench clock, channel and pads start afresh as they do in the lane.
3. Lane. The whole lane runs at the trained band, steer code and de-emphasis, starting by `.ic` from the end of step 2. Every node of the pll instance (ring, loop filter, pump, detectors and clock receiver), the ring phases and the nodes of the ring-load converters are carried, each load group to the lane's converters on the same phase pair. The pads and the channel are not carried, because the history of a transmission line cannot be set and a forced pad node would fight the line at the operating point. The forwarded clock therefore reaches the pll after the line delay, as in step 2. The transient lasts the settling allowance (35 ns) plus 67 words: two words of alignment after settling, the 64 words (256 bits) that the specification's 254 need, and one word to read the last of them.

The ring of step 2 starts on a sinusoidal orbit, phase k lagging ph0 by k / 8 of a period, each phase swinging 0.1 V about vdd - 0.44 V, the centre of the ring's levels at tt. The orbit grows to the ring's full swing (0.24 V a side) within a few ns. A full-swing start made every operating-point method of ngspice fail at ss_cold (dynamic and true gmin stepping and source stepping), after which its pseudo-transient start ran for more than 20 CPU minutes without ending. The rising ph0 - ph4 crossing is placed at the lock phase that the trained steer code predicts, which is ph0 a quarter period before the received clock at code 0, earlier by 39.06 ps a code, and 140 ps later than that, where the steering bench's code 0 locked at tt. The received clock is timed from the edge of ck (93 ps after the bench clock's source) by the clock driver, clock line and clock receiver delays of the model parameter file, the last of them simulated at the corner. The bench prints the prediction (clock_predicted_phase_ps) and the distance of the first ring edge's phase from the final lock phase of the run (clock_start_error_ps).

From training the lane takes the band, the steer code that training centred, the de-emphasis code and the loop voltage (vcp - vcn) that the model read after 20 us of tracking. The clock settling run gives only the state of the clock path that the transistor loop itself settled to. No band search, eye-centre run or lock at a probe code is made, and no code is changed after training. When training does not end in error-free tracking, the lane is not run and its rows are printed as failed.

Bits are compared from two words after the later of two instants: the time after which the lane's own lock phase stays within 5 ps of its final value, and one word after the first sent bit reaches the receive pins. The second matters because the lane starts near lock and can settle before its first bit has passed the demux. If the lane settles later than the allowance, fewer than 256 bits are compared and the bits row shows it.

The analysis is in hawserclock/lane.py and hawserclock/lane_netlist.py. Each demux's outputs are read on the falling edge of the net on its clk port, merged in line order and aligned with the sent sequence by the lag with the fewest mismatches. PRBS7 repeats every 127 bits, so the bench also requires the first compared bit to reach the pins less than 127 UI before its word is read. Both demuxes take their output rank clock from rclk, so the edge words e0 to e3 are read at the same clock edges as the data words, and edge sample i of a word lies between data bits i and i + 1 of the same word. The edge samples are therefore judged at the data words' lag and not at a lag of their own. Where the two data bits around an edge sample are equal the edge sample must equal them, and where they differ it may take either value. The clocks that sample each demux input are read from the demux netlist. A transistor flop samples as its clocked input device turns off (a pass device on the input, or a device in series with one gated by the input), which is the rising edge of a PMOS gate and the falling edge of an NMOS gate. A kit flop samples on the rising edge of its clk pin.

The sampling margin is read from the same lane run. The data eye at the slicer inputs (v(prep) - v(pren)) is taken over the compared bits on a grid placed by the data itself, and the rising edges of the two data slicer clocks (sc0 and sc4) over those bits give the mean sampling phase. The open span is the run of phases around that phase in which every one lies above 0 V and every zero below it.

### Model against transistors

The model's eye is taken at the receive pins in the training run, over 1024 bits a lane while tracking at the trained codes, and the worst of the eight lanes is used. Both eyes are read the same way: the height is the largest opening over sampling phases (lowest one less highest zero) and the width is the contiguous span in which a slicer at 0 V reads every bit right. Over any 127 consecutive bits PRBS7 passes through every one of its states, so the 256 bits compared in the lane (two full periods) and the model's 1024 hold the same bit patterns, and a noiseless eye over either is the same eye. The bench requires the model's eye bits to be no fewer than the lane's compared bits. The error of each figure is 100 |model - lane| / lane.

## Figures

| Figure | Definition |
|---|---|
| errors, bits | mismatches and bits compared after settling |
| eye_height_mv | largest opening over sampling phases of v(rxp) - v(rxn) (lowest one less highest zero) over the compared bits |
| eye_width_ui | width of the contiguous phase span in which every one lies above 0 V and every zero below it, the slicer's threshold |
| energy_pj_per_bit | UI times (P_tx + P_rx + P_legs + (P_clock + P_pll - P_legs) / 8) over the compared span, P_legs being the bit's bias legs |
| settle_ns | time from the start of the run after which the lock phase stays within 5 ps |
| compare_start_ns | time after which demux words are compared, two words after the later of settle_ns and one word past the first bit's arrival at the pins |
| demux_setup_ps, demux_hold_ps | worst over the compared span, data slicer output changes against the instants at which the data demux samples them |
| edge_demux_setup_ps, edge_demux_hold_ps | the same for the edge slicers and the edge demux |
| edge_errors, edge_samples_judged | edge samples that differ from equal neighbouring data bits at the data words' lag, and the count of such samples |
| height_error_pct, width_error_pct | 100 \|model - lane\| / lane for eye_height_mv and eye_width_ui |
| sampling_error_ps | mean phase of the data slicer clocks less the middle of the open span at the slicer inputs, positive for a late clock |
| open_before_clock_ps, open_after_clock_ps | open span at the slicer inputs before and after the mean slicer clock phase |
| clock_settle_ns | time into the clock settling run after which its lock phase stays within 5 ps |
| clock_resistor_N_mv | mean voltage across the zero resistor over the last four periods of settling run N |
| clock_predicted_phase_ps, clock_start_error_ps | lock phase against ck at which the ring starts, and the phase of the run's first ring edge less its final lock phase (unwrapped) |
| cpu_model_s | CPU time of the model part: block runs, logic build and both model runs |
| cpu_settle_s, cpu_lane_s | ngspice CPU time of the clock settling run and of the lane |
| cpu_s | CPU time of the whole bench, the sum of the three above |

The bench also prints the trained band, steer, de-emphasis and loop voltage, clock_lock_phase_ps, lock_phase_ps and the power of each counted supply and of the bias legs, and every model bench figure under the prefix `model_`.

## Results

The clean-clone CI run of 2026-12-22 on commit 20d5662 (`.ci/run`, the drawn ring extracted with its fingers merged, every other block at transistor level from its schematic, loop filter 1.94 kohm and 272 pF) ran the bench at four corners. Each lane ran 375 ns at the codes that training found on the model at its corner. The machine was loaded (one-minute load average 11 to 16), which raises the CPU figures.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| trained band, steer, deemph | 8, 38, 0 | 4, 38, 4 | 5, 40, 2 | 13, 38, 2 |
| trained loop voltage (V) | -0.0433 | -0.049 | -0.0102 | -0.0334 |
| clock settling runs, settle (ns) | 3, 194.4 | 2, 152.0 | 2, 149.4 | 4, 271.8 |
| across the zero resistor at the end of each settling run (mV) | -11.92, 0.73, 0.17 | -1.47, 0.08 | 5.59, -0.41 | -45.00, 1.77, 3.28, -0.14 |
| errors, bits | 0, 276 | 0, 276 | 0, 276 | 0, 280 |
| eye_height_mv, lane / model | 229.5 / 231.9 | 219.2 / 220.3 | 230.6 / 234.6 | 241.6 / 243.2 |
| eye_width_ui, lane / model | 0.932 / 0.945 | 0.963 / 0.977 | 0.946 / 0.961 | 0.957 / 0.961 |
| height_error_pct, width_error_pct | 1.07, 1.46 | 0.46, 1.44 | 1.74, 1.58 | 0.68, 0.37 |
| settle_ns (the lane's own lock) | 1.9 | 2.0 | 1.9 | 1.8 |
| sampling_error_ps | -50.3 | -54.2 | -95.2 | -39.6 |
| open before / after the clock (ps) | 505.6 / 606.2 | 532.6 / 641.1 | 475.1 / 665.6 | 544.9 / 624.2 |
| demux setup / hold (ps) | 493.3 / 607.9 | 571.4 / 471.2 | 472.8 / 560.8 | 466.4 / 683.7 |
| edge demux setup / hold (ps) | 328.0 / 545.3 | 490.7 / 515.0 | 281.0 / 528.2 | 512.6 / 563.1 |
| edge errors, samples judged | 0, 139 | 0, 139 | 0, 139 | 0, 141 |
| energy_pj_per_bit | 19.29 | 16.19 | 16.32 | 22.97 |
| cpu model part / settling / lane (s) | 102 / 251 / 1017 | 98 / 177 / 1042 | 100 / 176 / 1071 | 113 / 320 / 1088 |
| cpu_s | 1371 | 1317 | 1348 | 1521 |

The energy row is judged at tt only. No error rate is claimed from 280 bits. At ff_cold the model's trained loop voltage lies 52 mV from the transistors' lock, so the first settling run starts 45 mV off across the zero resistor and three more runs follow. In the CI run on commit c07459a the same corner stopped after five runs at -0.177 mV under the earlier 0.1 mV limit (failure note on the lane's integrator restart at ff_cold).

### Development runs

Run: `signoff sim signoff/hawserclock.toml lane --corner tt --out /tmp/hc/h8/run1` of 2026-12-21, on the circuits of commit 598115b with pll_chargepump, pll_xorpd and rx_preamp as changed since, every block at transistor level from its schematic (the ring not yet extracted). The lane simulated 355 ns, of which 264 bits were compared. The model figures are from the same run's model part at tt.

| Figure | tt |
|---|---|
| trained band, steer, deemph (model) | 9, 38, 4 |
| trained loop voltage (model) | -0.0342 V |
| model train_time_us, wake_time_us | 106.26, 0.32 |
| clock_predicted_phase_ps, clock_start_error_ps | 1841.9, 32.4 |
| clock_settle_ns, clock_lock_phase_ps | 74.4, 1796.9 |
| loop voltage at the end of the settling run | -0.0282 V |
| errors, bits | 0, 264 |
| eye_height_mv (schematic / model) | 225.8 / 225.5 |
| eye_width_ui (schematic / model) | 0.969 / 0.977 |
| height_error_pct, width_error_pct | 0.14, 0.73 |
| energy_pj_per_bit | 19.25 |
| settle_ns, compare_start_ns, lock_phase_ps | 1.9, 23.9, 1793.1 |
| sampling_error_ps | -30.4 |
| open_before_clock_ps, open_after_clock_ps | 564.6, 625.5 |
| demux_setup_ps, demux_hold_ps | 508, 596 |
| edge_demux_setup_ps, edge_demux_hold_ps | 554, 533 |
| edge_errors of edge_samples_judged | 0 of 133 |
| power tx, rx, clock, pll (mW) | 10.98, 1.55, 10.42, 10.82 |
| cpu_model_s, cpu_settle_s, cpu_lane_s | 223.7, 189.4, 1502.2 |
| cpu_s | 1915 |

The model's eye at the pins agrees with the schematic lane's within 1% in height and width at tt. The trained code puts the data slicer clocks 30 ps before the middle of the open span at the slicer inputs, with 565 ps open before them and 626 ps after. The bits are error-free at tt, and no error rate is claimed from 264 bits.

The ring of the settling run started 32 ps from the lock phase it reached, because the prediction (1841.9 ps) lay 45 ps after it at code 38. The trained loop voltage lay 6 mV from the one that the transistor loop settled to. The phase first moved 17 ps further away, then passed the final phase by 7 ps, and stayed within 5 ps of it after 74 ns of the 120 ns run. The lane carried 405 nodes from its end. Its lock phase settled after 1.9 ns, so the first compared word was set by the arrival of the first bit (8.9 ns at the pins) and not by the settle.

The whole bench cost 1915 CPU s (31.9 minutes) at tt, against the 30 minutes that the run budget gives it and the 2566 s of the run below. The lane transient took 1502 s for 355 ns (4.2 s a simulated ns with its operating point, 5.7 s a compared bit). The settling run took 189 s for 120 ns and the model part 224 s.

### Run from a kicked ring

Before the lane started from the carried state, the settling run started from a kicked ring and the lane from the ring phases and loop filter nodes alone, with reltol 1e-3 and a 90 ns allowance. Run: `signoff sim signoff/hawserclock.toml lane --corner tt --out /tmp/hc/h1/run1` of 2026-12-21, on the circuits of commit 598115b, every block at transistor level from its schematic (the ring not yet extracted). The lane simulated 425 ns, of which 280 bits were compared. The model figures are from the same run's model part at tt.

| Figure | tt |
|---|---|
| trained band, steer, deemph (model) | 9, 24, 4 |
| trained loop voltage (model) | -0.0341 V |
| model train_time_us, wake_time_us | 106.26, 0.32 |
| clock_settle_ns, clock_lock_phase_ps | 154.9, 2342.9 |
| loop voltage at the end of the settling run | -0.029 V |
| errors, bits | 0, 280 |
| eye_height_mv (schematic / model) | 226.9 / 225.5 |
| eye_width_ui (schematic / model) | 0.970 / 0.977 |
| height_error_pct, width_error_pct | 0.63, 0.67 |
| energy_pj_per_bit | 19.25 |
| settle_ns, lock_phase_ps | 62.4, 2340.6 |
| sampling_error_ps | 499.8 |
| open_before_clock_ps, open_after_clock_ps | 1091.4, 91.7 |
| demux_setup_ps, demux_hold_ps | 425, 594 |
| edge_demux_setup_ps, edge_demux_hold_ps | 605, 535 |
| edge_errors of edge_samples_judged | 0 of 140 |
| power tx, rx, clock, pll (mW) | 10.98, 1.56, 10.42, 10.82 |
| cpu_model_s, cpu_settle_s, cpu_lane_s | 179.7, 256.5, 2130 |
| cpu_s | 2566 |

The model's eye at the pins agrees with the schematic lane's within 1% in height and width at tt. The sampling margin shows what the eye rows do not. The trained code puts the data slicer clocks 500 ps after the middle of the open span at the slicer inputs, 92 ps before it closes, so the model's timing of data against clock is off by about 0.4 UI (see the failure note Trained code off the eye centre). The bits are error-free at tt with that margin, and no error rate is claimed from 280 bits.

That bench cost 43 CPU minutes at tt. The lane transient alone took 2130 s for 425 ns (5.0 s a simulated ns, 7.6 s a compared bit). The clock settling run settled after 155 ns of its 200 ns, because the kicked ring starts 526 ps from its lock phase and the loop rings on the way. The lane's own lock phase settled after 62 ns, within the 90 ns allowance, so 24 bits more than the 256 aimed at were compared.

### Earlier bench with its own codes

Before the lane started from training, the bench found its band, steer code and start state with runs of its own. Runs: `signoff sim signoff/hawserclock.toml lane --corner C` of 2026-12-21, on commit c7912c6's circuits, every block at transistor level from its schematic (the ring not yet extracted), with the clock wire, the new detector and pump, the edge demux timing and the grouped driver. Each run simulated 421 ns of lane after its own searches.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band | 9 | 5 | 6 | 14 |
| ring_mhz | 403.7 | 402.0 | 394.2 | 401.1 |
| steer | 1 | 4 | 5 | 10 |
| data_centre_ps | 1143.8 | 18.8 | 1237.5 | 643.8 |
| sampling_error_ps | 16.0 | 3.7 | 12.2 | -16.2 |
| errors | 0 | 0 | 0 | 0 |
| bits | 276 | 256 | 272 | 272 |
| eye_height_mv | 194.7 | 190.5 | 192.1 | 196.6 |
| eye_width_ui | 0.970 | 0.971 | 0.971 | 0.968 |
| energy_pj_per_bit | 19.15 | 16.08 | 16.21 | 22.75 |
| settle_ns | 63.3 | 88.4 | 68.3 | 67.9 |
| demux_setup_ps, demux_hold_ps | 496, 602 | 577, 462 | 478, 554 | 468, 681 |
| edge_demux_setup_ps, edge_demux_hold_ps | 595, 544 | 584, 510 | 572, 524 | 577, 562 |
| edge_errors of edge_samples_judged | 0 of 139 | 0 of 127 | 0 of 136 | 0 of 137 |
| power tx, rx, clock, pll (mW) | 10.98, 1.48, 10.42, 10.82 | 9.29, 1.22, 8.80, 8.64 | 9.43, 1.20, 8.96, 8.31 | 12.91, 1.80, 12.25, 13.76 |
| cpu_lane_s | 2216 | 2118 | 2129 | 2494 |
| cpu_s | 3193 | 3018 | 3046 | 3528 |

The lane with the clock wire locks at ff_cold in band 14, where the first lane could not lock (see the failure note Ring band range at ff_cold). ss_hot compares 256 bits against the 254 that prbs_bits asks for, because its lock phase settles last. The lane costs 50 to 59 CPU minutes a corner, about twice its share of the run budget, because it found its own codes.

The first lane's figures (band 12, 8 and 9 at tt, ss_hot and ss_cold, no lock at ff_cold, 268, 260 and 280 bits, eyes of 188 to 194 mVppd) came from a netlist without the clock wire, whose ring ran about 12% fast.

ngspice devices are silent in transient and the bench clock has no jitter, so the eye width is an upper bound and a run of a few hundred bits shows no low error rate. The eyes at tt and ss_hot are plotted in doc/plots/eye_tt.png and doc/plots/eye_ss_hot.png by `python3 benches/lane_eye_plot.py RUN_FOLDER OUTPUT.png`, drawn from the lane run folders of the CI run of 2026-12-21 on commit f754505 (280 bits each, schematic).
