# Lane

The lane is one data bit and the clock path of hawserclock at transistor level, from the transmit serializer through pads and channel to the receive demux. It is the parent `lane` in circuits/lane.spice, which holds only instances of leaf blocks and of the parents `tx_driver` and `pll`. The bench benches/lane.py finds its own codes with short runs, then carries PRBS7 through the whole lane and compares the demux outputs with the bits sent.

## Contents

| Group | Instances |
|---|---|
| transmit bit | tx_div2 (on the falling edge of ck), tx_ser42, tx_mux21 main and post, tx_driver (32 segments and its replica) |
| forwarded clock | clk_driver, biased from the data replica (`vbp`) |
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

Supplies are split so that energy per bit can be read from the bench. vdd_tx feeds the transmit bit and its pads, vdd_rx the receive bit, vdd_clock the clock driver and its pads, and vdd_pll the bias block, the pll, the clock receive pads and the dummy converters, which are PLL load. The bias block's legs for the replica and the preamp belong to the bit although they sit on vdd_pll, so the bench reads their drain currents and moves their power from the PLL to the bit. vdd_other feeds the other bits' converters and 4:8 loads and the neighbours' pads, and is not counted.

## Bench

benches/lane.py runs under signoff as a command bench with every leaf block as a cell. Its decks include `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, the kit standard cells and the parents from circuits/, and run in `$SIGNOFF_DIR` with one ngspice thread each and the KLU solver, which took 23% less CPU time than the default solver on the lane at tt. The bench transmit clock is benches/tx_clock.spice (40 ps edges through kit inverters). PRBS7 (seed 0x7f) is split into d0 to d3 and launched by kit flops (sg13g2_dfrbp_1) on clk200. The neighbours are PRBS7 with seeds 0x25 and 0x5a, offset by 0.4 and 0.7 UI, from 0.6 V sources with 40 ps edges through 50 ohm into their terminated lines, which gives 200 mV a side as the driver does. De-emphasis is fixed at k = 6 (sel1 and sel2 high), 4.1 dB by 20 log10(32 / 20), for the channel's 5 dB.

The bench runs these steps at each corner.

1. Band. The clock deck (pll, bias, replica and the ring's loads, without the channel) runs 12 ns with the loop filter held at mid-scale, first in bands 0 and 15. The ring period is near-linear in the band code, which gives a first guess, and neighbouring bands are then run until the band nearest 400 MHz is found.
2. Eye centre. A 58 ns run of the whole lane gives the data eye at the slicer inputs (v(prep) - v(pren)) and its centre against the transmit clock.
3. Probe lock. A 300 ns run of the clock deck with driver and channel locks at steer code 0 from a mid-scale loop filter. The circular mean, modulo one UI, of the last eight rising edges of a slicer clock copy (a cml2cmos on ph0 and ph4 with its 53 fF load) is compared with the eye centre, and the steer code is moved by the difference at a nominal 39 ps a code. A higher code locks the ring earlier. Steps 2 and 3 run side by side.
4. Code lock. A 150 ns clock deck run at the chosen code starts from the probe run's locked orbit, moved in time by the code's nominal step (ring phases and loop filter capacitor nodes by `.ic`). It prints the remaining sampling error against the eye centre.
5. Lane. The whole lane starts from the end of step 4. Bits are compared only after the lock phase has stayed within 5 ps of its final value, starting two words later.

The analysis is in hawserclock/lane.py and hawserclock/lane_netlist.py. Each demux's outputs are read on the falling edge of the net on its clk port, merged in line order and aligned with the sent sequence by the lag with the fewest mismatches. The edge demux outputs e0 to e3, merged the same way, are aligned with the sent bits so that each edge sample falls between two of them. Where those two bits are equal the edge sample must equal them, and where they differ it may take either value. The clocks that sample each demux input are read from the demux netlist. A transistor flop samples as its clocked input device turns off (a pass device on the input, or a device in series with one gated by the input), which is the rising edge of a PMOS gate and the falling edge of an NMOS gate. A kit flop samples on the rising edge of its clk pin.

## Figures

| Figure | Definition |
|---|---|
| errors, bits | mismatches and bits compared after settling |
| eye_height_mv | largest opening over sampling phases of v(rxp) - v(rxn) (lowest one less highest zero) over the compared bits |
| eye_width_ui | width of the contiguous phase span in which every one lies above 0 V and every zero below it, the slicer's threshold |
| energy_pj_per_bit | UI times (P_tx + P_rx + P_legs + (P_clock + P_pll - P_legs) / 8) over the compared span, P_legs being the bit's bias legs |
| settle_ns | time from the start of the run after which the lock phase stays within 5 ps |
| demux_setup_ps, demux_hold_ps | worst over the compared span, data slicer output changes against the instants at which the data demux samples them |
| edge_demux_setup_ps, edge_demux_hold_ps | the same for the edge slicers and the edge demux |
| edge_errors, edge_samples_judged | edge samples that differ from equal neighbouring data bits, and the count of such samples |
| cpu_s | ngspice CPU time summed over every run of the bench |

The bench also prints the band frequencies, band, ring_mhz, data_centre_ps, clock_settle_ns, steer, sampling_error_ps, code_settle_ns, lock_phase_ps, the power of each counted supply and of the bias legs, and the CPU time of each step.

## Results

Runs: `signoff sim signoff/hawserclock.toml lane --corner C` of 2026-12-21, on commit c7912c6's circuits, every block at transistor level from its schematic (the ring not yet extracted), with the clock wire, the new detector and pump, the edge demux timing and the grouped driver. Each run simulated 421 ns of lane after its own searches.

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

The lane with the clock wire locks at ff_cold in band 14, where the first lane could not lock (see the failure note Ring band range at ff_cold). ss_hot compares 256 bits against the 254 that prbs_bits asks for, because its lock phase settles last. The lane costs 50 to 59 CPU minutes a corner, about twice its share of the run budget, because it still finds its own codes.

The first lane's figures (band 12, 8 and 9 at tt, ss_hot and ss_cold, no lock at ff_cold, 268, 260 and 280 bits, eyes of 188 to 194 mVppd) came from a netlist without the clock wire, whose ring ran about 12% fast.

ngspice devices are silent in transient and the bench clock has no jitter, so the eye width is an upper bound and a run of a few hundred bits shows no low error rate. The eye is plotted in doc/plots/eye_tt.png by `python3 benches/lane_eye_plot.py RUN_FOLDER doc/plots/eye_tt.png`, drawn from the tt run of the table above (276 bits).
