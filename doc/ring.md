# Ring oscillator and slicer clock converter

## Ring structure

`pll_ring` is a four-stage differential CML ring. Stage k drives ph(k) and ph(k+4), so the eight phases are 45 degrees apart and ph0 to ph7 are in order of lag. Every stage has NMOS pairs at l=0.2u with rppd loads of about 0.95 kohm to vdd, and two tails. The slow pair takes the previous stage, and the fast pair takes the stage before that, which leads by a further 45 degrees. Moving tail current from the slow to the fast pair raises the frequency. The ring's inversion is made where the inputs wrap past stage 0 by taking the opposite phase.

| Port | Direction | Level | Function |
|---|---|---|---|
| vcp, vcn | in | about vdd/2 | differential control, vcp above vcn raises the frequency |
| b0 to b3 | in | CMOS | band, b0 is the LSB, a higher band is slower |
| ibias | in | 100 uA into the pin at tt | bias, scales as 1/R of rppd |
| ph0 to ph7 | out | CML | eight phases, ph(k) and ph(k+4) are one differential pair |
| vdd, vss | supply | 1.2 V | |

The stage tails are copies of two reference currents. Of ibias, 3/16 goes to the fast reference and 13/16 to the slow one when vcp equals vcn. The control voltages are not applied to a tailed pair, because a tail under a pair at vdd/2 has no headroom at ss_cold. Each of vcp and vcn drives its own source-degenerated NMOS, and a quarter of that current is added to one reference while a quarter-size replica of the opposite side subtracts from it. The two references therefore always sum to ibias. The product of stage current and load resistance does not depend on the corner, because ibias scales as 1/R. Each stage tail is eight times its reference, so a stage draws 800 uA at tt. When vcn is well above vcp the fast reference falls to zero, and the ring is then a plain four-stage ring at its lowest frequency.

## Band bank

Every phase carries a fixed cap_cmim of 236 fF and four switched ones of 37, 74, 148 and 296 fF for b0 to b3. The b0 step is made by two 74 fF capacitors in series, with the switch shorting the lower one. Each switch is an NMOS to vss. A weak PMOS keeper (w=0.3u, l=2u) on the same band bit holds the bottom node of an off capacitor at vdd, because a floating bottom node swings below ground and turns the off switch partly on. After power-up or a band change the keepers need about 15 ns to settle, and the phases are skewed by up to 10 ps until then.

## Results

All figures below come from transistor-level schematic runs of `pll_ring`, `cml2cmos` and `pll_xorpd` with the lane's load described under Benches, at vcp = vcn unless stated. The band table comes from the band bench, `signoff sim signoff/hawserclock.toml ring_band --corner C`, one corner a run, on 2026-12-21.

| Band | tt (MHz) | ss_hot (MHz) | ss_cold (MHz) | ff_cold (MHz) |
|---|---|---|---|---|
| 0 | 656.5 | 547.2 | 574.6 | 775.8 |
| 1 | 619.1 | 516.0 | 539.5 | 733.5 |
| 2 | 580.2 | 482.3 | 502.9 | 690.1 |
| 3 | 549.2 | 456.7 | 474.8 | 655.1 |
| 4 | 519.1 | 430.6 | 447.2 | 620.9 |
| 5 | 493.6 | 409.4 | 424.1 | 591.5 |
| 6 | 467.6 | 387.4 | 400.2 | 561.8 |
| 7 | 446.2 | 369.6 | 380.9 | 536.7 |
| 8 | 427.8 | 353.1 | 364.8 | 515.7 |
| 9 | 409.5 | 338.2 | 348.4 | 494.4 |
| 10 | 391.1 | 322.7 | 331.7 | 472.9 |
| 11 | 375.5 | 309.8 | 317.8 | 454.5 |
| 12 | 360.9 | 297.5 | 305.0 | 437.5 |
| 13 | 347.1 | 286.4 | 293.1 | 421.5 |
| 14 | 333.4 | 275.0 | 280.8 | 405.2 |
| 15 | 321.5 | 265.3 | 270.4 | 391.2 |

Every corner has a band within 2.4 % of 400 MHz, well inside the central half of the tuning range measured at tt (below). The band steps are monotonic at every corner and run from 7.3 % to 3.6 %. At ff_cold the slowest band is the only one below 400 MHz, so one band of margin is left at the slow end.

| Figure at the band nearest 400 MHz | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band | 10 | 5 | 6 | 14 |
| frequency (MHz) | 391.1 | 409.4 | 400.2 | 405.2 |
| high level (V) | 1.003 | 0.956 | 0.970 | 1.043 |
| low level (V) | 0.521 | 0.517 | 0.540 | 0.513 |
| common mode (V) | 0.760 | 0.733 | 0.753 | 0.775 |
| single-ended swing (V) | 0.482 | 0.439 | 0.430 | 0.530 |
| ring supply current (mA) | 4.51 | 3.74 | 3.60 | 5.53 |
| cml2cmos duty, worst of three (%) | 51.0 | 50.9 | 49.3 | 51.3 |
| cml2cmos delay, worst of three (ps) | 338 | 432 | 461 | 258 |

The levels are the extremes of ph0 over the last three periods. The swing is below the 0.55 V aimed for, because the load drop had to be cut to 0.77 V to keep the tails in saturation at ss_cold. The converter figures come from the same band runs, computed by the band post script's own measurement functions. Those runs end before the band keepers have settled, and each converter drives 53 fF.

Tuning at tt, band 10 (ring_tune, run 2026-12-21):

| vcp - vcn (V) | -0.6 | -0.3 | -0.1 | 0 | 0.1 | 0.3 | 0.6 |
|---|---|---|---|---|---|---|---|
| frequency (MHz) | 331.0 | 351.3 | 375.6 | 391.1 | 407.8 | 443.2 | 491.8 |

Kvco is 161 MHz/V at the centre. The range is -15.4 % and +25.8 % at plus or minus 0.6 V, and the curve is monotonic. The lower end approaches its limit, where the fast reference is empty. The least swing on the curve is 0.386 V, at +0.6 V. Kvco and the range were run at tt only.

Phase spacing at tt, band 10, measured from 28 ns to 40 ns after the keepers have settled (ring_phase, run 2026-12-21). The period is 2555 ps (391.3 MHz), so a period/8 is 319.4 ps, which becomes 312.5 ps at 400 MHz.

| Spacing | ph0-ph1 | ph1-ph2 | ph2-ph3 | ph3-ph4 | ph4-ph5 | ph5-ph6 | ph6-ph7 | ph7-ph0 |
|---|---|---|---|---|---|---|---|---|
| ps | 319.4 | 319.1 | 318.9 | 319.6 | 319.5 | 319.8 | 320.0 | 319.4 |

The worst spacing error is 0.56 ps. In the same run the worst converter duty is 50.80 % and its delay 339 ps. Before the keepers settle (the band runs, which end at 21 ns) the spacing error at the band nearest 400 MHz reaches 3.3 ps at tt and 5.8 ps at ss_cold. The phase bench was run at tt only.

Start-up at vcp = vcn, each corner at its band nearest 400 MHz (ring_start, `signoff sim signoff/hawserclock.toml ring_start --corner C --at bsel=N`, runs of 2026-12-21, schematic). Every case of every run ends in the correct mode. The settling time is the last time at which a half cycle of ph0 - ph4 peaks below 90 % of its final amplitude, and each case is judged over its last 5.5 periods.

| Run | Band | Frequency (MHz) | Judged from (ns) | Latest settling (ns) | Worst spacing error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 10 | 386.5 | 15.8 | 13.8 | 1.2 | 218 |
| ss_hot | 5 | 403.8 | 16.4 | 17.3 | -9.8 | 199 |
| ss_cold | 6 | 394.4 | 16.1 | 17.4 | -5.3 | 226 |
| ff_cold | 14 | 400.7 | 16.3 | 11.6 | -0.1 | 219 |

The frequency is that of the slowest of the five cases, and the CPU time is the user time of the sign-off command, ngspice included, on a shared machine. In every run the latest settling is that of the all-zero case, which starts the bias mirrors and the band keepers from zero as well. The other four cases settle within 8.3 ns. At ss_hot and ss_cold the all-zero case reaches 90 % of its amplitude about 1 ns after its window opens, and its worst spacing error (-9.8 ps at ss_hot) is the largest of these runs, still well under the 30 ps that the bench allows. No case held a common-mode or latched state.

## Headroom

The operating point of the loaded ring at ss_cold (1.14 V, -10 C, band 7, vcp = vcn) is the balanced point that every phase crosses, and it is where the tails have the least VDS.

| Device | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|
| slow tail (xmts0) | 0.232 | 0.124 | 0.108 |
| fast tail (xmtf0) | 0.251 | 0.124 | 0.127 |
| slow pair (xms0a) | 0.538 | 0.129 | 0.409 |
| fast pair (xmf0a) | 0.520 | 0.120 | 0.400 |
| control device (xmvp) | 0.416 | 0.150 | 0.266 |
| replica (xmsubf) | 0.305 | 0.151 | 0.154 |
| pmos copies (xmaddf, xmfixf) | 0.728 | 0.219 | 0.509 |

## Slicer clock converter

`cml2cmos` turns one ring phase pair into a full-swing clock for one slicer. A w=1u NMOS pair with a PMOS mirror load and an rppd tail of about 4 kohm drives an sg13g2_inv_1 and an sg13g2_inv_2. The output rises when inp - inn crosses zero going up. The block has no bias pin, so its tail current follows the ring common mode (38 uA at tt and 25 uA at ss_cold, at vcp = vcn in the operating point). At ss_cold every device of the converter has at least 0.26 V of VDS above VDSAT.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | ring phase pair, CML |
| out | out | CMOS clock, rises when inp - inn rises through zero |
| vdd, vss | supply | |

## Benches

Every bench places the ring with the lane's load on every phase: 16 cml2cmos inputs (eight converters each way per phase pair, standing for the slicer, demux and dummy converters of the lane), one pll_xorpd VCO input held at half weight, and the estimated clock wire. Each converter output carries 53 fF (a slicer clock pin of 33 fF at its worst corner and 20 fF of wire). Converters on one phase pair are one instance with `m`, except the three whose outputs are measured (c0, c4 and cd). The wire is the subcircuit `ring_wire` (benches/ring_wire.spice, 100 fF a phase), which the lane and every clock deck place as well. The ring has its own supply source so that its current is measured apart from the converters. The decks only write waveforms, and `benches/ring_measure.py` computes every figure from them and fails on a missing, short or garbled file, a ring that does not run, or phases out of order.

| Bench | Deck | Post script mode | Figures |
|---|---|---|---|
| band table | benches/ring_band.spice | band | freq_mhz_b0 to freq_mhz_b15, band_step_max_pct, band_step_min_pct, band_nearest, band_nearest_offset_pct (from 400 MHz), and high_v, low_v, cm_v, swing_v, ring_ma at band_nearest |
| tuning curve | benches/ring_tune.spice | tune | freq_mhz_centre, kvco_mhz_per_v (fit over vcp - vcn from -0.1 V to 0.1 V), tune_low_pct and tune_high_pct (at -0.6 V and 0.6 V), tune_least_step_mhz, freq_mhz_vd_* |
| phase spacing and converter | benches/ring_phase.spice | phase | spacing_ps_01 to spacing_ps_70, phase_error_ps (worst spacing error from a period/8), c2c_duty_pct (worst of three converters), c2c_delay_ps, levels |
| start-up | benches/ring_start.spice | start | start_worst_ns, start_cases, start_freq_mhz |

The band deck runs 16 transients of 21 ns, and at vcp = vcn it needs no parameter. The tuning, phase and start-up decks take the band from the parameter `bsel` (10 by default, the typical band), which can be set per corner with `--at bsel=N`. A bench entry looks like this:

    [[bench]]
    name = "ring_band"
    deck = "benches/ring_band.spice"
    post = "python3 benches/ring_measure.py band"

with `pll_ring`, `cml2cmos` and `pll_xorpd` among the cells. The start-up deck begins from five states: two seeded random sets of phase voltages, every phase high, the half-high pattern that a latched ring would hold, and every node at 0 V with the supply on (`uic`), and runs each for 30 ns. The post script measures the period of each case from its last rising crossings of ph0 - ph4 and judges the last 5.5 periods of the run, so that the window holds four whole periods at any band. Each case must end in the correct mode, with a settled period and every spacing error under 30 ps in that window. A case with fewer than four rising crossings over the whole run fails as a ring that is not running, and a run shorter than its window fails with its own message. start_worst_ns is the latest time at which the ph0 - ph4 swing stays within 90 % of its final value, and start_freq_mhz is the frequency of the slowest case. Each corner is run at its band nearest 400 MHz with `--at bsel=N` (6 at ss_cold, 14 at ff_cold, 5 at ss_hot and 10 at tt).
