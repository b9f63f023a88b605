# Transmit driver

The data driver is a ground-referenced PMOS current-mode driver of 32 segments. Each segment (tx_segment) has a PMOS tail of 250 uA and a PMOS switch pair that steers the tail to padp or padn. Every pad carries 50 ohm (term50) to ground at both ends of the line, so each side sees 25 ohm and the 8 mA of the whole driver gives 200 mV per side and 400 mVppd differential, with a common mode near 100 mV.

Each segment has its own full-swing CMOS predriver (tx_predriver). The predriver sends main, or inverted post when its sel line is high. A de-emphasis code k sets sel0 to sel(k-1) high, so k segments subtract the previous bit while 32 - k send the current one. Transition bits get the full 8 mA and repeated bits get (32 - 2k) / 32 of it, which gives a de-emphasis of 20 log10(32 / (32 - 2k)).

| Code | De-emphasis, ideal | Measured at tt, worst class |
|---|---|---|
| 0 | 0 dB | 0.003 dB |
| 8 | 6.02 dB | 6.009 dB |
| 11 | 10.10 dB | 10.089 dB |
| 15 | 24.08 dB | 24.067 dB |

Segments 16 to 31 always send main. They have equal inputs and outputs, so the netlist holds them as one predriver and one segment instance with m=16. Segments 0 to 15 are separate instances.

## Ports

| Block | Port | Direction | Function |
|---|---|---|---|
| tx_driver | main, post | in | current and previous bit from the two tx_mux21, CMOS |
| | sel0 ... sel15 | in | thermometer de-emphasis select, CMOS, static |
| | ibias | in | 100 uA at tt sourced into the pin, scaling as 1/R of rppd |
| | padp, padn | out | transmit pads |
| | vbp | out | tail bias, to be wired to clk_driver |
| tx_predriver | main, post, sel | in | as above, one segment |
| | gp, gn | out | switch gates, gp low steers the tail to padp |
| tx_segment | gp, gn, vbp | in | switch gates and tail bias |
| | padp, padn | out | pads |
| tx_replica | ibias | in | reference current |
| | vbp | out | tail bias of all segments and of clk_driver |
| clk_driver | clk, clkb | in | CMOS 400 MHz transmit clock, padp high while clk is high |
| | vbp | in | from tx_driver |
| | padp, padn | out | clock pads |

Every block ends with vdd and vss. The vbp output of tx_driver is an addition to the port list of the architecture, because clk_driver must take its bias from the data replica.

## Predriver

Main and post enter inverters of equal size (0.5 um and 1 um), so each tx_mux21 output drives 32 equal gate loads of about 3 fF and the two taps leave the muxes together. Post needs one inversion more than main. It takes it in a half-width inverter, while main passes a pass gate of about the same delay. Two tri-state inverters then select main or inverted post. The mux output is split into gn (two inverters) and gp (pass gate and inverter). The last stages have a 1.5 um pull-down against a 1 um pull-up, so the gates fall fast and rise slowly. The gp and gn lines therefore cross low, at 0.23 to 0.36 V at tt and ss_cold, and both switches conduct during every transition. The tail node still rises during the crossing, to 0.83 V at tt and 0.91 V at ss_cold, which takes the tail briefly out of saturation at ss_cold. The mid-UI levels are not affected. These figures come from a 12 ns cut of the driver deck with the gates of segment 0 written out, made before the input stage was given its present form. The output stages have not changed since.

The skew between the taps is measured in two places. The serializer bench (benches/tx_serializer.spice) loads main and post with one tx_predriver at m=32 and prints skew_ps, the worst difference between the main and post changes after the same ck edge. The deck benches/driver_skew.spice drives main and post from two tx_mux21 with opposite square waves, as alternating data would, into 16 predrivers with sel low and 16 with sel high. Each group drives 16 segments into its own pads with 50 ohm at both ends. It prints pad_skew_rise_ps and pad_skew_fall_ps, the time from the zero crossing of the main pads to that of the post pads after the same ck edge, and pin_skew_rise_ps and pin_skew_fall_ps, the same at the predriver inputs. Each is positive when post is late and is named after the direction of the main pads.

| Corner | skew_ps | pin_skew_rise_ps | pin_skew_fall_ps | pad_skew_rise_ps | pad_skew_fall_ps |
|---|---|---|---|---|---|
| tt | 10.5 | 2.3 | -2.6 | 3.6 | -3.1 |
| ss_hot | 19.2 | -0.8 | 0.3 | 3.2 | -0.6 |
| ss_cold | 10.4 | 5.4 | -6.4 | 9.5 | -8.7 |
| ff_cold | 13.6 | -4.0 | 4.0 | -4.0 | 4.4 |

The predriver adds at most 4.1 ps between the pins and the pads at any corner. The rest is the rise and fall mismatch of tx_mux21, which appears with opposite signs on rising and falling pads, so no fixed delay in the predriver can remove it. Over the PRBS of the serializer bench, post follows main by -2.5 to 10.5 ps at tt and by -3.0 to 19.2 ps at ss_hot. The largest values fall on edges where main falls and post rises, and they vary with the data, which points to tx_mux21 and tx_ser42 rather than to the loads. The driver_skew deck costs 21 to 26 s of one core a corner.

## Replica bias

tx_replica holds a copy of one segment, with its switch on, into 800 ohm of rppd made of two term50 units in series. The reference is ibias into a 2 kohm rppd of the same cut as the bench reference, which sits at 0.2 V at every corner. A single-stage OTA with a PMOS input pair compares the two and drives vbp. Because the 800 ohm load and the pad terminations are made of the same rppd unit, the pad swing follows the terminations and not the process corner.

The vbp net carries the gates of 64 tail units (32 data segments and clk_driver) and 2.4 pF of cap_cmim to vdd. This capacitance sets the dominant pole. The loop is broken for the AC analysis of the deck by a 0 V source in series with the replica's own tail gate (vloop), which is a plain wire in every other analysis.

## Clock driver

clk_driver is the data driver without segmentation. Its tail and switches are the segment devices with m=32, and its predriver is two inverter stages per side with the same weak pull-ups. It takes vbp from the data replica and sends 8 mA.

## Wire loads

| Net | Load | Reason |
|---|---|---|
| main, post | 60 fF each | about 300 um across 32 predrivers |
| vbp | 100 fF | over the segments and on to clk_driver |
| padp, padn | 50 fF each | segment outputs to the pad |

## Testbench

The deck benches/driver.spice runs the real transmit path from kit flops through tx_div2, tx_ser42 and the main and post tx_mux21, on the bench 400 MHz clock. The data repeat the pattern 10011100. Its single one and its runs of two and three place rising and falling transitions, repeated ones and repeated zeros in both UI parities within every 8 UI. The transmit pads carry term50 and pad_esd and reach the receive pads, which carry the same, through a bench wire of 1 ohm, 1 nH and 2 x 100 fF. clk_driver runs from the same clock on the same vbp with its own terminated pads.

The code steps from 0 to 15 every 9 UI, starting 10.3 ns into the run, through 1 kohm from each select source. At most one UI next to each step falls inside the guard below, so every code keeps at least 8 whole UIs, one full period of the pattern. The run lasts 192.5 ns. The post script benches/driver_post.py measures at the transmit pads with hawserclock/deemphasis.py. It finds the UI grid from the zero crossings, the pattern offset from the signs of the mid-UI samples, and the parity of each UI from the last transmit clock edge before it (the even bit is sent while ck is high). UIs within 0.3 UI of a code change and the first 8 ns are not used. Each transition UI belongs to one of four classes, by its parity and by its polarity (rising for a one, falling for a zero). For each code and class, the de-emphasis is 20 log10 of the mean transition amplitude over the mean amplitude of the repeated bits of the same parity and value. A missing class, a reversed polarity or a pattern that does not fit the received bits stops the script with an error. The swing is the mean repeated one less the mean repeated zero at code 0. The first repeated one and the second agree within 0.05 mV at tt, so runs of two reach the steady level.

| Figure | Definition |
|---|---|
| swing_mvppd | steady differential peak-to-peak at code 0 |
| deemphasis_least_db | code 0, the class value farthest from 0 dB |
| deemphasis_most_db | code 15, the smallest class value |
| deemphasis_least_step_db | smallest rise from one code to the next over every class |
| deemphasis_code8_even_rise_db ... deemphasis_code15_odd_fall_db | codes 8 and 15, each class |
| swing_rx_mvppd, deemphasis_rx_most_db | the same at the receive pads |
| replica_mv | replica node at the operating point |
| replica_loop_db, replica_unity_mhz, replica_phase_margin_deg | replica loop gain at DC, crossover and phase margin with the full vbp load |
| replica_tail_vsd_v, replica_tail_vdsat_v | replica tail source-drain voltage and its PSP vdss |

## Results

All figures are from the schematic, one run of 192.5 ns (154 UI) per corner, made with `signoff sim` on a configuration that lists the cells of the deck and the kit standard cells.

| Corner | swing_mvppd | swing_rx_mvppd | least_db | most_db | least_step_db | replica_mv |
|---|---|---|---|---|---|---|
| tt | 403.3 | 395.3 | 0.003 | 24.067 | 0.557 | 199.6 |
| ss_hot | 396.6 | 389.5 | 0.002 | 24.068 | 0.556 | 196.5 |
| ss_cold | 399.5 | 392.3 | 0.004 | 24.067 | 0.554 | 197.9 |
| ff_cold | 414.5 | 405.5 | 0.002 | 24.065 | 0.557 | 204.9 |

The four classes agree within 0.005 dB at every code at tt, and the printed code 8 and code 15 classes agree within 0.001 dB at every corner.

| Corner | Loop gain | Crossover | Phase margin | Tail VSD | Tail vdss | Margin |
|---|---|---|---|---|---|---|
| tt | 31.9 dB | 3.5 MHz | 81 deg | 534 mV | 273 mV | 261 mV |
| ss_hot | 31.0 dB | 2.2 MHz | 82 deg | 453 mV | 304 mV | 149 mV |
| ss_cold | 34.8 dB | 3.4 MHz | 80 deg | 407 mV | 249 mV | 158 mV |
| ff_cold | 21.8 dB | 4.6 MHz | 83 deg | 630 mV | 263 mV | 367 mV |

At ss_cold every device of the replica keeps at least 149 mV above its vdss (tail 158 mV, input pair 149 and 242 mV, mirror 265 and 174 mV, switch 313 mV), from the operating point of the same deck. The swing is highest at ff_cold, where vbp rises to 0.61 V, the output-side input device (xin2) sits at its vdss and the loop gain falls to 21.8 dB. The replica then sits 2.5% above 200 mV. The receive pads see about 2% less than the transmit pads because of the 1 ohm of the bench wire.

A run costs 588 to 636 s of one core, far more than the 1 CPU minute in the run budget.
