# Receive data path

The receive data path of one bit takes the ground-referenced differential signal at the pads, amplifies it in rx_preamp, samples it with four rx_slicer instances on ring phases 0, 2, 4 and 6, and deinterleaves the data and edge samples into 4-bit words with two rx_demux24 instances at 200 MHz. The bias block supplies every analog block of the lane with a 100 uA reference current. All figures below are schematic figures from ngspice with the kit models, and none comes from an extracted layout.

## Blocks

### rx_preamp

The preamp is a PMOS differential pair with rppd loads to ground and an NMOS current sink at each output. The pads sit at about 100 mV common mode, which only a PMOS pair accepts. The pair bulk is tied to the tail node so that the pair keeps its drain-source headroom at ss_cold. The tail is a 4:1 PMOS copy of ibias (400 uA at tt), made through an NMOS diode and a PMOS diode inside the block.

The sinks set the output common mode. With loads alone the outputs would sit at half the tail current times the load at every corner, while the tail node, one source-gate voltage above the pins, falls by about 80 mV at ff and 110 C, which leaves the pair in triode there (see the failure note "rx_preamp input pair in triode at ff and 110 C"). A 50 uA copy of the bias feeds the source of a replica of one pair device, whose gate is held at the input common mode by two 10 kohm resistors from the pins, so the replica source follows the tail node. An rppd resistor from the replica source to ground takes part of the 50 uA, and the rest flows through the replica into an NMOS diode, which the sinks copy 4:1. When the pair threshold falls, the resistor current falls, the sinks take more of the pair current and the outputs move down with the tail node. Every current of the block scales as 1/R of the kit rppd, so the output common mode does not move with the resistor corner. It is 0.18 V at ff and 110 C and 0.23 V at ss_cold. The replica branch is a bias path without feedback, so it has no loop to stabilize.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | pad nodes, 100 mV common mode |
| ibias | in | 100 uA at tt sourced into the pin |
| outp, outn | out | 0.17 to 0.23 V common mode, to the four slicers |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| input pair (xm5, xm6) | 72 um / 0.2 um, ng=24 | gain near weak inversion, 1% length error |
| tail (xm4) | 32 um / 0.5 um | 400 uA with 0.16 V above VDSAT at ss_cold |
| loads (xr1, xr2) | rppd 2 um / 18.5 um, about 2.4 kohm | gain of at least 3.2 at ff and 110 C |
| sinks (xm7, xm8) | 32 um / 0.5 um, ng=8, 4:1 of xm11 | 0.11 V above VDSAT at ss_cold, short for a small drain capacitance |
| sink diode (xm11) | 8 um / 0.5 um, ng=2 | the same 4 um fingers as the sinks |
| replica source (xm9) | 4 um / 0.5 um | 50 uA at tt, an eighth of the tail |
| replica (xm10) | 9 um / 0.2 um, ng=3 | the pair device at the pair's length, bulk to its source |
| replica resistor (xr3) | rppd 1 um / 128 um | output common mode near a third of the replica source voltage |
| common-mode resistors (xr4, xr5) | rppd 1 um / 40 um, about 10 kohm each | replica gate at the input common mode |

The replica branch adds 50 uA at tt to the 400 uA of the tail and 100 uA of the mirror.

### rx_slicer

The slicer is a StrongARM latch with a PMOS input pair, because the preamp output common mode of 0.17 to 0.23 V leaves no room for NMOS inputs. The clk pin drives a local inverter. While clk is low the tail is off and the internal and output nodes are reset to ground, and the latch evaluates on the rising edge of clk. A NOR set-reset latch holds the decision while both StrongARM outputs are reset, so q and qb are full swing and stable for a whole 400 MHz period. q is high when inp is above inn.

The sizes are set by the offset at ff and 110 C. The kit's mismatch model gives every device a length error of 2 nm (one sigma) whatever its area, which is 1.5% at the minimum length. The first stage integrates on the drains of the input pair only until the cross-coupled PMOS devices turn on, so its gain is low and their mismatch reaches the inputs nearly undivided (see the failure notes "rx_slicer offset at ff and 110 C" and "Receive offset at the hot fast crossings"). The input pair is therefore 12 um / 0.2 um rather than minimum length, and the tail is 6 um wide, so the pair runs at a lower overdrive and gains more before the latch takes over. Both cost decision time, which rises to 551 ps at 5 mV at the pins at ss_cold. The demux still meets its setup time, but in the lane the edge demux then samples 270 ps after the edge slicer output at ss_hot and ss_cold, under the 300 ps that its timing is designed for, which the pending list carries as edge_demux_margin.

| Device | Size | Reason |
|---|---|---|
| tail (xm3) | 6 um / 0.13 um, ng=3 | low pair overdrive, 551 ps decision at ss_cold |
| input pair (xm4, xm5) | 12 um / 0.2 um, ng=6 | 1% length error, 2.4 um2 of gate a device on the preamp |
| cross-coupled PMOS (xm6, xm7) | 8 um / 0.13 um | regeneration speed, longer devices slow the decision |
| cross-coupled NMOS (xm8, xm9) | 4 um / 0.13 um | regeneration gm against the NOR latch load |

A double-tail latch (a clocked PMOS integrator whose drains drive the PMOS reset devices of a separate NMOS latch) was simulated in place of the StrongARM and rejected. Its integrator drains both reach vdd within about 60 ps of the clock edge at ff and 110 C, so the difference it builds is gone before the latch regenerates, and the offset is set by the latch devices and the NAND hold latch. Over the 20 samples at ff, wcs, 1.26 V, 110 C it gave standard deviations of 8.3 to 9.9 mV at the pins against 5.2 mV for the StrongARM (see the attempt "preamp_crossing, attempt 4").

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

The offset bench is run once per mismatch sample of the kit's statistical models, with the 20 fixed seeds of the offset row at every corner. The coarse ramp holds -30 mV at the pins for 5 ns, rises to +30 mV over 16 clock periods and falls back over 16, which gives every slicer 16 decisions each way, 3.75 mV apart. For each slicer and direction, the post script reads q 2 ns after each rising clock edge, takes the pin differential at that edge, and places the flip level midway between the levels of the two decisions that disagree least with a single threshold. The offset of a slicer is the flip level of larger magnitude of the two directions, so a decision that depends on the one before is counted at its worse side.

Every slicer that reads 12 mV or more on the coarse ramp is read again on a fine ramp. The post script writes a copy of the sample's deck (same seed, so the same mismatch draws) whose ramp covers both coarse flips of that slicer with half a coarse step and 1 mV to spare on each side, in steps of at most 0.25 mV at the pins, and runs it in ngspice. Slicers whose windows overlap share one fine run. The step at the pins is scaled by the ratio of the pin differential to the nominal ramp measured on the coarse run, and the script fails when a fine step exceeds 0.25 mV, when a fine run does not flip inside its window, or when ngspice reports an error. A reading near the 18 mV limit is therefore resolved to 0.25 mV, and a slicer that reads below 12 mV on the coarse ramp lies about 4 mV or more inside the limit. The bench fails when a slicer does not flip inside the coarse ramp, which means an offset beyond about 28 mV. offset_mv is the magnitude of the worst slicer, and fine_sN tells whether slicer N was read on a fine ramp.

Each sample also prints its simulated time (simulated_ns, 87.5 ns for the coarse run plus 5 ns and 2.5 ns a fine step each way for each fine run), the ngspice analysis time of all its runs (cpu_s), the CPU time per simulated ns, and the one-minute load average read by the deck before its analysis (load_start) and by the post script at its end (load_end). The transient is limited to 50 ps steps, because at ff and 110 C a few samples otherwise stopped on a time step collapse in the pad diodes.

## Results

Every figure is from the schematic, with the kit's junction areas from w and ng and the estimated wire capacitors named in the benches. Only the offset runs use the kit's mismatch models. Each table names its runs. The receive path table is from runs of 2026-12-21 with earlier blocks.

### Preamp

| Figure | tt | ss_hot | ss_cold | ff_cold | x2 | x3 | x5 | x6 |
|---|---|---|---|---|---|---|---|---|
| differential gain | 4.35 | 3.89 | 4.78 | 4.46 | 3.43 | 3.47 | 3.61 | 3.71 |
| bandwidth (MHz) | 708 | 623 | 645 | 801 | 802 | 814 | 742 | 679 |
| output common mode (V) | 0.213 | 0.209 | 0.233 | 0.206 | 0.181 | 0.184 | 0.208 | 0.181 |
| pair margin over VDSAT (V) | 0.221 | 0.199 | 0.284 | 0.206 | 0.117 | 0.116 | 0.198 | 0.120 |
| tail margin over VDSAT (V) | 0.287 | 0.202 | 0.198 | 0.382 | 0.276 | 0.388 | 0.177 | 0.420 |
| sink margin over VDSAT (V) | 0.067 | 0.035 | 0.110 | 0.069 | -0.007 | -0.006 | 0.031 | -0.003 |
| input capacitance a pin at 400 MHz (fF) | 217 | 189 | 215 | 236 | 205 | 207 | 193 | 203 |

The figures come from `signoff sim signoff/hawserclock.toml preamp_ac --corner CORNER` (and `benches/crossings.toml` for the crossings) of 2026-12-23 at commit 42d34ba, schematic. At the other crossings the gain is 4.85 (x1), 4.76 (x4), 4.46 (x7) and 3.67 (x8), the sinks keep 0.105 V over VDSAT at x7 and 0.111 V at x1, and the tail 0.174 V at x7. VDSAT is the PSP value of the device in the operating point. The input capacitance is taken from the imaginary part of the pin admittance under differential drive, with the slicers in reset, and it is larger than with the earlier 48 um / 0.13 um pair (102 to 126 fF) because the pair has 2.3 times the gate area. The bench holds the four slicers in reset. With the slicers at phases 0 and 2 held in a decided state (clock high), the same deck at ss_hot gives 501 MHz, against 552 MHz for the earlier preamp and slicer (a copy of the bench's deck, run by hand on 2026-12-23). The sinks keep more than 100 mV over VDSAT at ss_cold and x1 and x7, where the rule applies. At ff and 110 C they sit up to 7 mV below VDSAT, against 15 mV with the earlier 1 um sinks, and the gain figures include their conductance.

### Slicer

| Figure | tt | ss_hot | ss_cold | ff_cold | x1 | x5 | x7 |
|---|---|---|---|---|---|---|---|
| decision time, clk to q, 5 mV at the pins (ps) | 379 | 532 | 551 | 271 | 414 | 540 | 561 |
| clk pin capacitance (fF) | 31.3 | 29.7 | 29.8 | 32.9 | 30.1 | 29.7 | 29.8 |

The figures come from `signoff sim signoff/hawserclock.toml slicer_decision --corner CORNER` (and `benches/crossings.toml`) of 2026-12-23 at commit 42d34ba, schematic. The fast crossings x2, x3, x4, x6 and x8 give 268 to 337 ps. The decision time is the slower of two consecutive decisions of opposite sign, from clk crossing vdd/2 to q crossing vdd/2. A falling q is the slower one, because it follows the second NOR of the set-reset latch. The clk pin capacitance is the charge that the clock driver delivers into the pin over one rising edge, divided by vdd.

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

With the present preamp and slicer (commit 42d34ba, 2026-12-23, schematic) the bench gives no bit or edge error at tt and ss_cold, with 132 bits and 66 edge samples compared in each run. At tt the data demux setup is 451.1 ps and hold 670.8 ps, the edge demux setup 414.1 ps and hold 651.6 ps, with 283.0 s of CPU for both runs. At ss_cold they are 410.4, 642.6, 224.2 and 673.9 ps, with 281.7 s of CPU. ss_hot and ff_cold were not run with this netlist.

The table above was run with the earlier preamp, whose loads fixed the output common mode at about 0.35 V, and the earlier slicer. With the replica-set preamp and the 16 um slicer tail the bench was run again at tt only (2026-12-21). It gives no bit or edge error at 100.5 and 20.1 mVppd, with 132 bits and 66 edge samples compared in each run, a data demux setup of 500.4 ps and hold of 626.1 ps, an edge demux setup of 462.9 ps and hold of 607.9 ps, and 760.9 s of CPU time for both runs.

### Offset

These runs use the preamp with its 72 um / 0.2 um pair and the slicer with the 6 um tail and 12 um / 0.2 um pair, `signoff sim signoff/hawserclock.toml offset --corner CORNER --samples 20 -j 1` (and `benches/crossings.toml` for x1 to x8) of 2026-12-23 at commit faa16fb, schematic, 20 samples at each corner.

| Corner | offset_mv, worst of 20 samples (mV) | sample and slicer | standard deviation of the 80 slicer offsets (mV) | slicers read on a fine ramp | analysis CPU of 20 samples (s) | simulated (ns) | load at start and end |
|---|---|---|---|---|---|---|---|
| tt | 6.48 | 4, s6 | 2.85 | 0 | 162 | 1750 | 3.91, 3.52 |
| ss_hot | 6.81 | 4, s6 | 2.71 | 0 | 148 | 1750 | 3.52, 2.89 |
| ss_cold | 5.26 | 14, s6 | 2.40 | 0 | 146 | 1750 | 2.89, 2.95 |
| ff_cold | 8.56 | 4, s6 | 3.14 | 0 | 173 | 1750 | 5.02, 4.49 |
| x1 | 5.44 | 4, s6 | 2.55 | 0 | 151 | 1750 | 2.95, 3.14 |
| x2 | 12.08 | 4, s6 | 3.81 | 1 | 160 | 1902 | 5.88, 5.02 |
| x3 | 13.75 | 4, s6 | 4.22 | 1 | 178 | 1928 | 5.88, 6.08 |
| x4 | 9.36 | 4, s6 | 3.12 | 0 | 168 | 1750 | 3.81, 4.50 |
| x5 | 8.58 | 4, s6 | 2.87 | 0 | 132 | 1750 | 3.14, 4.93 |
| x6 | 13.06 | 4, s6 | 4.05 | 1 | 168 | 1912 | 6.08, 5.88 |
| x7 | 4.98 | 4, s6 | 2.49 | 0 | 142 | 1750 | 4.93, 4.03 |
| x8 | 11.45 | 4, s6 | 3.75 | 1 | 169 | 1938 | 4.49, 3.81 |

The offset row (at most 18 mV) is met at every locked corner and every crossing, with 4.25 mV to spare at x3. The CPU is 0.076 to 0.099 s per simulated ns, and the load is the one-minute average at the start and end of each corner's run. The device count and order of both blocks are those of the earlier design, so every seed draws the same normalized mismatch, and sample 4, s6 is the same slicer that failed before (see the failure note "Receive offset at the hot fast crossings"). With the earlier design the worst readings were 11.05, 7.23, 6.91 and 15.28 mV at tt, ss_hot, ss_cold and ff_cold, 18.34 mV at x2, beyond the ramp at x3 and 20.09 mV at x6.

For sample 4 at x3 on the earlier bench (2.5 mV steps), with the preamp of this page and an 8 um slicer tail, removing the mismatch of one device pair at a time moved s6 from -15.36 mV to -12.97 (preamp pair), -13.76 (sinks), -12.97 (slicer pair), -6.60 (cross-coupled PMOS) and -13.76 mV (cross-coupled NMOS). The cross-coupled PMOS remain the largest term, and a further cut would need a different first stage, since longer latch devices cost decision time.

### Lane

The lane at tt with this preamp and slicer (`signoff sim signoff/hawserclock.toml lane --corner tt`, 2026-12-23, commit 42d34ba, schematic with the extracted ring) gives no bit error in 276 bits, an eye of 236.69 mVppd and 0.95 UI at the pins, 19.24 pJ/bit, and model errors of 0.82% (eye height) and 1.98% (eye width). The run took 16 minutes of wall time at a load of 3.23 at the start and 4.75 at the end, and the bench reports 724.0 s of CPU for its lane transient. The lane was not run at the other corners.

## Not covered

The receive path and offset benches have no channel, cml2cmos, ring or neighbouring bits. Their slicer clocks are bench inverters, and in rx_path they are placed at the estimated eye centre, so the sampling phase was not scanned. The edge check of rx_path accepts either value at a transition, so an edge word shifted by one position is caught only when the edge slicer does not resolve every transition to the same side. The offset bench uses the bench reference current for the preamp in place of the bias block, so mismatch in the bias mirror is not included. The offsets are untrimmed, and no trim exists.
