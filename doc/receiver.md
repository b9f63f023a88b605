# Receive data path

The receive data path of one bit takes the ground-referenced differential signal at the pads, amplifies it in rx_preamp, samples it with four rx_slicer instances on ring phases 0, 2, 4 and 6, and deinterleaves the data and edge samples into 4-bit words with two rx_demux24 instances at 200 MHz. The bias block supplies every analog block of the lane with a 100 uA reference current. All figures below are schematic figures from ngspice with the kit models, and none comes from an extracted layout.

## Blocks

### rx_preamp

The preamp is a PMOS differential pair with rppd loads to ground. The pads sit at about 100 mV common mode, which only a PMOS pair accepts. The pair bulk is tied to the tail node so that the pair keeps its drain-source headroom at ss_cold. The tail is a 4:1 PMOS copy of ibias (400 uA at tt), made through an NMOS diode and a PMOS diode inside the block. Because ibias scales as 1/R of the kit rppd, the output common mode (tail current times half the load) does not move with the resistor corner.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | pad nodes, 100 mV common mode |
| ibias | in | 100 uA at tt sourced into the pin |
| outp, outn | out | about 0.35 V common mode, to the four slicers |
| vdd, vss | supply | |

| Device | Size | Reason |
|---|---|---|
| input pair | 48 um / 0.13 um, ng=16 | gain 3 near weak inversion, 1.3 mV sigma offset |
| tail | 32 um / 0.5 um | 400 uA with 0.16 V above VDSAT at ss_cold |
| loads | rppd 2 um / 14 um, about 1.8 kohm | gain and output common mode |

### rx_slicer

The slicer is a StrongARM latch with a PMOS input pair, because the preamp output common mode of 0.33 to 0.36 V leaves no room for NMOS inputs. The clk pin drives a local inverter. While clk is low the tail is off and the internal and output nodes are reset to ground, and the latch evaluates on the rising edge of clk. A NOR set-reset latch holds the decision while both StrongARM outputs are reset, so q and qb are full swing and stable for a whole 400 MHz period. q is high when inp is above inn.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | preamp outputs |
| clk | in | full-swing CMOS clock, decision on the rising edge |
| q, qb | out | full-swing decision, held until the next rising edge |
| vdd, vss | supply | |

### rx_demux24

The demux is built from kit standard cells. d0 (even bits, phase 0 slicer) is captured on both edges of the 200 MHz clock, d1 (odd bits, phase 4 slicer) on the falling edge, and an output rank on the rising edge loads q0 to q3 together, so each output holds one bit in line order (q0 earliest) for 5 ns. The rising-edge output flop of q3 takes d1 directly, because d1 already holds the last bit of the word at that edge.

The demux clock comes from ring phase 1 through rx_div2, so its edges fall 312 ps after the phase 0 sampling edge. The d0 output changes one slicer decision time after phase 0, which uses up most of that spacing. The two flops that take d0 are therefore clocked through a kit delay cell (sg13g2_dlygate4sd3_1, about 400 ps at tt), which puts their sampling point near the middle of the 2.5 ns window of d0. The d1 flops keep the plain clock, because d1 changes more than 1 ns away from every edge.

| Port | Direction | Description |
|---|---|---|
| d0, d1 | in | even and odd slicer outputs |
| clk, clkb | in | 200 MHz from rx_div2 (q, qb) |
| q0, q1, q2, q3 | out | four bits in line order, changing on the rising edge of clk |
| vdd, vss | supply | |

### bias

The bench reference current enters an NMOS diode at the ibias pin. An NMOS copy feeds a PMOS diode, and every output is a PMOS copy of it that sources 100 uA at tt into the ibias pin of its user. A cascode does not fit in the 0.3 V left above an output at vdd minus 0.3 V at ss_cold, so the mirror devices are long (96 um / 2 um) and the NMOS pair is 4 um long. The PMOS diode settles near 0.6 V, close to the middle of the output range, which keeps the systematic error small at both ends.

| Port | Direction | Description |
|---|---|---|
| ibias | in | bench reference, 100 uA at tt into the pin |
| replica, preamp, clock_receiver, xorpd0 to xorpd3, charge_pump, ring | out | 100 uA at tt each, compliance 0 to vdd minus 0.3 V |
| vdd, vss | supply | |

## Benches

Every bench is run with `signoff sim CONFIG BENCH --corner CORNER` from a development configuration that lists rx_preamp, rx_slicer, rx_demux24, bias, term50, pad_esd and tx_div2 as cells. The benches print `name = value` figures and do not write to the sign-off configuration.

| Bench | Deck | What it does |
|---|---|---|
| preamp_ac | benches/rx_preamp_ac.spice | preamp driven from 50 ohm with term50 at the pins, loaded by four slicers (clocks low) and 20 fF of wire a side, and prints gain, bandwidth, input capacitance and operating headroom |
| slicer_decision | benches/rx_slicer_decision.spice | 5 mV differential at the pins, changing sign every 2.5 ns, through term50, pad_esd and the preamp into four slicers clocked by kit inverters, and prints the time from the clk edge to q at the phase 0 slicer and the clk pin capacitance |
| bias_dc | benches/rx_bias_dc.spice | every bias output held at 0.2 V and then at 0.7 V, and prints the reference, the lowest and highest output and the worst error against the reference |
| path | benches/rx_path.spice with post script benches/rx_path.py | PRBS7 at 800 Mb/s from a 50 ohm source with 125 ps ramps, 100 and then 20 mVppd at the pins, through term50, pad_esd, rx_preamp, four slicers, rx_div2 (tx_div2 on phase 1) and both demuxes, and prints bit errors, bits compared, the pin swing and the worst setup and hold of d0 and d1 at the clock pins of the flops that take them |

The slicer clocks of the path bench are bench pulses with 40 ps edges through sg13g2_inv_4, standing in for the ring and cml2cmos. The phase 0 edge is placed at the eye centre after the preamp delay (2.675 ns plus multiples of 2.5 ns, with the first bit boundary at 2 ns), and the other phases follow at 312.5 ps a phase. The demux outputs drive sg13g2_inv_1 loads in place of the D pins of the 4:8 flops.

The PRBS7 pin source (seed 0x7f, 144 bits) is the subcircuit benches/rx_prbs7_source.spice, written by benches/rx_prbs7_source.py from hawserclock.prbs. The post script reads the demux outputs halfway between rising clock edges after 12 ns, finds the lag of the received bits against the sent PRBS7 and counts the mismatches. It fails when a file or vector is missing, when an output sits between levels at the read time, or when the demux clock period is off by more than 5%.

## Results

Every figure is from the schematic, with the kit's junction areas from w and ng and the estimated wire capacitors named in the benches. There is no mismatch in these runs.

### Preamp

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| differential gain | 3.47 | 3.24 | 3.91 | 3.35 |
| bandwidth (MHz) | 1128 | 984 | 1024 | 1311 |
| output common mode (V) | 0.351 | 0.334 | 0.334 | 0.364 |
| pair source-drain voltage (V) | 0.264 | 0.289 | 0.362 | 0.216 |
| tail source-drain voltage (V) | 0.585 | 0.516 | 0.444 | 0.680 |
| input capacitance a pin at 400 MHz (fF) | 115 | 103 | 117 | 122 |

At ss_cold the PSP model gives a VDSAT of 0.142 V for the pair and 0.285 V for the tail, so both keep more than 100 mV above VDSAT. The input capacitance is taken from the imaginary part of the pin admittance under differential drive, with the slicers in reset.

### Slicer

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| decision time, clk to q, 5 mV at the pins (ps) | 310 | 436 | 465 | 220 |
| clk pin capacitance (fF) | 31.3 | 29.7 | 29.8 | 33.0 |

The decision time is the slower of two consecutive decisions of opposite sign, from clk crossing vdd/2 to q crossing vdd/2. A falling q is the slower one, because it follows the second NOR of the set-reset latch. The clk pin capacitance is the charge that the clock driver delivers into the pin over one rising edge, divided by vdd.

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
| bit errors at 100 mVppd | 0 | 0 | 0 | 0 |
| bit errors at 20 mVppd | 0 | 0 | 0 | 0 |
| bits compared in each run | 132 | 132 | 132 | 132 |
| worst d0 or d1 setup at the flop clock (ps) | 516 | 599 | 498 | 482 |
| worst d0 or d1 hold at the flop clock (ps) | 910 | 901 | 913 | 918 |
| CPU time of both runs (min) | 22 | 21 | 21 | 21 |

The pin swing measured in the runs is 101 and 20.3 mVppd at tt, and moves by up to 6% at the other corners with the kit rppd of term50. The bit count is that of one run, and both runs at a corner compare the same 132 bits of the pattern. ngspice devices are noiseless in transient, so a run of 132 bits proves only that the path decides correctly with these margins, not a bit error rate.

## Not covered

No mismatch run was made. The offset budget rests on the kit's mismatch coefficient for the lv PMOS (2.2 mV um), which gives 1.3 mV sigma for the preamp pair and 2.2 mV for the slicer pair, or 0.7 mV at the pins. The other slicer devices add to this and have not been simulated.

The receive path bench has no channel, cml2cmos, ring or neighbouring bits. Its slicer clocks are bench inverters placed at the estimated eye centre, and the sampling phase was not scanned. The edge demux outputs are loads only and are not compared.
