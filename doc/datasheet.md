# hawserclock datasheet

hawserclock is a forwarded-clock data slice for the buffer chip on each module of a daisy-chained memory system. A group of eight data bits runs at 0.8 Gb/s each beside a half-rate 400 MHz clock that travels with them over the board, so the receive clock carries the data's own jitter. The slice is built on IHP SG13G2 1.2 V CMOS. One data bit and the clock path are transistor circuits on the kit's devices, the logic is synthesisable SystemVerilog on a 100 MHz core clock, and the training code is C99.

The receive clock comes from a PLL that locks a 4-stage CML ring to the forwarded clock through four XOR phase detectors. Each detector compares the clock with one of four ring phases 45 degrees apart, and a 6-bit steer code weights their output currents, so the loop settles at a lock phase that the code moves over the whole 2.5 ns period in 64 steps of about 39 ps. No phase interpolator sits in the clock path. The transmitter is a ground-referenced PMOS CML driver of 32 segments of 250 uA with 2-tap de-emphasis set by a 4-bit code. The receiver has 50 ohm to ground, a PMOS-input preamp and StrongARM slicers at ring phases 0 and 4 (data) and 2 and 6 (edges), which feed two 2:4 demuxes. Training finds the ring band by a count of the ring divided by 16, then scans 16 steer codes at five de-emphasis settings, centres steer in the widest error-free window and hands over to a second-order digital filter that follows the edge votes.

## Block diagram

```
 logic (8 lanes, 100 MHz) -> 8:4 -> tx_ser42 -> tx_mux21 main, post -> tx_driver -> pads -> channel -> pads -> rx_preamp -> rx_slicer x4 -> rx_demux24 x2 -> 4:8, FIFO -> logic
 400 MHz transmit clock -> clk_driver -> pads -> channel -> pads -> clk_receiver -> pll_xorpd x4 -> pll_chargepump -> pll_loopfilter -> pll_ring -> ph0..ph7, ring / 16 -> logic
```

## Operating conditions

| Parameter | Value |
|---|---|
| process | IHP SG13G2, 1.2 V low-voltage devices |
| supply | 1.14 to 1.26 V |
| junction temperature | -10 to 110 C |
| data rate | 0.8 Gb/s a bit, eight bits a clock |
| forwarded clock | 400 MHz, half rate, sent by a copy of the data driver |
| channel | about 45 cm of narrow FR4 through two connectors, 5.0 to 5.5 dB of loss at 400 MHz, 200 fF of pad and ESD at each end |
| reference current | 100 uA into ibias at tt |
| core clock | 100 MHz, the transmit clock divided by 4 |

The sign-off corners are tt (1.2 V, 27 C), ss_hot (ss, 1.14 V, 110 C, worst-case resistors and capacitors), ss_cold (ss, 1.14 V, -10 C, worst case) and ff_cold (ff, 1.26 V, -10 C, best case). The crossed corners of the specification's ranges were run on the blocks outside CI (Crossed corners).

## Analog ports

| Port | Direction | Function |
|---|---|---|
| ck, ckb | in | 400 MHz transmit clock, CMOS |
| d0 to d3 | in | 200 Mb/s data from the 8:4 stage, line bit 4w + k on dk in word w |
| clk200 | out | divided transmit clock that launches d0 to d3 |
| ibias | in | reference current |
| sel0 to sel3 | in | de-emphasis selects, sel_k switches 2^k segments to the inverted previous bit |
| b0 to b3, hold | in | ring band and loop filter hold |
| pd0_w0 to pd3_w7, pd0_sign to pd3_sign | in | detector weights and signs from the steer code |
| q0 to q3, e0 to e3 | out | data and edge demux outputs in line order |
| vdd_tx, vdd_rx, vdd_clock, vdd_pll, vss | supply | transmit bit, receive bit, clock driver and its replica, bias and PLL, ground |

## Logic ports

| Port | Width | Direction | Description |
|---|---|---|---|
| clk_core | 1 | in | core clock |
| rst_n | 1 | in | reset, low asserted |
| reg_addr | 6 | in | word address |
| reg_wdata | 32 | in | write data |
| reg_write | 1 | in | write strobe, one core cycle |
| reg_read | 1 | in | read strobe, one core cycle |
| reg_rdata | 32 | out | read data, valid on the core cycle after reg_read |
| tx_clk200 | 1 | in | transmit word clock |
| tx_data | 32 | out | lane b in bits 4b+3..4b, bit 4b first on the line |
| rx_clk200 | 1 | in | receive word clock |
| rx_data | 32 | in | lane b in bits 4b+3..4b, q0 to q3 of its data demux |
| rx_edge | 32 | in | lane b in bits 4b+3..4b, e0 to e3 of its edge demux |
| ring_div16 | 1 | in | ring clock divided by 16 |
| band | 4 | out | ring capacitor bank |
| hold | 1 | out | loop filter hold |
| pd_weight | 32 | out | detector j in bits 8j+7..8j, a thermometer of its units |
| pd_sign | 4 | out | detector j in bit j, high swaps its outputs |
| deemph | 4 | out | segment selects |
| data_enable | 1 | out | high in band search, lock wait, scan, check and tracking |

## Registers

| Address | Name | Access | Bits | Description |
|---|---|---|---|---|
| 0x00 | ID | read | 31..0 | 0x48430001 |
| 0x01 | COMMAND | write | 3..0 | 1 band search, 2 track, 3 idle, 4 wake, 5 fail, 6 restart |
| 0x02 | STATUS | read | 3..0 | state: 0 reset, 1 band search, 2 lock wait, 3 scan, 4 check, 5 tracking, 6 idle, 7 fail |
| | | | 4 | locked |
| | | | 5 | aligned |
| | | | 6 | count done |
| | | | 10..8 | fail cause |
| 0x03 | BAND | read | 3..0 | band in use |
| 0x04 | STEER | read, write | 5..0 | steer code, written only in scan, re-centres the FIFO |
| 0x05 | DEEMPH | read, write | 3..0 | de-emphasis code, written only in scan |
| 0x06 | COUNT | write | 15..0 | starts a count of N bits a lane |
| 0x07 | TIMER | read | 31..0 | core cycles since reset release |
| 0x08 | FREQUENCY | read | 15..0 | ring_div16 edges in the last 256 cycles (64 at 400 MHz) |
| 0x09 | FILTER | read | 15..0 | digital filter integrator, signed, 1/16 code |
| 0x0A | EXCURSION | read, write | 5..0 | peak-to-peak of the filter's steps since the last write |
| 0x0B | FIFO | read, write | 10..0 | level, lowest and highest level since the last write |
| 0x10 to 0x17 | ERRORS0 to ERRORS7 | read | 15..0 | errors of lane 0 to 7, saturating |
| 0x18 to 0x1F | DELAY0 to DELAY7 | read | 7..0 | bit delay found by the word aligner |

The Logic document gives every field in full, with the sequencer's states, time-outs and fail causes.

## Results

Every row of the specification is judged by the `signoff` command at four corners unless the row names its own. Schematic means hand-written SPICE on the kit's models with estimated wire loads, extracted means the drawn ring's extracted netlist in place of its schematic, and model means the real-number model with parameters from block simulations of the same corner in the same run. Transistor runs are noiseless and their bench clocks carry no jitter, so they give no error rate, and their eye width is an upper bound. Error rates come only from the link budget, as estimates (Link budget).

<!-- results: written by scripts/datasheet_tables.py from one sign-off run, do not edit by hand -->

Run: clean-clone CI run of 2026-12-23 on commit 217970a (extracted ring, its fingers merged for ngspice), 72 minutes of wall time on 8 cores with nothing else running, the one-minute load average read at 3.6 to 12.1 during the run, SIGNOFF PASS for hawserclock, offset_crossings and ring.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Source | Simulated | Status |
|---|---|---|---|---|---|---|---|---|
| channel_loss | 5 to 5.5 dB | 5.252 |  |  |  | schematic | AC sweep of the board model | met |
| driver_swing | 360 to 440 mVppd | 404.8 | 394.9 | 397.3 | 413.2 | schematic | 154 UI a corner, 16 de-emphasis codes | met |
| deemphasis_zero | -0.2 to 0.2 dB | -0.003 | 0.005 | -0.005 | -0.003 | schematic | 154 UI a corner, 16 de-emphasis codes | met |
| deemphasis_range | at least 6 dB | 24.04 | 24.05 | 24.04 | 24.04 | schematic | 154 UI a corner, 16 de-emphasis codes | met |
| deemphasis_monotonic | at least 0.05 dB | 0.553 | 0.553 | 0.552 | 0.554 | schematic | 154 UI a corner, 16 de-emphasis codes | met |
| deemphasis_stretch | at least 9 dB | 24.04 | 24.05 | 24.04 | 24.04 | schematic | 154 UI a corner, 16 de-emphasis codes | stretch, met |
| offset | at most 18 mV | 6.48 | 6.81 | 5.26 | 8.56 | schematic | 20 mismatch samples, a coarse ramp each and a fine ramp for readings of 12 mV or more | met |
| steering_span | 2420 to 2500 ps | 2462 | 2462 | 2462 | 2462 | schematic, pll_ring extracted | eight code pairs of the clock path a corner | met |
| steering_step | at most 80 ps | 39.4 | 40.04 | 39.92 | 39.06 | schematic, pll_ring extracted | eight code pairs of the clock path a corner | met |
| steering_monotonic | at least 1 ps | 37.68 | 36.62 | 36.31 | 38.92 | schematic, pll_ring extracted | eight code pairs of the clock path a corner | met |
| prbs_typical | at most 0 | 0 |  |  |  | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| prbs_bits_typical | at least 254 | 276 |  |  |  | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| prbs | at most 0 | 0 | 0 | 0 | 0 | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| prbs_bits | at least 254 | 276 | 276 | 276 | 280 | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| eye_height | at least 80 mVppd | 236.7 | 229.1 | 221.9 | 228.6 | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| eye_width | at least 0.55 UI | 0.95 | 0.9424 | 0.9663 | 0.9753 | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| energy | at most 70 pJ/bit | 19.24 |  |  |  | schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| model_eye_height | at most 20 % | 0.8229 | 1.725 | 0.08895 | 0.5465 | model against schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| model_eye_width | at most 20 % | 1.979 | 1.967 | 1.063 | 0.1364 | model against schematic, pll_ring extracted | 276 to 280 bits compared a corner after settling | met |
| training_time | at most 150 us | 106.5 | 106.5 | 109.3 | 107.8 | model, parameters from block runs (schematic, pll_ring extracted) | one training from a wrong band, eye over 1024 bits a lane | met |
| wake_time | at most 1 us | 0.085 | 0.085 | 0.085 | 0.085 | model, parameters from block runs (schematic, pll_ring extracted) | one training from a wrong band, eye over 1024 bits a lane | stretch, met |
| logic_bench | at most 0 | 0 |  |  |  | RTL | RTL cases on the model, reset test in Icarus | met |
| logic_cases | at least 3 | 19 |  |  |  | RTL | RTL cases on the model, reset test in Icarus | met |
| reset_unknowns | at most 0 | 0 |  |  |  | RTL | RTL cases on the model, reset test in Icarus | met |
| setup_slack | at least 0 ns | 0.5947 |  |  |  | routed logic | one run of the stock flow, slow and fast corners | met |
| hold_slack | at least 0 ns | 0.0589 |  |  |  | routed logic | one run of the stock flow, slow and fast corners | met |
| route_violations | at most 0 | 0 |  |  |  | routed logic | one run of the stock flow, slow and fast corners | met |
| logic_area | printed |  |  |  |  |  | one run of the stock flow, slow and fast corners | not measured |
| ring_phase_spacing | at most 10 ps | 0.6821 | 0.6991 | 0.5814 | 0.5946 | extracted ring | ring locked to the forwarded clock with its lane loads, 20 ns judged after 166 ns a corner | met |

### Energy per bit at tt

| Supply | Power (mW) | Counted share | pJ/bit |
|---|---|---|---|
| transmit bit and its pads | 10.969 | all | 13.71 |
| receive bit | 1.430 | all | 1.79 |
| clock driver and its pads | 10.796 | one eighth | 1.69 |
| bias block, PLL, clock receiver (0.239 mW of bias legs counted whole) | 11.503 | one eighth | 2.06 |
| sum | | | 19.24 (bench: 19.24) |

### CPU time of the run

| Bench | Runs | CPU a run (s) | CPU in all (min) |
|---|---|---|---|
| hawserclock: driver, fault rerun | 4 | 95 to 119 | 7.1 |
| hawserclock: model, fault rerun | 4 | 102 to 105 | 6.9 |
| hawserclock: logic, fault rerun | 1 | 62 | 1.0 |
| hawserclock: driver | 4 | 109 to 116 | 7.5 |
| hawserclock: flow | 1 | 4363 | 72.7 |
| hawserclock: lane | 4 | 1431 to 1625 | 100.2 |
| hawserclock: logic | 1 | 72 | 1.2 |
| hawserclock: loop_gain | 4 | 552 to 558 | 37.0 |
| hawserclock: model | 4 | 97 to 110 | 6.8 |
| hawserclock: offset | 80 | 7 to 15 | 13.1 |
| hawserclock: steering | 4 | 1991 to 2169 | 136.0 |
| offset_crossings: offset | 80 | 7 to 24 | 11.5 |
| ring: ring | 4 | 142 to 149 | 9.7 |
| sum | | | 410.7 |

<!-- end of results -->

In the same run the offset row of the project's own at the fast, hot crossings (offset_crossings, `signoff/offset_crossings.toml`, 20 samples at each of x2, x3, x6 and x8 of doc/corners.md, schematic) read at most 13.75 mV at x3 against 18 mV. The lane at ss transistors, bcs passives, 1.14 V and 110 C (x5), run once outside CI on commit faa16fb with the receive path of this run, gave 0 errors in 264 bits and an eye of 213.7 mVppd and 0.968 UI at the pins (schematic, extracted ring).

### Rows of the project's own

These rows stand in the sign-off configuration beside the specification's and were met in the same run (extracted ring, schematic blocks).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| steering_overshoot (%) | at most 10 | 4.1 | 4.4 | 5.5 | 5.1 |
| peaking_db, small-signal loop from measured gains (dB) | at most 1 | 0.29 | 0.26 | 0.21 | 0.40 |
| clock_swing_low, vdd_clock 20 mV under vdd_tx (mVppd) | 360 to 440 | 403.7 | 393.6 | 395.7 | 412.4 |
| clock_swing_high, vdd_clock 20 mV over vdd_tx (mVppd) | 360 to 440 | 404.0 | 394.1 | 396.1 | 412.7 |

## Area

| Part | Area (um2) | Source |
|---|---|---|
| pll_ring, drawn | 25,924 (217.9 um by 119.0 um) | extracted layout, `signoff run signoff/ring.toml` |
| pll_loopfilter | 184,000 of MIM plates (272 pF integrating, 2 x 2.2 pF ripple) | estimated from the drawn sizes of the schematic |
| tx_replica compensation, data and clock replicas | 6,200 of MIM plates (2 x 4.7 pF) | estimated from the drawn size |
| clk_receiver and four pll_xorpd coupling capacitors | 1,090 of MIM plates | estimated from the drawn sizes |
| routed logic | 524,289 (core at 50% utilisation without ABC buffers, 16,880 cells) | routed core of the stock flow, flow bench of the clean-clone CI run of 2026-12-22 on commit 754775d (doc/logic.md, Flow) |

## Plots

| Plot | File | Source |
|---|---|---|
| channel loss | doc/plots/channel_loss.png | board model |
| eyes at the receive pins, ss_hot and ss_cold | doc/plots/eye_ss_hot.png, doc/plots/eye_ss_cold.png | lane bench of the CI run on commit 59d9f49, extracted ring, 276 and 260 bits |
| eye at the receive pins, tt | doc/plots/eye_tt.png | lane bench of the CI run on commit 59d9f49, extracted ring, 276 bits |
| bathtub at ss_cold | doc/plots/bathtub_ss_cold.png | link budget on a model run, estimate (doc/link-budget.md) |
| training trace at tt | doc/plots/training_tt.png | model bench of the CI run on commit 754775d |
| ring layout | doc/plots/ring_layout.png | GDS of `make layout` |
| jitter transfer at four corners | doc/plots/jitter_transfer.png | small-signal loop of the loop gain bench, extracted ring (doc/pll.md, Loop parameters) |
| steering step error, all 64 codes at tt | doc/plots/steering_dnl.png | two closed-loop sweep runs of 2026-12-22 and 2026-12-23, extracted ring, 300 ns a code (doc/steering.md, Sweep results) |
