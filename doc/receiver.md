# Receive data path

The receive data path of one bit takes the ground-referenced differential signal at the pads, amplifies it in rx_preamp, samples it with four rx_slicer instances on ring phases 0, 2, 4 and 6, and deinterleaves the data and edge samples into 4-bit words with two rx_demux24 instances at 200 MHz. The bias block supplies every analog block of the lane with a 100 uA reference current. All figures below are schematic figures from ngspice with the kit models, and none comes from an extracted layout.

## Blocks

### rx_preamp

The preamp is a PMOS differential pair with rppd loads to ground and an NMOS current sink at each output. The pads sit at about 100 mV common mode, which only a PMOS pair accepts. The pair bulk is tied to the tail node so that the pair keeps its drain-source headroom at ss_cold. The tail is a 4:1 PMOS copy of ibias (400 uA at tt), made through an NMOS diode and a PMOS diode inside the block.

The sinks set the output common mode. With loads alone the outputs would sit at half the tail current times the load at every corner, while the tail node, one source-gate voltage above the pins, falls by about 80 mV at ff and 110 C, which leaves the pair in triode there (see the failure note "rx_preamp input pair in triode at ff and 110 C"). A 50 uA copy of the bias feeds the source of a replica of one pair device, whose gate is held at the input common mode by two 10 kohm resistors from the pins, so the replica source follows the tail node. An rppd resistor from the replica source to ground takes part of the 50 uA, and the rest flows through the replica into an NMOS diode, which the sinks copy 4:1. When the pair threshold falls, the resistor current falls, the sinks take more of the pair current and the outputs move down with the tail node. Every current of the block scales as 1/R of the kit rppd, so the output common mode does not move with the resistor corner. It is 0.17 V at ff and 110 C and 0.23 V at ss_cold. The replica branch is a bias path without feedback, so it has no loop to stabilize.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | pad nodes, 100 mV common mode |
| ibias | in | 100 uA at tt sourced into the pin |
| outp, outn | out | 0.17 to 0.23 V common mode, to the four slicers |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| input pair (xm5, xm6) | 48 um / 0.13 um, ng=16 | gain near weak inversion |
| tail (xm4) | 32 um / 0.5 um | 400 uA with 0.16 V above VDSAT at ss_cold |
| loads (xr1, xr2) | rppd 2 um / 18.5 um, about 2.4 kohm | gain of at least 3.2 at ff and 110 C |
| sinks (xm7, xm8) | 64 um / 1 um, ng=16, 4:1 of xm11 | 0.11 V above VDSAT at ss_cold with 0.23 V across them |
| sink diode (xm11) | 16 um / 1 um, ng=4 | the same 4 um fingers as the sinks |
| replica source (xm9) | 4 um / 0.5 um | 50 uA at tt, an eighth of the tail |
| replica (xm10) | 6 um / 0.13 um, ng=2 | the pair device at the pair's length, bulk to its source |
| replica resistor (xr3) | rppd 1 um / 128 um | output common mode near a third of the replica source voltage |
| common-mode resistors (xr4, xr5) | rppd 1 um / 40 um, about 10 kohm each | replica gate at the input common mode |

The replica branch adds 50 uA at tt to the 400 uA of the tail and 100 uA of the mirror.

### rx_slicer

The slicer is a StrongARM latch with a PMOS input pair, because the preamp output common mode of 0.17 to 0.23 V leaves no room for NMOS inputs. The clk pin drives a local inverter. While clk is low the tail is off and the internal and output nodes are reset to ground, and the latch evaluates on the rising edge of clk. A NOR set-reset latch holds the decision while both StrongARM outputs are reset, so q and qb are full swing and stable for a whole 400 MHz period. q is high when inp is above inn.

The sizes are set by the offset at ff and 110 C. The kit's mismatch model gives every device a length error of 2 nm (one sigma) whatever its area, which is 1.5% at the minimum length. The first stage integrates on the drains of the input pair only until the cross-coupled PMOS devices turn on, so its gain is low and their mismatch reaches the inputs nearly undivided (see the failure note "rx_slicer offset at ff and 110 C"). The input pair is therefore 12 um / 0.17 um rather than minimum length, and the tail is 16 um wide, so the pair runs at a lower overdrive and gains more before the latch takes over. Both cost decision time, which is why the tail is not narrower.

| Device | Size | Reason |
|---|---|---|
| tail (xm3) | 16 um / 0.13 um | lower pair overdrive, 489 ps decision at ss_cold |
| input pair (xm4, xm5) | 12 um / 0.17 um, ng=6 | less relative length error, about 2 um2 of gate for the preamp load |
| cross-coupled PMOS (xm6, xm7) | 8 um / 0.13 um | regeneration speed, longer devices slow the decision |
| cross-coupled NMOS (xm8, xm9) | 4 um / 0.13 um | regeneration gm against the NOR latch load |

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | preamp outputs |
| clk | in | full-swing CMOS clock, decision on the rising edge |
| q, qb | out | full-swing decision, held until the next rising edge |
| vdd, vss | supply | |

### rx_demux24

The demux deinterleaves two slicer outputs into 4-bit words at 200 MHz. d0 carries the even bits and d1 the odd bits. A first rank captures d0 on both edges of sclk and d1 on the falling edge of sclk, and an output rank on the rising edge of clk loads q0 to q3 together, so each output holds one bit in line order (q0 earliest) for 5 ns. The output flop of q3 takes d1 directly, because d1 already holds the last bit of the word at that edge.

The seven flops are static master-slave flops of two transmission gates, two inverters and two clocked feedback paths (sixteen devices each). Four kit clock cells make the true and complement clocks of both ranks and are shared by all seven flops. The flops have no reset, because every flop is rewritten within one word.

| Port | Direction | Description |
|---|---|---|
| d0, d1 | in | even and odd slicer outputs |
| clk | in | rx200 clock (rclk), output rank on its rising edge |
| sclk | in | first-rank clock, both edges used |
| q0, q1, q2, q3 | out | four bits in line order, changing on the rising edge of clk |
| vdd, vss | supply | |

rclk comes from ring phase 1 through rx_div2, and both demuxes load their words on it. Their first ranks are clocked differently, so that every flop samples far from its slicer's output transition.

| Instance | d0, d1 | sclk |
|---|---|---|
| data demux | s0, s4 | rclk through a kit delay cell (sg13g2_dlygate4sd3_1, about 400 ps at tt) |
| edge demux | s2, s6 | eclk, rclk through a kit latch (sg13g2_dlhq_1) that is open while the phase 4 slicer clock is high |

The phase 1 edge falls only 312 ps after the phase 0 sampling edge, and the data slicer output s0 changes one decision time after phase 0, so the data first rank samples through the delay cell, near the middle of the s0 window. The edge slicers change one decision time after phases 2 and 6. The latch lets rclk through only while the phase 4 clock is high, when rclk is steady, so the edge first rank samples on the phase 4 edge, midway between the two edge phases and about 625 ps from every s2 and s6 transition, less the difference between the slicer and latch delays. Because eclk is rclk retimed rather than a second divider, the edge words keep the boundary of the data words whatever state rx_div2 starts in. Word q0 to q3 holds bits n to n + 3 and word e0 to e3 loaded at the same edge holds the edges that follow them, between bits n and n + 1 up to n + 3 and n + 4.

### bias

The bench reference current enters an NMOS diode at the ibias pin. An NMOS copy feeds a PMOS diode, and every output is a PMOS copy of it that sources 100 uA at tt into the ibias pin of its user. A cascode does not fit in the 0.3 V left above an output at vdd minus 0.3 V at ss_cold, so the mirror devices are long (96 um / 2 um) and the NMOS pair is 4 um long. The PMOS diode settles near 0.6 V, close to the middle of the output range, which keeps the systematic error small at both ends.

| Port | Direction | Description |
|---|---|---|
| ibias | in | bench reference, 100 uA at tt into the pin |
| replica, preamp, clock_receiver, xorpd0 to xorpd3, charge_pump, ring, clock_replica | out | 100 uA at tt each, compliance 0 to vdd minus 0.3 V |
| vdd, vss | supply | |

## Benches

Every bench has an entry in signoff/hawserclock.toml and is run with `signoff sim signoff/hawserclock.toml BENCH --corner CORNER`. The benches print `name = value` figures. The offset bench is the only one with a row of the specification (offset), and the others are block benches without rows.

| Bench | Deck | What it does |
|---|---|---|
| preamp_ac | benches/rx_preamp_ac.spice | preamp driven from 50 ohm with term50 at the pins, loaded by four slicers (clocks low) and 20 fF of wire a side, and prints gain, bandwidth, input capacitance, output common mode and the margin of pair, tail and sinks over their VDSAT |
| slicer_decision | benches/rx_slicer_decision.spice | 5 mV differential at the pins, changing sign every 2.5 ns, through term50, pad_esd and the preamp into four slicers clocked by kit inverters, and prints the time from the clk edge to q at the phase 0 slicer and the clk pin capacitance |
| bias_dc | benches/rx_bias_dc.spice | every bias output held at 0.2 V and then at 0.7 V, and prints the reference, the lowest and highest output and the worst error against the reference |
| rx_path | benches/rx_path.spice with post script benches/rx_path.py | PRBS7 at 800 Mb/s from a 50 ohm source with 125 ps ramps, 100 and then 20 mVppd at the pins, through term50, pad_esd, rx_preamp, four slicers, rx_div2 (tx_div2 on phase 1), the delay cell and latch of the first-rank clocks and both demuxes, and prints bit errors, edge errors, bits and edges compared, the pin swing, the setup and hold of both demuxes and the CPU time |
| offset | benches/offset.spice with post script benches/offset.py | one slow differential ramp at the pins through term50 and pad_esd into the preamp and its four slicers, and prints the offset of each slicer referred to the pins, the worst of the four (offset_mv) and the CPU time |

The slicer clocks of the rx_path and offset benches are bench pulses with 40 ps edges through sg13g2_inv_4, standing in for the ring and cml2cmos, 625 ps apart for phases 0, 2, 4 and 6. In rx_path the phase 0 edge is placed at the eye centre after the preamp delay (2.675 ns plus multiples of 2.5 ns, with the first bit boundary at 2 ns), so the edge slicers sample the bit boundaries. The demux outputs drive sg13g2_inv_1 loads in place of the D pins of the 4:8 flops.

The PRBS7 pin source of rx_path (seed 0x7f, 144 bits) is the subcircuit benches/rx_prbs7_source.spice, written by benches/rx_prbs7_source.py from hawserclock.prbs. The post script reads both demuxes halfway between rising rclk edges after 12 ns, finds the lag of the data bits against the sent PRBS7 and counts the mismatches. At the same lag, every edge sample whose two neighbouring bits agree must equal that bit. At a transition the edge slicer samples the crossing itself and either value is accepted. Setup and hold are taken at vdd/2 between each slicer output and the rising edges of every flop clock that samples it, inside the demux (rise and fall of the first rank, word of the output rank). The script fails when a file or vector is missing, when an output sits between levels at the read time, when the demux clock period is off by more than 5%, or when an edge sample contradicts the sent bits.

The offset bench is run once per mismatch sample of the kit's statistical models, with the 20 fixed seeds of the offset row at every corner. The ramp holds -20 mV at the pins for 5 ns, rises to +20 mV over 16 clock periods and falls back over 16, which gives every slicer 16 decisions each way, 2.5 mV apart. For each slicer and direction, the post script reads q 2 ns after each rising clock edge, takes the pin differential at that edge, and places the flip level midway between the levels of the two decisions that disagree least with a single threshold. The offset of a slicer is the flip level of larger magnitude of the two directions, so a decision that depends on the one before is counted at its worse side. The bench fails when a slicer does not flip inside the ramp, which means an offset beyond about 20 mV.

## Results

Every figure is from the schematic, with the kit's junction areas from w and ng and the estimated wire capacitors named in the benches. Only the offset runs use the kit's mismatch models. The rx_path and offset figures below come from `signoff sim signoff/hawserclock.toml BENCH --corner CORNER` runs of 2026-12-21.

### Preamp

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| differential gain | 4.07 | 3.76 | 4.44 | 4.11 |
| bandwidth (MHz) | 758 | 649 | 702 | 863 |
| output common mode (V) | 0.207 | 0.205 | 0.231 | 0.198 |
| pair source-drain voltage (V) | 0.399 | 0.411 | 0.459 | 0.370 |
| pair VDSAT (V) | 0.163 | 0.182 | 0.140 | 0.159 |
| pair margin over VDSAT (V) | 0.236 | 0.229 | 0.319 | 0.211 |
| tail margin over VDSAT (V) | 0.275 | 0.175 | 0.165 | 0.379 |
| sink margin over VDSAT (V) | 0.063 | 0.032 | 0.110 | 0.065 |
| input capacitance a pin at 400 MHz (fF) | 117 | 102 | 117 | 126 |

The figures come from `signoff sim signoff/hawserclock.toml preamp_ac --corner CORNER` runs of 2026-12-21, schematic. VDSAT is the PSP value of the device in the operating point. The input capacitance is taken from the imaginary part of the pin admittance under differential drive, with the slicers in reset. The bandwidth is lower than with the earlier loads of 1.8 kohm (984 to 1311 MHz), because the loads are larger and the sinks add their drain capacitance, and it stays above 640 MHz against the 400 MHz Nyquist frequency. The four slicers are part of the load, and the figures are those of the slicer described below. The sinks keep more than 100 mV over VDSAT at ss_cold only, where the rule applies. At ff and 110 C the outputs sit 15 mV below the VDSAT of the sinks (see the page on the crossed corners). The sinks then load the outputs with more conductance, which the gain figures include.

### Slicer

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| decision time, clk to q, 5 mV at the pins (ps) | 328 | 460 | 489 | 233 |
| clk pin capacitance (fF) | 31.3 | 29.7 | 29.8 | 32.9 |

The figures come from `signoff sim signoff/hawserclock.toml slicer_decision --corner CORNER` runs of 2026-12-21, schematic. The decision time is the slower of two consecutive decisions of opposite sign, from clk crossing vdd/2 to q crossing vdd/2. A falling q is the slower one, because it follows the second NOR of the set-reset latch. The clk pin capacitance is the charge that the clock driver delivers into the pin over one rising edge, divided by vdd.

### Bias

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| reference current (uA) | 100.08 | 90.01 | 91.68 | 111.25 |
| every output at 0.2 V (uA) | 100.42 | 88.30 | 90.74 | 113.55 |
| every output at 0.7 V (uA) | 98.68 | 86.76 | 88.83 | 111.66 |
| worst error against the reference (%) | 1.4 | 3.6 | 3.1 | 2.1 |

The reference follows 1/R of the kit rppd by design, so only the error column compares the mirror with its input. The outputs are equal within each run because the runs have no mismatch.

### Receive path

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| bit errors at 100 and 20 mVppd | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| bits compared in each run | 132 | 132 | 132 | 132 |
| edge errors at 100 and 20 mVppd | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| edge samples checked in each run | 66 | 66 | 66 | 66 |
| data demux setup, worst of s0 and s4 (ps) | 517.6 | 603.0 | 497.6 | 478.1 |
| data demux hold, worst of s0 and s4 (ps) | 613.7 | 476.8 | 567.8 | 691.2 |
| edge demux setup, worst of s2 and s6 (ps) | 489.5 | 440.7 | 407.8 | 533.4 |
| edge demux hold, worst of s2 and s6 (ps) | 596.9 | 585.7 | 602.8 | 602.1 |
| CPU time of both runs (s) | 621.5 | 651.4 | 588.7 | 582.9 |

Each run simulates 182 ns, and each figure of setup and hold is the worst over both runs. The pin swing measured in the runs is 101.2 and 20.3 mVppd at tt, and moves by up to 5% at the other corners with the kit rppd of term50. Both runs at a corner compare the same 132 bits of the pattern, and the edge samples checked are those of the 132 edges whose neighbouring bits agree. ngspice devices are noiseless in transient, so a run of 132 bits proves only that the path decides correctly with these margins, not a bit error rate.

The same bench at tt, with the same netlist but for the demux, took 422.6 s of CPU time with the earlier dynamic flops (see the failure notes) and 1011.0 s with the earlier demux of kit reset flops on rclk and rclkb, run from the bench's deck by hand on the same day.

The table above was run with the earlier preamp, whose loads fixed the output common mode at about 0.35 V, and the earlier slicer. With the present preamp and slicer the bench was run again at tt only (2026-12-21). It gives no bit or edge error at 100.5 and 20.1 mVppd, with 132 bits and 66 edge samples compared in each run, a data demux setup of 500.4 ps and hold of 626.1 ps, an edge demux setup of 462.9 ps and hold of 607.9 ps, and 760.9 s of CPU time for both runs.

### Offset

These runs use the preamp with its replica-set sinks and the slicer with the 16 um tail and 12 um / 0.17 um pair, `signoff sim signoff/hawserclock.toml offset --corner CORNER --samples 20 -j 2` of 2026-12-21, schematic. X2 and X3 are the crossings of ff transistors at 110 C with 1.14 V and 1.26 V (`--corner ff_cold --at temp=110`, with `--at vdd=1.14` for X2).

| Figure | tt | ss_hot | ss_cold | ff_cold | X2 | X3 |
|---|---|---|---|---|---|---|
| offset_mv, worst slicer of the worst sample (mV) | 11.05 | 7.23 | 6.91 | 15.28 | 18.34 | beyond 19.3 |
| sample and slicer of the worst | 4, s6 | 4, s6 | 12, s4 | 4, s6 | 4, s6 | 4, s6 |
| standard deviation over the slicer offsets (mV) | 3.25 | 2.97 | 2.88 | 4.12 | 4.90 | 5.05 |
| mean of the slicer offsets (mV) | -0.74 | -0.06 | 0.34 | -1.47 | -1.72 | -1.32 |
| ngspice analysis time of the 20 samples (s) | 397 | 338 | 281 | 325 | 372 | 303 |

The offset row (at most 18 mV) is met at the four locked corners, at ff_cold with 2.72 mV to spare. At X3 the phase 6 slicer of sample 4 does not flip inside the ramp, so the row fails there, and the X3 figures of the other rows are over the 76 slicer offsets of the other 19 samples. The same deck run with a ramp of plus and minus 40 mV, 5 mV between decisions, puts that slicer at -20.9 mV on the rising and -22.5 mV on the falling ramp. In that sample the preamp alone has 6.2 mV of offset at the pins (a DC operating point of the sample's deck with both pins at 100 mV), and the cross-coupled PMOS devices of s6 differ by 5.05 nm in length. At X2 every sample flips, but the same slicer gives 18.34 mV, over the limit of the row. The slicer offsets of the same seeds correlate with those at tt (0.93 at ff_cold, 0.89 at X2, 0.86 at X3 and ss_hot, 0.62 at ss_cold), and a straight-line fit against tt has a slope of 1.18 at ff_cold, 1.34 at X2, 1.43 at X3, 0.78 at ss_hot and 0.55 at ss_cold, so the slicers are still most sensitive to mismatch at ff and 110 C. The difference between the two ramp directions is at most 3.0 mV (ss_hot and ss_cold), which includes the 2.5 mV spacing of the decisions on each side.

Every sample simulates 87.5 ns, in which each slicer makes 16 decisions on each ramp direction. The slicer change kept the number and order of the devices, so the same 20 seeds give the same mismatch draws as with the earlier slicer (32 um tail, 16 um / 0.13 um pair). With that slicer the worst offsets were 13.55, 8.96, 6.26 and 17.66 mV at tt, ss_hot, ss_cold and ff_cold, and the standard deviation at X3 was 6.53 mV with the same failure of sample 4. At ss_cold the preamp dominates, and the slicer change moved the 80 offsets by 0.04 mV on average with a standard deviation of 0.74 mV. Its worst rose from 6.26 to 6.91 mV because one slicer (sample 12, s4) moved by one decision step, from 4.31 to 6.91 mV.

## Not covered

The receive path and offset benches have no channel, cml2cmos, ring or neighbouring bits. Their slicer clocks are bench inverters, and in rx_path they are placed at the estimated eye centre, so the sampling phase was not scanned. The edge check of rx_path accepts either value at a transition, so an edge word shifted by one position is caught only when the edge slicer does not resolve every transition to the same side. The offset bench uses the bench reference current for the preamp in place of the bias block, so mismatch in the bias mirror is not included. The offsets are untrimmed, and no trim exists.
