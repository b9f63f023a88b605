# Clock path PLL

The receive clock comes from a PLL that locks the eight-phase CML ring (pll_ring) to the forwarded 400 MHz clock. Four XOR phase detectors compare the received clock with ring phases 0 to 3. Every detector runs at a constant tail current at every code, folds its own output currents into NMOS diodes near ground, and copies them into the charge pump through eight weighted mirror units. Eight units are on across all four detectors. The loop settles where the weighted sum of the detector currents is zero, so moving a unit from one detector to its neighbour moves the lock phase between the two quadrature points 45 degrees apart. Because the code only weights the outputs, the detector curves do not move with the code and the lock phase steps the same way at every code. The 6-bit steer code covers the whole 2.5 ns period in 64 steps of about 39 ps, and no phase interpolator sits in the clock path. The technique follows Prete et al., "A 100mW 9.6Gb/s Transceiver in 90nm CMOS for Next-Generation Memory Interfaces", ISSCC 2007, section on the CDR.

All figures on this page are schematic figures from ngspice with the kit models, except those of the loop gain bench, which holds the extracted ring.

## Blocks

### clk_receiver

The forwarded clock arrives at the clock pads at about 100 mV common mode with 220 mVppd after the channel. A PMOS pair with rppd loads to ground (gain about 3) takes it first, because only a PMOS pair accepts that common mode. Its outputs are ac coupled into two NMOS CML stages with rppd loads to vdd, and the second of them limits to 0.55 V. The coupling capacitors (220 fF) and 30 kohm bias resistors give a 7 ns time constant, and the bias sits 0.3 V above the mirror gate voltage, set by 3 kohm of rppd in the ibias leg. Because ibias scales as 1/R of the kit rppd, this lift and the output swing do not move with the resistor corner.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | clock pad nodes |
| ibias | in | 100 uA at tt sourced into the pin |
| outp, outn | out | 0.55 V CML, high level vdd, to the four detector references |
| vdd, vss | supply | |

### pll_xorpd

The detector is a Gilbert quad with an AC-coupled reference pair under it. The ring phases drive the upper quad directly. A second 0.55 V CML level stacked under the quad leaves no headroom at 1.14 V, so the reference is coupled through 150 fF into the lower pair and rebiased 0.48 V (at tt) above the tail mirror gate through 100 kohm of rppd, which keeps the four detectors from loading the clock receiver. The quad devices are 8u/0.2u, because at l=0.13u their threshold at ss_cold leaves the common source node (da) too low for the tail and the reference pair. The tail is one 40 uA mirror that never switches.

The quad outputs (same, diff) are folded inside the detector. PMOS sources (about 55 to 60 uA at tt) hold them about 0.3 V below vdd through PMOS cascodes, and the remainder (the source current less the quad current, about 14 uA at tt with that quad side fully on) enters an NMOS diode near ground on each side. Each diode drives eight mirror units of a quarter of its size, and the thermometer lines w0 to w7 switch the units on in their drains. A unit that is off carries no current and does not disturb the diode, so the tail, quad and fold currents are the same at every code. NMOS switches driven by sign and its inverse route the summed units to ip and in. They sit near 0.25 V, where a gate at vdd gives them about 0.9 V of drive. The fold inverts the quad current, so same goes to ip while sign is low, which keeps the loop sign that the detector had before its outputs were folded.

The fold diodes (8u/1u, four fingers, m=4) and the units (8u/1u, four fingers) are 1 um long. Each fold node carries the gates of its diode and of eight units, and the node's capacitance against the 1/gm of a diode at 30 to 40 uA is the detector's output pole. At l=2u (16u/2u, about 380 um2 of gate on each fold node) that pole lay near 48 MHz and was the largest single lag in the loop. At l=1u the gate area is a quarter, the width over length is the same, and the diode still keeps the units in step with the same ratio, so the code scaling does not change. A unit of 8 um2 matches to about 2.8% (1.4% at 32 um2), which by estimate moves a step by about 6 ps (one sigma) and leaves it far from the specification's 80 ps. Mismatch was not simulated. Length 0.5 um was faster still, but its units would match to about 5.6%.

The detector path was measured again with development run (a) (see Loop parameters) on each size at tt. The table gives the period mean of the pump current as a fraction of its final change after a 40 ps phase step. The fitted pole includes the period mean in the fit, and every fit also needs about 1.7 to 2 ns of delay.

| Fold and units | 2.5 ns | 3.75 ns | 5 ns | 6.25 ns | 10 ns | 15 ns | Change over the step (uA/ps) | Fitted pole | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| 16u/2u (before) | -1% | 17% | 40% | 58% | 86% | 97% | 0.0684 | 48 MHz | 135 |
| 8u/1u | 18% | 59% | 85% | 95% | 100% | 100% | 0.0730 | about 200 MHz | 118 |
| 4u/0.5u (not used) | 32% | 81% | 96% | 99% | 101% | 100% | 0.0700 | not resolved | 95 |

The detector_op bench (below) gives the headroom of the new sizes. The unit margin is 0.119 V at ss_cold, 0.069 V at ss_hot and 0.075 V at ff_cold run at 110 C (against 0.120, 0.071 and 0.080 V at l=2u), and the fold cascode margin 0.174, 0.147 and 0.225 V. The fold now follows the 2 ns states of that bench, so detector_fold_low_ua reads close to the settled fold current with the quad side fully on (13.7 uA at tt, 9.6 uA at ss_cold) where the slower node had read 23.7 and 17.9 uA. The fold never empties.

The outputs are currents sunk from the pump inputs. With f units on each side, a detector adds f/4 times its quad current difference to the pump, and the eight units of a sector give the pump twice the fold difference, which the pump passes to the filter as the differential detector current at a gain of one.

| Port | Direction | Description |
|---|---|---|
| refp, refn | in | clk_receiver outputs |
| vcop, vcon | in | ring phase j and j + 4 |
| w0 to w7 | in | CMOS thermometer, one line for one weighted unit on each side |
| sign | in | CMOS, high swaps ip and in |
| ibias | in | 100 uA at tt sourced into the pin |
| ip, in | out | currents sunk from the pump inputs, which sit near 0.25 V |
| vdd, vss | supply | |

### pll_chargepump

The detectors' weighted units sink into ip and in, which are the sources of two NMOS cascodes (128u/2u) whose drains are vcp and vcn. The cascodes hold ip and in near 0.3 V and pass the sum of the unit currents to the outputs. A PMOS source on each output (64u/0.5u), set by the common-mode feedback, returns the mean, so the differential current into the loop filter equals the differential detector current.

No cascode sits between the PMOS sources and the outputs. At 1.14 V and 110 C the model's VDSAT stays above about 0.13 V, and four stacked devices (detector unit, NMOS cascode, PMOS cascode and PMOS source) cannot each keep 0.1 V over VDSAT while the outputs move 0.1 V either side of the common mode. With one device above the outputs there is more room there than the source needs, so the common-mode reference is set to 0.56 vdd (rppd divider of 33.5 um over 42.5 um) and the NMOS cascode gate is raised to match. The cascode gate is a diode at the density of the cascodes plus a drop of 0.31 to 0.35 V across rppd, carried by a 25 uA copy of ibias. Because ibias scales as 1/R of the kit rppd, the drop moves little with the resistor corner. The drop sets ip so that the units and the cascodes have about equal margins at 1.14 V and 110 C, where the room is least.

Without a cascode and without the cancellation below, the pump's differential error current would be 1.0 to 1.6 uA over the tuning range (DC sweep at tt, ff_cold and X5). Each output therefore gets back a copy of its own common-mode sense current through a small PMOS (2.16u/0.5u, 0.144 of the side's 3u/0.5u, m=5 sense diode). The sense current rises with its output at about 1/(7.9 kohm + 1/gm), so the copy is a negative conductance that cancels most of the output conductance of both sides. The sense gain and the pump current both scale with 1/R of the rppd, so the cancellation follows the resistor corner. It follows temperature less well, and the residual error is largest at ff_cold, where the output stays under-cancelled, and at ss with bcs resistors and 110 C (X5), where it is over-cancelled. The width was set so that these two errors are about equal and opposite. Where the output is over-cancelled, the pump's net differential output conductance is slightly negative (about -0.69 uS at X5, 0.138 uA at 0.2 V). With the 23.8 pF of the filter used in these runs this is a right-half-plane pole near 4.6 kHz, far below the loop crossover near 10 MHz. It does not move the lock point, but with the loop open (no reference, hold low) the outputs drift apart with a time constant of about 34 us (longer with a larger filter capacitor) instead of settling.

The common-mode feedback has no DC path between vcp and vcn. Each output drives its own NMOS degenerated by 7.9 kohm of rppd into its own PMOS diode, and four fifths of each diode current is copied into the cmfb node. Two matched devices at vref draw the reference current from cmfb, so the cmfb diode carries the reference current less four fifths of the sensed sum. A rising common mode therefore lifts cmfb and cuts the sources. The sense diodes are at l=0.5u, and wide enough that the cancellation devices keep 0.1 V over VDSAT at X2. The sources keep the gate area of the earlier 128u/0.25u sources, because the gate capacitance on cmfb sets the second pole of the common-mode loop. Long sources (512u/4u) without the cancellation were tried first and made the loop ring (see the failure note on long uncascoded pump sources).

| Port | Direction | Description |
|---|---|---|
| ip, in | in | low-impedance current inputs near 0.3 V, sunk by the detectors |
| ibias | in | 100 uA at tt sourced into the pin |
| vcp, vcn | out | differential control of the ring, common mode near 0.55 vdd |
| vdd, vss | supply | |

### pll_loopfilter

The filter is a series rppd resistor and cap_cmim capacitor between vcp and vcn, split as 1.0 kohm on each side (w=2u, l=7.45u) of a 272 pF capacitor (36 plates of 70 um by 72 um, 181,000 um2). A 2.2 pF capacitor from each side to vss suppresses the detector ripple at 800 MHz and sets the common-mode pole, and the pump's common-mode loop needs that value. The zero lies at 0.29 MHz, far below the crossover of 7 to 11 MHz. The resistor lies between the largest value at which a one-code step at ss_hot overshoots by less than 2 ps and the least value at which the zero's tail at ff_cold settles within 50 ns (see Filter sizing).

A transmission gate of kit devices shorts vcp to vcn while hold is high, which sets the ring to its band centre for the frequency count. A second gate across the integrating capacitor empties it in a time constant near 22 ns at tt. Through the zero resistors alone it would take some 500 ns.

| Port | Direction | Description |
|---|---|---|
| vcp, vcn | in/out | control voltage |
| hold | in | CMOS, high shorts vcp to vcn and empties the integrating capacitor |
| vdd, vss | supply | |

### pll

The parent contains only instances: clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter and pll_ring. Detector j compares the reference with ring phase j (vcop = phj, vcon = ph(j+4)). The clock pads (term50 and pad_esd on each line) are placed outside the parent, in the lane or in the bench, and inp and inn are the pad nodes.

| Port | Description |
|---|---|
| inp, inn | clock pad nodes |
| pd0_w0 to pd3_w7 | thermometer lines of the four detectors, pd0 first |
| pd0_sign to pd3_sign | sign of each detector |
| b0 to b3 | ring band |
| hold | loop filter hold |
| clock_receiver, xorpd0 to xorpd3, charge_pump, ring | bias inputs, 100 uA at tt each |
| ph0 to ph7 | ring phases, ph(k) lags ph(k-1) by 45 degrees |
| vcp, vcn | control voltage, brought out for the start condition and for probing |
| vdd, vss | supply |

## Steer code

Bits 5 to 3 of the steer code s pick the sector q and bits 2 to 0 the weight f. Virtual detector v (0 to 7) is detector v mod 4 with its sign high when v is 4 or more, so it compares the reference with ring phase v. Sector q uses virtual detectors q and q + 1 (mod 8) with 8 - f and f units on each side. A detector without units has its sign low. Every code turns on eight units, and each step moves one unit to the next virtual detector, including the step from 63 to 0. The decoder is hawserclock.codes (steer_lines, deemph_lines), and benches/pll_steer.spice makes the same 36 lines from a steer parameter in ngspice. A test checks the two against each other for all 64 codes.

A state with no unit on anywhere never comes from the decoder, and it must not be applied. With every unit off the pump has no sink and its outputs float towards vdd, and a code applied afterwards pulls the common mode far below its range before the common-mode loop recovers. The logic must therefore hold a valid code (code 0 after reset) whenever the pump is biased.

## Loop parameters

The loop gain is the product of the detector gain Kpd, the filter impedance and the ring gain 2 pi Kvco / s, with the lags of the detector output and of the ring's tuning mirror. The charge pump passes the differential detector current to the filter at a gain of one. The loop gain bench measures each part on its own with short runs at the operating point of lock and builds the small-signal loop from them. It does not close the loop on transistors, so its step and jitter figures are those of the linear model.

### Loop gain bench

The bench (`make loop-gain`, `signoff sim signoff/hawserclock.toml loop_gain --corner C`) is a command bench of the models configuration. It holds the bias block, the clock pads and receiver, the four detectors, the pump, the filter and the extracted ring with the lane's converter load, and it runs two ngspice runs at a time.

| Part | Run | Reading |
|---|---|---|
| Kpd | the detector curve deck at code 0 over a period, then at one code in the middle of every sector (4, 12 and so on to 60, the last four with the detector signs high), 20 ps either side of each code's zero, four periods to settle and two averaged | slope of the differential pump current, per radian of the 2.5 ns period |
| detector output pole | AC run of the same deck at its operating point, with the reference balanced and current injected into the quad outputs of pd0 | -3 dB frequency of the pump current |
| detector lag | charge that the pump delivers in the five periods after each 40 ps phase step, against that of an ideal step | largest of the eight codes |
| pump common mode | mean of vcp in the last segment of the code 0 scan | |
| Kvco | the ring alone with the lane's load at the band nearest 400 MHz, vcp and vcn about the pump's common mode, vcp - vcn at -100, 0 and +100 mV for 20, 20 and 24 ns | slope of the frequency over each half of the sweep |
| ring lag | cycles gained after the step from 0 to +100 mV, against an ideal frequency step | |
| mirror pole | the ring tuning mirror deck as it stands | least of its six poles |
| filter | AC run of pll_loopfilter with hold low | series R and C across the ripple capacitance, fitted |

The model has the detector pole, the filter and the mirror pole in line, and a delay equal to the two measured lags less the time constants of the two poles. It is run with the least and the largest Kpd against the Kvco of each half of the sweep, and the bench prints the worst of the four loops. A one-code step is a reference step of 39.06 ps. The overshoot is the largest excursion past the final phase, and the settle time is the last time the phase lies more than 2 ps from it, both from the sampled step response.

| Figure | Meaning |
|---|---|
| kpd_ua_per_rad_cNN, kpd_least_ua_per_rad, kpd_largest_ua_per_rad | Kpd at code NN, least and largest |
| detector_pole_mhz, detector_lag_ns | detector output pole and largest lag |
| kvco_low_mhz_per_v, kvco_high_mhz_per_v | Kvco below and above vcp = vcn |
| ring_lag_ns, mirror_pole_mhz, delay_ns | ring lag, mirror pole and the delay of the model |
| filter_r_ohm, filter_c_pf, filter_ripple_pf | fitted filter |
| crossover_least_mhz, crossover_largest_mhz, bandwidth_least_mhz, bandwidth_largest_mhz | crossover of the open loop and -3 dB bandwidth of the jitter transfer, least and largest of the four loops |
| phase_margin_deg | least phase margin |
| peaking_db | largest peak of the jitter transfer, the row peaking_db (at most 1 dB) |
| overshoot_pct, settle_ns | largest overshoot and latest settle time of a one-code step |
| runs, simulated_ns, cpu_s, cpu_s_per_ns, load_start, load_end | cost and the one-minute load average |

The script fails on a missing or garbled printed value, a detector curve without exactly one rising zero or falling at a code, a tuning sweep whose frequency does not rise, an impedance that does not fit the filter, a lag shorter than its poles, and a step that has not settled within 2 us.

### Results

Runs of `signoff sim signoff/hawserclock.toml loop_gain --corner C` on 2026-12-22, one corner at a time, with the extracted ring of the 2:1 tuning mirrors and the filter of 1.94 kohm and 272 pF. They were made in a copy of the project equal to commit f01d743 with the ring schematic and layout script of commit aa6d33a, so that the ring is the drawn and extracted ring of the 2:1 mirrors. Commit 9a010b0 holds exactly these files. Each corner ran 9 decks and 618 simulated ns (the detector decks 420 ns, the ring decks 198 ns, and two AC runs).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Kpd, code 4 (uA/rad) | 29.23 | 25.62 | 24.67 | 33.20 |
| Kpd, code 12 (uA/rad) | 29.26 | 25.62 | 24.66 | 33.24 |
| Kpd, code 20 (uA/rad) | 30.58 | 26.41 | 25.41 | 35.18 |
| Kpd, code 28 (uA/rad) | 30.14 | 26.18 | 25.16 | 34.48 |
| Kpd, code 36 (uA/rad) | 30.53 | 26.40 | 25.42 | 35.13 |
| Kpd, code 44 (uA/rad) | 30.57 | 26.40 | 25.41 | 35.17 |
| Kpd, code 52 (uA/rad) | 29.22 | 25.58 | 24.63 | 33.18 |
| Kpd, code 60 (uA/rad) | 30.14 | 26.18 | 25.16 | 34.48 |
| detector output pole (MHz) | 135.0 | 100.2 | 132.1 | 164.0 |
| detector lag, largest of the eight codes (ns) | 2.90 | 3.62 | 2.90 | 2.53 |
| pump common mode (mV) | 716 | 676 | 667 | 759 |
| band nearest 400 MHz | 9 | 5 | 6 | 15 |
| Kvco, -100 to 0 mV (MHz/V) | 142.4 | 134.5 | 188.1 | 115.9 |
| Kvco, 0 to +100 mV (MHz/V) | 165.5 | 153.0 | 200.7 | 134.7 |
| ring lag (ns) | 1.76 | 2.10 | 1.76 | 1.69 |
| mirror pole (MHz) | 190.8 | 144.9 | 166.1 | 237.4 |
| delay beyond the two poles (ns) | 2.65 | 3.03 | 2.50 | 2.58 |
| filter resistance (ohm) | 1944 | 2160 | 2122 | 1749 |
| filter capacitance (pF) | 272.6 | 299.9 | 299.8 | 245.3 |
| differential ripple capacitance (pF) | 1.09 | 1.20 | 1.20 | 0.99 |

Kpd lies within 3% of its mean in every sector at every corner. Codes 4, 12 and 52 read about 4% lower than codes 20, 36 and 44, and codes 28 and 60 lie between them at every corner. The cause of this pattern was not isolated. Kpd follows the detector tail, which scales as 1/R of rppd, and is least at ss_cold (24.6 uA/rad) and largest at ff_cold (35.2 uA/rad). Kvco is largest at ss_cold, 1.21 to 1.32 times tt, and least at ff_cold. The detector lag depends on where in the period the phase step falls, and the bench takes the largest of the eight. The ring at vcp - vcn of -100 and +100 mV runs at 386.5 and 417.3 MHz at tt, 383.9 and 412.7 MHz at ss_hot, 373.8 and 412.7 MHz at ss_cold, and 382.4 and 407.5 MHz at ff_cold.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Kpd Kvco, least (uA MHz/(rad V)) | 4162 | 3441 | 4635 | 3845 |
| Kpd Kvco, largest | 5062 | 4041 | 5102 | 4740 |
| crossover_least_mhz | 8.0 | 7.3 | 9.6 | 6.7 |
| phase_margin_deg | 64.6 | 62.8 | 61.3 | 69.9 |
| bandwidth_least_mhz | 13.4 | 13.1 | 18.4 | 9.7 |
| peaking_db | 0.29 | 0.26 | 0.21 | 0.40 |
| overshoot_pct | 3.7 | 4.9 | 6.1 | 4.7 |
| settle_ns | 37.2 | 38.9 | 44.9 | 47.6 |
| runs | 9 | 9 | 9 | 9 |
| simulated_ns | 618 | 618 | 618 | 618 |
| cpu_s | 463 | 467 | 478 | 429 |
| cpu_s_per_ns | 0.75 | 0.76 | 0.77 | 0.69 |
| load average at start | 5.0 | 5.9 | 5.2 | 5.8 |
| load average at end | 5.9 | 5.8 | 5.0 | 5.3 |

The crossover spans 6.7 to 10.6 MHz and the -3 dB bandwidth 9.7 to 21.1 MHz over the four loops of the four corners (the table gives the least). The row peaking_db is met at every corner, with 0.40 dB at ff_cold the largest. The jitter transfer at each corner, for the loop that peaks most, is drawn below. The plot is generated by `python3 scripts/plot_jitter_transfer.py tt=LOG ss_hot=LOG ss_cold=LOG ff_cold=LOG doc/plots/jitter_transfer.png` from the command.log of each run.

![jitter transfer](plots/jitter_transfer.png)

### Filter sizing

The pump gain, Kpd and Kvco are fixed, so the zero resistor sets the crossover and the margin, and the capacitor sets the zero and with it the slow tail of a step. A step settles within 2 ps only if its overshoot stays under 2 ps (5.1% of a code), or else when the overshoot has decayed through the tail, which at ss_hot takes more than 50 ns. The resistor is therefore bounded on both sides. The upper bound is set at ss_hot, where the delay is longest, and not at ss_cold, where the gain is highest, because at ss_cold the higher crossover lets even a 6% overshoot decay within 45 ns. The lower bound is set at ff_cold, where the bcs resistor gives the least proportional gain and the tail of the zero decides. The table gives the model on the gains measured above for the nominal values tried, each corner with its own resistor and capacitor spread as fitted. These rows are computed and not separate simulations, except the chosen one, which is the bench's own result. The bench ran 2.0 kohm at ss_hot on the earlier ring, whose Kvco was 1.6% lower, and read 5.2% and 49.5 ns, and 2.1 kohm with 242 pF at four corners (attempt 4 of pll_loop_damping).

| Filter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1.8 kohm, 272 pF (before) | 3.9%, 41.2 ns | 3.8%, 43.3 ns | 4.2%, 31.6 ns | 5.3%, 156.0 ns |
| 1.9 kohm, 272 pF | 3.6%, 38.4 ns | 4.4%, 40.2 ns | 5.4%, 43.5 ns | 4.9%, 48.8 ns |
| 1.94 kohm, 272 pF (chosen) | 3.7%, 37.2 ns | 4.9%, 38.9 ns | 6.1%, 44.9 ns | 4.7%, 47.6 ns |
| 2.0 kohm, 272 pF | 4.1%, 35.8 ns | 5.5%, 51.9 ns | 7.0%, 45.7 ns | 4.5%, 46.1 ns |
| 1.94 kohm, 300 pF | 3.5%, 37.4 ns | 4.6%, 39.1 ns | 5.9%, 44.0 ns | 4.3%, 48.1 ns |

The window for the resistor is about 1.9 to 1.97 kohm. At 1.94 kohm the overshoot at ss_hot is 1.9 ps, 0.1 ps inside the band, and ff_cold settles 2.4 ns inside the aim, so neither edge has much room. A larger capacitor does not widen the window (300 pF moves the settle times by under 1 ns), so the 272 pF of the earlier filter is kept. The least loop gain, Kpd Kvco R at ss_hot against tt, is 0.83 times tt at equal sectors and slopes (0.92 with its own resistor), above the 0.7 under which the zero would have to move lower.

With the 1:8 tuning mirrors (pole 39.7 to 61.2 MHz) and the 1.8 kohm, 272 pF filter, the same bench gave the figures below (runs of 2026-12-22 on commit 5778f28, the same counts, 426 to 464 CPU s a corner, load average 6.4 to 8.2).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| mirror_pole_mhz | 51.6 | 39.7 | 46.9 | 61.2 |
| phase_margin_deg | 61.0 | 59.5 | 57.7 | 66.6 |
| overshoot_pct | 7.1 | 8.7 | 10.4 | 5.5 |
| settle_ns | 61.8 | 74.4 | 60.9 | 150.2 |
| peaking_db | 0.35 | 0.32 | 0.38 | 0.46 |

Development run (a) is the deck of benches/pll_detector.spice with code 0 and the ring phase stepped from 625 ps to 665 ps at 20 ns, with the pump current read through the 0 V source across the filter and averaged over the period that ends at each time. It was run on 2026-12-21 at tt on the schematics. Its fit of a 200 MHz pole and 1.7 ns (2.5 ns of lag in all) agrees with the 135 MHz pole and 2.5 to 2.9 ns of lag that the bench measures at tt.

The closed loop on transistors is the steering bench. It was run once at ss_hot with this filter and ring (`signoff sim signoff/hawserclock.toml steering --corner ss_hot`, 2026-12-22, in the same copy, extracted ring). Its first pair stepped from code 0 to code 1 by 40.1 ps with 0.2% overshoot, and the lock phase last lay more than 2 ps from its final value 37.7 ns after the step (40.2 ns by the bench's rule of 2 ps over 20 ns), against 4.9% and 38.9 ns in the model. The run then stopped in pair 6-7 on a time step too small at its stop time of 200 ns, so it printed no overshoot, step or span figures. It cost 257 CPU s for 714 simulated ns (0.36 CPU s a simulated ns, load average not recorded by that bench), and the other corners and pairs were not run. The model takes the largest detector lag and the worst pairing of Kpd and Kvco, which accounts for part of its larger overshoot. The rest of the difference was not isolated.

## Starting the loop near lock

A transistor run that must start near lock sets these nodes with .ic (the instance name of the pll is xpll here):

| Node | Value |
|---|---|
| xpll.vcp, xpll.vcn | vdd/2 plus and minus half of the lock value of vcp minus vcn |
| xpll.xfilter.zerop, xpll.xfilter.zeron | the same as vcp and vcn, because no current flows in the zero resistor at lock |
| ph0 to ph7 | CML levels of the ring at the lock phase, high level vdd and low level vdd minus 0.55 V |

The coupling networks of the clock receiver and the detectors settle on their own with time constants of 7 ns and 17 ns. A ring without an initial condition on its phases sits at its balanced operating point and may not start.

## Lock bench

benches/pll_lock.spice drives the clock pads (term50 and pad_esd on each line) from two pulse sources with 40 ps edges through 50 ohm, set for 220 mVppd at the pins and 100 mV common mode. The bias block supplies every bias input from the bench reference. Each ring phase carries 16 cml2cmos inputs and 100 fF of estimated wire. benches/pll_steer.spice decodes the steer parameter into the 36 detector lines. The post script benches/pll_lock.py measures the phase from the zero crossings of the differential waveforms with hawserclock.phase.

| Parameter | Default | Meaning |
|---|---|---|
| steer | 0 | steer code |
| band | 10 | ring band, which must be the band whose centre is nearest 400 MHz at the corner |
| vstart | 0 | vcp minus vcn at the start (V) |
| phase0 | 0 | ring phase at the start (ps) |
| release | 0 | hold is high until this time (ns), never when 0 |
| stop | 400 | simulated time (ns) |

| Figure | Meaning |
|---|---|
| lock_phase_ps | delay of the rising zero crossing of ph0 minus ph4 after that of inp minus inn, mean of the last 20 periods, modulo 2500 ps |
| settle_ns | first time after which that phase stays within 5 ps of its final value |
| drift_ps_per_us | slope of the phase over the last 100 ns |
| static_error_ps | weighted phase of the two selected ring phases against the received clock at the detector inputs, minus the nearer quadrature point |
| lock_vdiff_mv | vcp minus vcn, mean over the last 50 ns |
| hold_frequency_mhz, hold_vdiff_mv | ring frequency and vcp minus vcn while hold is high, after the first 10 ns |

The post script fails when the phase still moves by more than 5 ps in the last 20 periods, when hold never releases, and when the data file is missing or garbled.

## Detector curve bench

The command bench pll_detector (benches/pll_detector.py with the circuit in benches/pll_detector.spice) measures the lock phase of each code with the loop open. The clock pads are driven through 50 ohm from a 220 mVppd source with about 45 ps edges, and the clock receiver feeds the four detectors. The ring phases come from eight sources of the ring's CML levels (high vdd - 0.2 V, 0.45 V swing, edges of about 300 ps), each through 0.95 kohm of rppd onto the estimated clock wire (100 fF a phase), with ph(k) a k/8 period behind ph0. The detectors sink into the pump, whose outputs are tied together through a 0 V source across the loop filter, so the current in that source is the differential pump current. The code lines and the ring phase offset step together through a sequence of segments, each four periods to settle and two periods averaged.

A first run scans code 0 at four phases a quarter period apart and takes the crossing where the current rises through zero as the phase rises, which is the stable lock point. A second run places two points 20 ps either side of each code's expected zero, and a straight line through them gives the zero. The detector curve is straight for several hundred ps about each zero (see the code 0 curve below). The codes run is 63, 0 to 9 and 14 to 16. A code that does not follow its neighbour (63 at the start, and 14) gets one more segment at its own setting first, whose mean is not used. Without it, the first segment after the jump from 9 to 14 read 1.5 uA high at ss_hot after four periods, which put code 14 143 ps late, while a one-unit step settles within the four periods. The lock phase is printed as the delay of the reference after ph0 at the sources, so a code step forward is a positive step.

| Figure | Meaning |
|---|---|
| lock_ps_cNN | lock phase of code NN (ps), unwrapped along the codes run |
| step_ps_cNN | lock phase of code NN minus that of the code before it (ps) |
| least_step_ps, largest_step_ps | least and largest one-code step of the codes run (63 to 0, 0 to 9, 14 to 16) |
| cpu_s | CPU time of ngspice over both runs |

The script fails on a missing or garbled mean, a scan without exactly one rising zero, a falling curve at a code, or a zero far outside its two points.

### Results

Baseline: the first detector, which weighted its tail, with the first version of the present pump, which still had an input fold, tt, schematic, run on 2026-12-21 with three periods to settle, four averaged and points 40 ps and then 6 ps either side of each zero. Constant-tail detectors: tt, schematic, run on 2026-12-21 with the bench as described above. Steps are in ps.

| Run | 0 (from 63) | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 15 (from 14) | 16 | least | largest | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| first detector, tt | 82.1 | -24.8 | 37.5 | 37.5 | 36.1 | 36.0 | 38.7 | 70.0 | 83.6 | -26.5 | 70.0 | 83.6 | -26.5 | 83.6 | |
| constant tail, tt | 42.3 | 40.1 | 39.6 | 38.9 | 38.5 | 38.4 | 38.6 | 39.1 | 39.4 | 39.9 | 42.2 | 39.6 | 38.4 | 42.3 | 807 |
| constant tail, ss_hot (a) | 43.8 | 39.3 | 40.3 | 40.1 | 39.4 | 38.8 | 38.4 | 38.2 | 38.0 | 39.1 | -104.4 | 38.1 | | | 695 |
| constant tail, ff_cold (a) | 41.9 | 39.3 | 38.6 | 38.3 | 38.3 | 38.6 | 39.1 | 39.8 | 40.6 | 39.1 | 35.8 | 40.7 | | | 724 |
| constant tail, ss_cold | 39.0 | 39.5 | 40.8 | 40.6 | 39.7 | 38.8 | 38.1 | 37.6 | 37.3 | 39.2 | 39.7 | 37.4 | 37.3 | 40.8 | 683 |
(a) Run before the unmeasured segment was added. The first segment of code 14, which followed code 9, had not settled, so code 14 reads late and the step from 14 to 15 is not valid (at ss_hot code 14 read 143 ps late). The least and largest steps printed by these runs include that step and are left out here. In these runs code 63 also had no unmeasured segment before it, which at tt moved the step from 63 to 0 by 0.5 ps.

With the first detector the lock phase steps backwards at the start of every sector (0 to 1 and 8 to 9) and jumps forward at its end, because the zero crossing of each detector moves with its own tail current. With constant tails every valid step over sector 0, across its two boundaries and from 14 to 16 lies between 37.3 and 43.8 ps at every corner (37.3 to 42.3 ps in the tt and ss_cold runs with the bench as described), against 39.06 ps ideal and the specification's 80 ps. Codes 10 to 13 were not run, and mismatch was not simulated. One run costs 11 to 14 CPU minutes, more than the few minutes aimed at, because each of its 34 segments needs six periods of the whole clock path.

A development run of the same deck with code 0 held and the phase stepped in nine points 78 ps apart (tt, 2026-12-21, four periods to settle and two averaged at each point) gave a curve that is straight from about 290 ps before to 330 ps after its zero, with a slope of 0.0725 uA/ps (28.8 uA/rad) and the eight intervals within 5% of each other. In the baseline run the 6 ps points moved the zeros by 0 to 5.5 ps from the 40 ps points, because three periods did not settle the first pump's fold after each step. The baseline table gives the 6 ps figures.

## Charge pump and detector DC benches

The deck pump_dc (benches/pump_dc.spice) holds the four detectors at their lock state for code 4 (reference balanced, ring inputs static at the CML levels), feeds every bias input from the bias block, and loads the pump with the loop filter. A 0 V source across the filter is swept from vcp - vcn = -0.2 V to +0.2 V in nine steps, which covers about plus and minus 8% of the ring frequency at tt (161 MHz/V), the tuning within a band plus drift. The common mode is left to the pump. The current in that source is the differential error that the detectors must cancel at lock. After the sweep a 5 uA step is applied into both outputs, and the largest ratio of a common-mode peak to the previous peak of its sign is printed as the decay per cycle (0 when no overshoot recurs).

| Figure | Meaning |
|---|---|
| pump_error_ua | largest magnitude of the differential error current over the sweep |
| pump_common_low_v, pump_common_high_v | range of the output common mode over the sweep |
| pump_output_low_v, pump_output_high_v | lowest and highest of vcp and vcn over the sweep |
| pump_unit_margin_v | least VDS - VDSAT of the weighted units that are on (pd0 and pd1) |
| pump_ncascode_margin_v, pump_source_margin_v, pump_cancel_margin_v | least VDS - VDSAT of the NMOS cascodes, the PMOS sources and the cancellation devices |
| pump_source_ua | current of one PMOS source at vcp = vcn |
| pump_cm_step_mv, pump_cm_decay | common-mode shift after the 5 uA step, and the decay per cycle |

VDSAT is the vdss of the PSP model. Results (schematic, `signoff sim signoff/hawserclock.toml pump_dc --corner C`, with `--at` for X1 to X3 as the page on crossed corners gives, run on 2026-12-21 with the pump of one device less above the outputs). X5 comes from a copy of the ss_hot deck with bcs resistors, capacitors and HBTs, run with `ngspice -b`.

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

Every output device keeps at least 0.104 V over VDSAT across the sweep at every corner and crossing run, the least being the detector units at X5 and the NMOS cascodes at X2 (0.106 V). The differential error is at most 0.139 uA (ff_cold, under-cancelled) and 0.138 uA (X5, over-cancelled), which the detectors cancel with about 2 ps of static phase at 0.0725 uA/ps. The decay per cycle is at most 0.129. The output common mode is 0.66 to 0.76 V, about 0.09 V above vdd/2. Without the cancellation devices the error would be 1.0 to 1.6 uA. The ring's control inputs are not in this bench, and their gate load (about 10 fF a side) is small against the 2.2 pF ripple capacitors.

The deck detector_op (benches/pll_detector_op.spice) has the same detectors, pump and filter with vcp = vcn. Its reference comes through the clock receiver's load resistance and is balanced until 2 ns, switched by 0.55 V one way at 2 ns and the other way at 4 ns, and the margins of detector pd0 are read at 1.9, 3.9 and 4.9 ns. Each printed margin is the least of those states.

| Figure (V unless stated) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| detector_tail_margin_v (least of the three states, always the balanced one) | 0.111 | 0.053 | 0.106 | 0.146 |
| reference pair, balanced | 0.173 | 0.138 | 0.103 | 0.230 |
| reference pair on device, fully switched | -0.055 | -0.084 | -0.113 | -0.002 |
| detector_quad_margin_v (on device, switched) | 0.044 | 0.039 | 0.184 | 0.010 |
| detector_fold_cascode_margin_v | 0.217 | 0.162 | 0.190 | 0.271 |
| detector_fold_source_margin_v | 0.136 | 0.087 | 0.121 | 0.172 |
| detector_unit_margin_v | 0.115 | 0.071 | 0.120 | 0.138 |
| detector_tail_ua | 38.9 | 34.1 | 31.6 | 45.6 |
| detector_fold_ua (balanced) | 34.7 | 29.4 | 27.3 | 42.5 |
| detector_fold_low_ua (quad side fully on) | 23.7 | 21.4 | 17.9 | 28.2 |

Schematic, `signoff sim signoff/hawserclock.toml detector_op --corner C`, run on 2026-12-21 with xrshift at l=18.5u and the pump resized for 110 C. The printed detector_pair_margin_v is the least of the three states, which is the switched row. xrshift was lengthened from 18u to 18.5u, which lifts the reference pair gates by about 12 mV and moves about 10 mV of margin from the reference pair to the tail. The tail now keeps 0.106 V at ss_cold, and the balanced reference pair 0.103 V. The switched pair margin falls by 8 to 11 mV, the quad margin by at most 1.6 mV and the fold cascode margin at ff_cold by under 1 mV. The tail current rises by about 1% with its higher VDS. When the reference is fully switched the on device of the reference pair is in triode, while the tail rises to 0.22 V or more and stays in saturation, so the tail current is unchanged. The quad devices are switches in the same way. The fold cascodes, fold sources and units keep 0.1 V at ss_cold in every state, and the weighted unit margin at vcp - vcn = 0.2 V is in the pump_dc table. At ss_hot the tail keeps 0.053 V, the units 0.071 V and the fold sources 0.087 V.

## Lock bench results

The runs below were made with the first detector and pump, which weighted the detector tails, before the change to constant-tail detectors. They are development runs at tt of the lock bench deck with the parameters shown, each 160 ns long and started with vcp = vcn and the ring at phase0 = 0, which put ph0 about 750 ps after the reference and far from lock. Neither run settled to 5 ps within 160 ns, so the post script failed on both, and the figures were read from the same data with the same functions.

| Run | steer | band | ph0 lock phase at 160 ns | still moving | static_error_ps | lock_vdiff_mv |
|---|---|---|---|---|---|---|
| lock_b10 | 0 | 10 | 2250.0 ps | -1.3 ps a period | 160 | 60.7 |
| lock_b10s32 | 32 | 10 | 989.0 ps | -0.5 ps a period | 122 | 56.3 |

The ring runs at 400.4 MHz at the end of lock_b10. Code 32 selects the same detector as code 0 with its sign high, and its lock phase lies 1261 ps from that of code 0, against 1250 ps expected. The lock phase of ph0 falls as the code rises, because virtual detector v compares the reference with ph(v), which lags ph0 by v times 312.5 ps. A steering measurement must therefore take the reference against ph0 to see forward steps.

Both runs show a static phase error of about 120 ps against exact quadrature at the detector inputs. It is common to every code and so moves all lock phases together, but its cause has not been isolated.

A hold check ran for 30 ns with hold high and then released (lock_s36, band 7, on an earlier revision of the ring schematic). Under hold, vcp minus vcn averaged 0.66 mV with at most 9.4 mV, and the ring ran at 571 MHz, its band centre in that revision. After release the ring stayed 170 MHz off 400 MHz, so the loop did not lock, as expected for a wrong band.

The lock bench has not been run with the constant-tail detectors. A lock run costs about 6.5 CPU seconds a simulated ns, mostly in the 64 cml2cmos loads.

## Supply sensitivity

The command bench pll_supply (benches/supply.py, measurement functions in hawserclock.supply) gives the figures of what a change of vdd_pll does to the ring and to the locked sampling clock. Its deck is that of the steering bench, with the clock path PLL, the bias block, the clock pads and the lane's ring load (sixteen cml2cmos inputs a phase on vdd_other and the estimated clock wire). As in the lane, vdd_pll feeds the PLL, the bias block and the clock pads. vdd_other, the steer code lines (code 0) and the band lines stay at the nominal supply. All converters of the ring load sit on vdd_other here, where the lane puts its three dummy groups on vdd_pll. The loop filter is the one of 1.94 kohm and 272 pF, and the ring has the 2:1 tuning mirrors. The bench first finds the band, the held pump's common mode and the vcp - vcn for 400 MHz exactly as the steering bench does.

The ring's supply gain Kvdd comes from two 40 ns runs of the ring and its load alone, with vcp and vcn held by sources at the tuned levels, one at the nominal supply and one with vdd_pll 10 mV higher. The frequency is counted from the rising zero crossings of ph0 - ph4 after 10 ns.

The lock phase is the delay of the rising zero crossing of ph0 - ph4 after that of the clock pads, so a positive change means a later clock. The slicer figures take the output of the ring load's converter on ph0 (load0) at vdd/2 instead, which is the clock that a slicer sees. Four closed-loop runs are made in this order:

| Run | Supply | Start | Length | Read |
|---|---|---|---|---|
| seat | nominal | tuned state of the steering bench | 100 ns | control voltages and phase over 70 to 100 ns |
| step | nominal, +10 mV in 100 ps at 120 ns | seat | 280 ns | kick, and the slope of the tail over 200 to 280 ns |
| nominal | nominal | step run over 60 to 120 ns | 140 ns | settled phase over 80 to 140 ns |
| raised | +10 mV | step run over 200 to 280 ns | 140 ns | settled phase over 80 to 140 ns |

A later run starts with the ring at the state its source run had, placed at the phase read there (the window mean, or for the raised run the fitted settled phase of the step run's late window), and with both sides of the integrating capacitor at the mean vcp and vcn of the window, so no current flows in the zero resistors at the start. The integrator tail has the filter's time constant R C, 528 ns for 1.94 kohm and 272 pF, and no run here waits for it. With the resistance and capacitance that the loop gain bench fits at each corner, R C is 530 ns at tt, 648 ns at ss_hot, 636 ns at ss_cold and 429 ns at ff_cold. Note that the tuned state of the steering bench misses the integrator voltage by up to a few tenths of a percent of the frequency (9.0 mV across the zero resistors in the seat run at ss_cold), and at 6 to 7 ps a millivolt that is a phase offset of tens of ps that still looks flat over a 20 ns window. The seat and step runs carry the integrator to the voltage that each supply needs, so the nominal and raised runs hold at most 0.30 mV across the zero resistors.

The settled phase is read where the integrator current would be zero. In the slow tail the phase stands off its settled value in proportion to the current that still charges the capacitor, and the voltage across the two zero resistors (mean over each reference period) stands for that current. One straight line of lock delay against that voltage is fitted over the late window of the step run and the windows of the nominal and raised runs, with a slope shared by all three and an offset of its own in each, and each offset is that window's settled phase. The slope (tail_ps_per_mv) should equal 1/(R Kpd), which is 6.7 to 7.0 ps/mV at tt for the fitted 1944 ohm and the detector gain of 29.2 to 30.6 uA/rad (0.073 to 0.077 uA/ps). The same reading gives 7.0 to 7.2 ps/mV at ss_hot, 7.4 to 7.6 ps/mV at ss_cold and 6.5 to 6.9 ps/mV at ff_cold, and the fitted slope lies at most 10% below it at every corner. Because the nominal and raised runs hold so little across the resistors, a slope error of 1 ps/mV would move the lock phase figure by at most 0.03 ps/mV. The offset of the step run's late window extrapolates over 3.4 to 5.5 mV and gives step_phase_ps_per_mv, a check that agrees with the main figure within 0.08 ps/mV. An earlier version of the bench read the nominal phase in the step run before the step, where at ss_cold the start had not settled, and in its development run (commit 0b64095, 2026-12-22) it gave +0.08 ps/mV against -0.56 ps/mV from the check.

The kick is the largest excursion of the lock delay, within 80 ns after the step, from its mean over the 10 ns before it.

| Figure | Meaning |
|---|---|
| kvdd_pct_per_v | change of the free ring frequency a volt of vdd_pll, in percent |
| lock_phase_ps_per_mv, slicer_lock_phase_ps_per_mv | settled lock phase of the raised run less that of the nominal run, a mV |
| step_phase_ps_per_mv | the same from the late window of the step run |
| kick_ps, slicer_kick_ps | largest excursion after the step, with its sign |
| late_offset_ps | mean phase over 200 to 280 ns of the step run less the nominal settled phase |
| lock_vdiff_nominal_mv, lock_vdiff_raised_mv | mean vcp - vcn in the step run's windows before and after the step |
| tail_ps_per_mv, fit_residual_ps | shared slope of the fit and its largest residual |
| nominal_resistor_mv, raised_resistor_mv | mean voltage across the zero resistors in the reading windows |
| runs, simulated_ns, time_points, cpu_s, cpu_s_per_ns, load_start, load_end | cost of the corner, with the one-minute load average at the start and the end |

The bench fails when a run ends early, a ring does not oscillate or does not run steady, a window holds fewer than eight clock edges, or the resistor voltage leaves the slope open.

### Results

Schematic blocks with the drawn ring extracted (capacitance only), `signoff sim signoff/hawserclock.toml pll_supply --corner C` (make pll-supply), run on 2026-12-22 on commit c352e7b, one corner at a time in the order of the table. The extracted ring was built by the layout target of the Makefile from the same commit. A corner simulates 888 to 920 ns in all, of which 660 ns are closed-loop. Supply steps are +10 mV, and the lock phase figures are a mV of vdd_pll. CPU is the sum over the corner's ngspice runs, and the load is the one-minute load average of the shared machine at the start and the end of the corner.

| Corner | Band | Kvdd (%/V) | Lock phase, ring (ps/mV) | Lock phase, slicer (ps/mV) | Kick, ring (ps) | Kick, slicer (ps) | Run | CPU (s) | Simulated (ns), time points | CPU a ns (s) | Load, start and end |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 9 | 15.8 | -0.037 | -0.323 | -30.2 | -32.9 | c352e7b, 2026-12-22 | 350 | 904, 90,770 | 0.39 | 2.4, 7.5 |
| ss_hot | 5 | 19.1 | -0.031 | -0.412 | -37.5 | -41.3 | c352e7b, 2026-12-22 | 350 | 904, 90,742 | 0.39 | 7.3, 7.8 |
| ss_cold | 6 | 16.7 | -0.022 | -0.532 | -26.5 | -31.6 | c352e7b, 2026-12-22 | 303 | 920, 92,410 | 0.33 | 6.7, 6.5 |
| ff_cold | 14 | 12.4 | -0.053 | -0.253 | -41.1 | -43.2 | c352e7b, 2026-12-22 | 361 | 888, 90,708 | 0.41 | 5.3, 6.4 |

The figures behind the reading, from the same runs:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| free ring, nominal and raised (MHz) | 408.98, 409.63 | 409.46, 410.24 | 407.73, 408.41 | 409.16, 409.67 |
| lock_vdiff_nominal_mv, lock_vdiff_raised_mv | 52.96, 48.17 | 81.78, 76.27 | 86.20, 82.58 | 10.67, 3.42 |
| step_phase_ps_per_mv (ring) | -0.039 | 0.045 | -0.006 | 0.007 |
| late_offset_ps (ring) | -25.8 | -32.8 | -24.6 | -33.8 |
| tail_ps_per_mv (ring) | 6.44 | 6.98 | 7.15 | 6.17 |
| fit_residual_ps (ring) | 0.10 | 0.09 | 0.10 | 0.13 |
| nominal_resistor_mv, raised_resistor_mv | -0.005, 0.128 | 0.006, 0.121 | 0.038, 0.084 | 0.009, 0.302 |
| seat_resistor_mv | 0.75 | 1.25 | 9.01 | -3.73 |

Kvdd is 12.4 to 19.1 %/V, so 10 mV of vdd_pll moves the free ring by 0.12% to 0.19% (0.5 to 0.8 MHz). The loop answers with 3.6 to 7.3 mV less vcp - vcn (lock_vdiff_nominal_mv less lock_vdiff_raised_mv). The settled lock phase of the ring hardly moves (-0.02 to -0.05 ps/mV), as expected of a type-II loop whose detectors compare the ring phases themselves. The slicer clock moves by -0.25 to -0.53 ps/mV, because the ring's CML levels follow vdd_pll while the converter stays on vdd_other, which moves its switching point on the ring waveform.

The kick is far larger than the settled change. The integrating capacitor cannot follow a step within the loop's bandwidth, so the proportional path alone retunes the ring, and the detectors must hold the change of vcp - vcn across the zero resistors. At the fitted 6.2 to 7.2 ps/mV that is 26 to 45 ps for a 10 mV step, within 3% of the kick at tt, ss_hot and ss_cold and 9% above it at ff_cold. The clock moves earlier for a rising supply. The offset then decays with the filter's R C as the integrating capacitor takes over the change of vcp - vcn, and it is still 25 to 34 ps 80 to 160 ns after the step (late_offset_ps). The ring's kick is 7% to 11% smaller than with the earlier filter of 1.8 kohm (runs of 2026-12-22 on commit a236e54, with the 8:1 tuning mirrors), where the larger resistor alone accounts for 7%. By this estimate, supply noise on vdd_pll between about 0.3 MHz and the loop bandwidth moves the sampling clock by 3.2 to 4.3 ps a mV (slicer kick over the step). Sinusoidal supply noise was not simulated, and no supply of the lane other than vdd_pll was stepped.
