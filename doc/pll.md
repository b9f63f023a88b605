# Clock path PLL

The receive clock comes from a PLL that locks the eight-phase CML ring (pll_ring) to the forwarded 400 MHz clock. Four XOR phase detectors compare the received clock with ring phases 0 to 3. Every detector runs at a constant tail current at every code, folds its own output currents into NMOS diodes near ground, and copies them into the charge pump through eight weighted mirror units. Eight units are on across all four detectors. The loop settles where the weighted sum of the detector currents is zero, so moving a unit from one detector to its neighbour moves the lock phase between the two quadrature points 45 degrees apart. Because the code only weights the outputs, the detector curves do not move with the code and the lock phase steps the same way at every code. The 6-bit steer code covers the whole 2.5 ns period in 64 steps of about 39 ps, and no phase interpolator sits in the clock path. The technique follows Prete et al., "A 100mW 9.6Gb/s Transceiver in 90nm CMOS for Next-Generation Memory Interfaces", ISSCC 2007, section on the CDR.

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

The detector is a Gilbert quad with an AC-coupled reference pair under it. The ring phases drive the upper quad directly. A second 0.55 V CML level stacked under the quad leaves no headroom at 1.14 V, so the reference is coupled through 150 fF into the lower pair and rebiased 0.48 V (at tt) above the tail mirror gate through 100 kohm of rppd, which keeps the four detectors from loading the clock receiver. The quad devices are 8u/0.2u, because at l=0.13u their threshold at ss_cold leaves the common source node (da) too low for the tail and the reference pair. The tail is one 40 uA mirror that never switches.

The quad outputs (same, diff) are folded inside the detector. PMOS sources (about 55 to 60 uA at tt) hold them about 0.3 V below vdd through PMOS cascodes, and the remainder (the source current less the quad current, 24 uA at tt with that quad side fully on) enters an NMOS diode near ground on each side. Each diode drives eight mirror units of a quarter of its size, and the thermometer lines w0 to w7 switch the units on in their drains. A unit that is off carries no current and does not disturb the diode, so the tail, quad and fold currents are the same at every code. NMOS switches driven by sign and its inverse route the summed units to ip and in. They sit near 0.25 V, where a gate at vdd gives them about 0.9 V of drive. The fold inverts the quad current, so same goes to ip while sign is low, which keeps the loop sign that the detector had before its outputs were folded.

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

The detectors' weighted units sink into ip and in, which are the sources of two NMOS cascodes (128u/2u) whose drains are vcp and vcn. The cascodes hold ip and in at 0.24 to 0.28 V and pass the sum of the unit currents to the outputs. Cascoded PMOS sources, set by the common-mode feedback, return the mean, so the differential current into the loop filter equals the differential detector current. Both output paths are cascoded and the NMOS side is 2 um long, because the output conductance at the ends of the tuning range is the differential error current that the detectors must cancel at lock.

The cascode gates are a diode at the density of the cascodes plus a drop across rppd carried by an ibias copy (0.26 to 0.29 V for the NMOS side, 0.24 to 0.27 V for the PMOS side). Because ibias scales as 1/R of the kit rppd, the drops move little with the resistor corner, and because each diode matches its cascode, the device under the cascode keeps about the same VDS when hot as when cold (0.22 V for the PMOS sources at ss). The drops are set so that the two devices of each side have about equal margins over VDSAT at 1.14 V and 110 C, where the room is least. The PMOS cascodes are 256u/0.5u and the sources 128u/0.25u a side, which is four times the W/L of 64u/0.5u in the same gate area.

The common-mode feedback has no DC path between vcp and vcn. Each output drives its own NMOS degenerated by 7.9 kohm of rppd, and the two drain currents are summed in a PMOS diode. Two matched devices at vref (vdd/2 from an rppd divider) draw the reference current from the cmfb node, and a copy of four fifths of the sensed sum is fed back into it, so the cmfb diode carries the reference current less four fifths of the sum. A rising common mode therefore lifts cmfb and cuts the sources. The sense mirror is at l=0.5u and the sources at l=0.25u, because the gate capacitance on cmfb sets the second pole of the common-mode loop. At l=1u the loop rang near 22 MHz, and the wider sources needed for headroom at 110 C raised the decay per cycle to 0.249 at l=0.5u.

| Port | Direction | Description |
|---|---|---|
| ip, in | in | low-impedance current inputs near 0.25 V, sunk by the detectors |
| ibias | in | 100 uA at tt sourced into the pin |
| vcp, vcn | out | differential control of the ring, common mode near vdd/2 |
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

Bits 5 to 3 of the steer code s pick the sector q and bits 2 to 0 the weight f. Virtual detector v (0 to 7) is detector v mod 4 with its sign high when v is 4 or more, so it compares the reference with ring phase v. Sector q uses virtual detectors q and q + 1 (mod 8) with 8 - f and f units on each side. A detector without units has its sign low. Every code turns on eight units, and each step moves one unit to the next virtual detector, including the step from 63 to 0. The decoder is hawserclock.codes (steer_lines, deemph_lines), and benches/pll_steer.spice makes the same 36 lines from a steer parameter in ngspice. A test checks the two against each other for all 64 codes.

A state with no unit on anywhere never comes from the decoder, and it must not be applied. With every unit off the pump has no sink and its outputs float towards vdd, and a code applied afterwards pulls the common mode far below its range before the common-mode loop recovers. The logic must therefore hold a valid code (code 0 after reset) whenever the pump is biased.

## Loop parameters

The loop gain is set by the detector gain, the filter and the ring gain. The charge pump passes the differential detector current to the filter at a gain of one. The filter is unchanged (2.4 kohm, 22.7 pF, 1.1 pF of differential ripple capacitance). The loop does not meet its aim of 60 degrees of margin and at most 10% overshoot of a one-code step, because the detector and ring control paths lag far more than the first computation assumed.

| Quantity | Value | Source |
|---|---|---|
| detector gain | 28.8 uA/rad (0.0725 uA/ps) at code 0 | pll_detector development run, tt |
| detector path response | the pump current (mean over a period) reaches 17%, 55%, 81% and 88% of a 40 ps phase step 3.75, 6.25, 10 and 12.5 ns after it | development run (a), tt |
| ring gain Kvco | 175 MHz/V at band 10 near vcp - vcn = 80 mV | steering tune runs and development run (b), tt |
| ring control path response | the ring frequency reaches about 63% of a 40 mV step 5 ns after it and 90% after 8 ns | development run (b), tt |
| lag model | poles at 32 MHz and 40 MHz and 2.5 ns of delay, chosen to match the two responses roughly | computed |
| crossover, phase margin | 10.1 MHz, 24 degrees | computed with the lag model |
| step overshoot | 69% computed, 59% to 72% of a one-code step in the steering bench at four corners | computed, and steering bench of 2026-12-21 |

Development run (a) is the deck of benches/pll_detector.spice with code 0 and the ring phase stepped from 625 ps to 665 ps at 20 ns, with the pump current read through the 0 V source across the filter. Development run (b) is the ring alone with the steering bench's lane load at band 10, with vcp - vcn stepped from 80 mV to 120 mV at 14 ns. Both were run on 2026-12-21 at tt on the schematics.

The computation takes the loop gain Kpd (R + 1/sC) in parallel with the differential ripple capacitance, times 2 pi Kvco / s, times the lag model. The earlier table left out the detector and ring lags and gave 65 degrees at 10.3 MHz. The lag is about 40 degrees at 10 MHz and 60 degrees at 15 MHz. The detector part most likely comes from the fold diodes, which carry about 30 uA into 16u/2u devices and eight units of the same size, and the ring part from the degenerated control devices and the mirrors into the stage tails. Neither has been isolated.

With this lag no series R and C filter of up to 120 pF gives less than about 20% overshoot, and a margin of 60 degrees would need a crossover near 5 MHz with a zero near 0.5 MHz (about 1.1 kohm and 300 pF). A filter of 4.0 kohm, 45.4 pF and 0.55 pF (zero at 0.9 MHz, crossover about 15 MHz) was tried in the steering bench at tt and did not settle (see the failure notes). A well-damped loop near 12 MHz needs a faster detector output or ring control path, or a lower pump gain with a larger capacitor.

Hold shorts vcp to vcn through the switch, so the ring sees its band centre at once, and the integrating capacitor empties through the 2.4 kohm in a time constant of about 55 ns.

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
| pump_ncascode_margin_v, pump_source_margin_v, pump_pcascode_margin_v | least VDS - VDSAT of the NMOS cascodes, the PMOS sources and the PMOS cascodes |
| pump_source_ua | current of one PMOS source at vcp = vcn |
| pump_cm_step_mv, pump_cm_decay | common-mode shift after the 5 uA step, and the decay per cycle |

VDSAT is the vdss of the PSP model. Results (schematic, `signoff sim signoff/hawserclock.toml pump_dc --corner C`, run on 2026-12-21 with the pump resized for 110 C):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| pump_error_ua | 0.146 | 0.135 | 0.124 | 0.169 |
| common mode (V) | 0.618 to 0.621 | 0.584 to 0.587 | 0.570 to 0.574 | 0.658 to 0.659 |
| outputs (V) | 0.518 to 0.718 | 0.484 to 0.684 | 0.470 to 0.670 | 0.558 to 0.758 |
| pump_unit_margin_v | 0.115 | 0.071 | 0.120 | 0.139 |
| pump_ncascode_margin_v | 0.131 | 0.079 | 0.115 | 0.168 |
| pump_source_margin_v | 0.099 | 0.067 | 0.108 | 0.116 |
| pump_pcascode_margin_v | 0.136 | 0.093 | 0.151 | 0.157 |
| pump_source_ua | 67.9 | 57.5 | 50.9 | 84.2 |
| pump_cm_step_mv | 5.91 | 7.23 | 6.73 | 5.03 |
| pump_cm_decay | 0.105 | 0.099 | 0.086 | 0.112 |

Every stacked device keeps 0.1 V over VDSAT at ss_cold and ff_cold across the sweep. At tt the PMOS sources have 0.099 V, because the drops are set for 1.14 V and 110 C. At ss_hot the least margin is 0.067 V (PMOS source), against 0.054 V before the resizing, and 0.1 V cannot be reached there with two devices on each side of the outputs, because the model's VDSAT does not fall below about 0.13 V at 110 C (see the failure note on pll_chargepump headroom at 110 C). The error stays under 0.2 uA at every corner, which the detectors cancel with about 2 ps of static phase at 0.0725 uA/ps. The decay per cycle is at most 0.112 at these corners and 0.155 at the crossings (see the page on crossed corners). The ring's control inputs are not in this bench, and their gate load (about 10 fF a side) is small against the 2.2 pF ripple capacitors.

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
