# Clock path PLL

The receive clock comes from a PLL that locks the eight-phase CML ring (pll_ring) to the forwarded 400 MHz clock. Four XOR phase detectors compare the received clock with ring phases 0 to 3, and their output currents add at the charge pump input. Each detector has a tail of eight 5 uA units, and only eight units are on across all four detectors. The loop settles where the weighted sum of the detector currents is zero, so moving units from one detector to its neighbour moves the lock phase between the two quadrature points 45 degrees apart. The 6-bit steer code covers the whole 2.5 ns period in 64 steps of about 39 ps, and no phase interpolator sits in the clock path. The technique follows Prete et al., "A 100mW 9.6Gb/s Transceiver in 90nm CMOS for Next-Generation Memory Interfaces", ISSCC 2007, section on the CDR.

All figures on this page are schematic figures from ngspice with the kit models. None comes from an extracted layout.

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

The detector is a Gilbert quad of minimum-length NMOS devices. The ring phases drive the upper quad directly. A second 0.55 V CML level stacked under the quad leaves no headroom at 1.14 V, so the reference is ac coupled (150 fF) into the lower pair and rebiased 0.35 V above the tail mirror gate through 100 kohm of rppd. The 100 kohm value keeps the four detectors from loading the clock receiver (see the failure notes). The tail is eight 5 uA units, each a long NMOS mirror device with a switch driven by one line of the thermometer w0 to w7. PMOS switches driven by sign and its inverse route the two quad outputs to ip and in, because the charge pump holds those nodes about 0.25 V below vdd, where an NMOS switch is barely on.

The outputs are currents drawn from the charge pump input. With every unit on, the differential current (ip minus in) is a triangle in the phase between the reference and the ring phase, and it crosses zero where the two are in quadrature.

| Port | Direction | Description |
|---|---|---|
| refp, refn | in | clk_receiver outputs |
| vcop, vcon | in | ring phase j and j + 4 |
| w0 to w7 | in | CMOS thermometer, one line a 5 uA unit |
| sign | in | CMOS, high swaps ip and in |
| ibias | in | 100 uA at tt sourced into the pin |
| ip, in | out | currents drawn from the charge pump input |
| vdd, vss | supply | |

### pll_chargepump

The charge pump has a folded input. PMOS sources of 60 uA hold ip and in about 0.25 V below vdd through PMOS cascodes, so the detectors see a low impedance. The folded currents (60 uA minus the detector current) enter NMOS diodes, and NMOS copies at twice that current sink from vcp and vcn. PMOS sources, set by the common-mode feedback, return the mean, so the differential current into the loop filter equals ip minus in. The common-mode feedback compares the mean of vcp and vcn with vdd/2 from an rppd divider. Its reference pair drives a PMOS diode, so a rising common mode lifts the gate of the sources and cuts them. The diode keeps that node fast, and the pole at vcp and vcn, set by the 2.2 pF ripple capacitors, is the dominant one of the common-mode loop. The output stage is sized to swing vdd/2 plus or minus 0.15 V at ss_cold, which covers the ring tuning. That range has not been simulated yet. At tt the common mode settles at 0.55 V, 45 mV below vdd/2, because the sensing pair and the diode give the common-mode loop a gain of only a few.

| Port | Direction | Description |
|---|---|---|
| ip, in | in | low-impedance current inputs, about vdd minus 0.25 V |
| ibias | in | 100 uA at tt sourced into the pin |
| vcp, vcn | out | differential control of the ring, common mode vdd/2 |
| vdd, vss | supply | |

### pll_loopfilter

The filter is a series rppd resistor and cap_cmim capacitor between vcp and vcn, split as 1.2 kohm on each side of a 22.7 pF capacitor (three 70 um by 72 um plates, 15,100 um2). A 2.2 pF capacitor from each side to vss suppresses the detector ripple at 800 MHz and sets the common-mode pole. A transmission gate of kit devices shorts vcp to vcn while hold is high, which sets the ring to its band centre for the frequency count and discharges the integrating capacitor through the 2.4 kohm in about 55 ns.

| Port | Direction | Description |
|---|---|---|
| vcp, vcn | in/out | control voltage |
| hold | in | CMOS, high shorts vcp to vcn |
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

Bits 5 to 3 of the steer code s pick the sector q and bits 2 to 0 the weight f. Virtual detector v (0 to 7) is detector v mod 4 with its sign high when v is 4 or more, so it compares the reference with ring phase v. Sector q uses virtual detectors q and q + 1 (mod 8) with 8 - f and f units. A detector without units has its sign low. Every code turns on eight units, and each step moves one unit to the next virtual detector, including the step from 63 to 0. The decoder is hawserclock.codes (steer_lines, deemph_lines), and benches/pll_steer.spice makes the same 36 lines from a steer parameter in ngspice. A test checks the two against each other for all 64 codes.

## Loop parameters

The loop gain is set by the detector gain, the filter and the ring gain. The charge pump passes the differential detector current to the filter at a gain of one. The ring figures below were measured on an earlier revision of the ring schematic, and the crossover and margin must be recomputed with the ring gain of the current one.

| Quantity | Value | Source |
|---|---|---|
| detector gain, eight units | 24.5 to 29.4 uA/rad near lock (25.5 uA/rad for an ideal triangle of 40 uA) | pdcurve development run, tt |
| ring gain Kvco | 151 MHz/V below and 174 MHz/V above band centre, band 8 | vco development run, tt, 16 converter inputs and 100 fF a phase |
| band 8 centre | 371.5 MHz at vcp = vcn | vco development run, tt |
| filter | 2.4 kohm, 22.7 pF, 1.1 pF differential ripple capacitance | schematic |
| zero | 2.9 MHz | computed |
| crossover | 10.3 MHz | computed with 27 uA/rad and 162 MHz/V |
| phase margin | 65 degrees | computed, same values |
| closed-loop bandwidth | 14.8 MHz, 1.6 dB of peaking | computed, same values |

The computation takes the continuous-time loop gain Kpd (R + 1/sC) in parallel with the differential ripple capacitance, times 2 pi Kvco / s. At 400 MHz the sampling delay of the detectors is well below the crossover period and is left out.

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

## Results

The runs below are development runs at tt of the lock bench deck with the parameters shown, each 160 ns long and started with vcp = vcn and the ring at phase0 = 0, which put ph0 about 750 ps after the reference and far from lock. Neither run settled to 5 ps within 160 ns, so the post script failed on both, and the figures were read from the same data with the same functions.

| Run | steer | band | ph0 lock phase at 160 ns | still moving | static_error_ps | lock_vdiff_mv |
|---|---|---|---|---|---|---|
| lock_b10 | 0 | 10 | 2250.0 ps | -1.3 ps a period | 160 | 60.7 |
| lock_b10s32 | 32 | 10 | 989.0 ps | -0.5 ps a period | 122 | 56.3 |

The ring runs at 400.4 MHz at the end of lock_b10. Code 32 selects the same detector as code 0 with its sign high, and its lock phase lies 1261 ps from that of code 0, against 1250 ps expected. The lock phase of ph0 falls as the code rises, because virtual detector v compares the reference with ph(v), which lags ph0 by v times 312.5 ps. A steering measurement must therefore take the reference against ph0 to see forward steps.

Both runs show a static phase error of about 120 ps against exact quadrature at the detector inputs. It is common to every code and so moves all lock phases together, but its cause has not been isolated.

A hold check ran for 30 ns with hold high and then released (lock_s36, band 7, on an earlier revision of the ring schematic). Under hold, vcp minus vcn averaged 0.66 mV with at most 9.4 mV, and the ring ran at 571 MHz, its band centre in that revision. After release the ring stayed 170 MHz off 400 MHz, so the loop did not lock, as expected for a wrong band.

The 8-code spread, the other corners and the headroom of the detector and charge pump at ss_cold have not been run. A lock run costs about 6.5 CPU seconds a simulated ns, mostly in the 64 cml2cmos loads.
