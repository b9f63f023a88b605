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

The stage tails are copies of two reference currents, which together carry four times ibias. At vcp = vcn the fast reference takes 3/16 of that (75 uA at tt) and the slow one 13/16 (325 uA). The control voltages are not applied to a tailed pair, because a tail under a pair at vdd/2 has no headroom at ss_cold. Each of vcp and vcn drives its own source-degenerated NMOS, whose full current is copied into one reference while an equal replica of the opposite side subtracts from it. The two references therefore always sum to four times ibias. The product of stage current and load resistance does not depend on the corner, because ibias scales as 1/R. Each reference is a diode of half the size of one stage tail, so every tail carries twice its reference and a stage draws 800 uA at tt. The 2:1 ratio puts the pole of the tuning mirrors near 200 MHz (see Benches), where a ratio of 8:1 left it at 52 MHz, the largest lag in the loop that could be removed. The diodes are drawn in 2.5 um fingers, because diodes in the 5 um fingers of the tails set 11 % less tail current (schematic, tt). When vcn is well above vcp the fast reference falls to zero, and the ring is then a plain four-stage ring at its lowest frequency.

## Band bank

Every phase carries a fixed cap_cmim of 152 fF (10 um by 10 um) and four switched ones of 37, 74, 148 and 296 fF for b0 to b3. The b0 step is made by two 74 fF capacitors in series, with the switch shorting the lower one. Each switch is an NMOS to vss. A weak PMOS keeper (w=0.3u, l=2u) on the same band bit holds the bottom node of an off capacitor at vdd, because a floating bottom node swings below ground and turns the off switch partly on. After power-up or a band change the keepers need about 15 ns to settle, and the phases are skewed by up to 10 ps until then. The fixed capacitor was cut from 236 fF to 152 fF once the drawn ring had been extracted, because the layout adds about 90 fF of wiring a phase (see Layout).

## Results

All figures below come from transistor-level schematic runs of `pll_ring`, `cml2cmos` and `pll_xorpd` with the lane's load described under Benches, at vcp = vcn unless stated. They were run with the earlier fixed capacitor of 236 fF and have not been repeated with 152 fF, so their bands are those of that schematic. The band table comes from the band bench, `signoff sim signoff/hawserclock.toml ring_band --corner C`, one corner a run, on 2026-12-21.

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

Phase spacing of the free ring at tt, band 10, measured from 28 ns to 40 ns after the keepers have settled (the free-ring deck, since renamed `ring_free`, run 2026-12-21). The period is 2555 ps (391.3 MHz), so a period/8 is 319.4 ps, which becomes 312.5 ps at 400 MHz.

| Spacing | ph0-ph1 | ph1-ph2 | ph2-ph3 | ph3-ph4 | ph4-ph5 | ph5-ph6 | ph6-ph7 | ph7-ph0 |
|---|---|---|---|---|---|---|---|---|
| ps | 319.4 | 319.1 | 318.9 | 319.6 | 319.5 | 319.8 | 320.0 | 319.4 |

The worst spacing error is 0.56 ps. In the same run the worst converter duty is 50.80 % and its delay 339 ps. Before the keepers settle (the band runs, which end at 21 ns) the spacing error at the band nearest 400 MHz reaches 3.3 ps at tt and 5.8 ps at ss_cold. The free-ring deck was run at tt only on the schematic. The spacing of the locked ring is given under Phase spacing in lock.

Start-up at vcp = vcn, each corner at its band nearest 400 MHz (ring_start, `signoff sim signoff/hawserclock.toml ring_start --corner C --at bsel=N`, runs of 2026-12-21, schematic). Every case of every run ends in the correct mode. The settling time is the last time at which a half cycle of ph0 - ph4 peaks below 90 % of its final amplitude, and each case is judged over its last 5.5 periods.

| Run | Band | Frequency (MHz) | Judged from (ns) | Latest settling (ns) | Worst spacing error (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 10 | 386.5 | 15.8 | 13.8 | 1.2 | 218 |
| ss_hot | 5 | 403.8 | 16.4 | 17.3 | -9.8 | 199 |
| ss_cold | 6 | 394.4 | 16.1 | 17.4 | -5.3 | 226 |
| ff_cold | 14 | 400.7 | 16.3 | 11.6 | -0.1 | 219 |

The frequency is that of the slowest of the five cases, and the CPU time is the user time of the sign-off command, ngspice included, on a shared machine. In every run the latest settling is that of the all-zero case, which starts the bias mirrors and the band keepers from zero as well. The other four cases settle within 8.3 ns. At ss_hot and ss_cold the all-zero case reaches 90 % of its amplitude about 1 ns after its window opens, and its worst spacing error (-9.8 ps at ss_hot) is the largest of these runs, still well under the 30 ps that the bench allows. No case held a common-mode or latched state.

## Headroom

The operating point of the ring at ss_cold (1.14 V, -10 C, band 7, vcp = vcn) is the balanced point that every phase crosses, and it is where the tails have the least VDS. The table holds the schematic with 2:1 tuning mirrors and both control inputs at 0.56 vdd, the pump's common mode (development run of 2026-12-22, one operating point in ngspice, commit aa6d33a). The phase loads carry no DC current, so the operating point is that of the loaded ring.

| Device | VDS (V) | VDSAT (V) | Margin (V) |
|---|---|---|---|
| slow tail (xmts0) | 0.233 | 0.124 | 0.109 |
| fast tail (xmtf0) | 0.252 | 0.124 | 0.128 |
| slow pair (xms0a) | 0.538 | 0.128 | 0.410 |
| fast pair (xmf0a) | 0.520 | 0.120 | 0.400 |
| diodes (xmfast, xmslow) | 0.412 | 0.119 | 0.293 |
| control device (xmvp) | 0.347 | 0.165 | 0.182 |
| replica (xmsubf) | 0.267 | 0.166 | 0.101 |
| reference copy (xmfixf) | 0.728 | 0.225 | 0.503 |
| control copy (xmaddf) | 0.728 | 0.207 | 0.521 |

The replica has the least margin outside the tails. Its VDS and VDSAT are those of the 8:1 design within 1 mV in the same run, because the replica keeps its current density and its drain sits on the same diode voltage.

## Layout

`layout/pll_ring.tcl` draws the ring in Magic from the kit's own device generators (`sg13_lv_nmos`, `sg13_lv_pmos`, `rppd` and `cap_cmim`) and routes it with wires and vias placed by the script itself. `make layout` runs it in batch mode and writes `build/layout/pll_ring.gds`, after `layout/extblock.py` has added the EXTBlock layer that Magic leaves out of every rppd. `signoff/ring.toml` checks this GDS with the kit's KLayout DRC deck and with Magic and netgen for LVS, and simulates the extracted netlist (capacitance only). In the run of 2026-12-22 on commit e26e869, with the 2:1 tuning mirrors and the ring bench locked (`make layout`, then `signoff run signoff/ring.toml -j 2 --out /tmp/hc/main/ringso`, verdict pass), DRC found no violation, LVS matched, the phase spacing row was met at four corners with the ring locked (0.588 ps at ss_cold to 0.696 ps at ss_hot, 10 ps allowed), and the planted missing via (`tests/faults/ring_via_missing.patch`) failed LVS. The four locked runs took 135 to 158 CPU s each for 186 simulated ns (0.73 to 0.85 CPU s a simulated ns), with the load average between 5.2 and 6.9. The same sign-off run on commit aa6d33a, before the ring bench was locked, matched 180 devices and 17 ports in LVS and took 125 s of user time.

![pll_ring layout](plots/ring_layout.png)

### Floorplan

The block is 217.9 um wide and 119.0 um high (25,924 um2). The bias block fills the left 76 um, and the four stages follow at a pitch of 35 um. Every stage is drawn by the same procedure, shifted by its pitch. Stage k drives ph(k) from its left half and ph(k+4) from its right half, and the four pair devices sit symmetrically about the stage centre.

| Row | Height (um) | Contents |
|---|---|---|
| vss rail | 0.6 | substrate tie under a Metal3 rail |
| tails | 5, 12, 19 | the slow tail as two devices of 26 fingers, then the fast tail, with their gates on Metal3 lines that run from the bias block across every stage |
| pairs | 27 | slow a, fast a, fast b and slow b, with a substrate tie 3.6 um below |
| phase bus | 31.5 to 39.9 | ph0 to ph7 on Metal3, 1.2 um apart, with a vss shield between every two tracks and outside the outer ones |
| loads | 45.8 | the rppd loads of ph(k) and ph(k+4) |
| rails | 50.8, 53.3 | vdd, then the bank's vss on a substrate tie |
| switches | 56.3 | four band switches a phase, with b0 to b3 on Metal3 lines above them |
| keepers | 61.4 | one n-well across the block, tied to vdd at 63.4 |
| capacitors | 65.8 to 119.2 | a 17.5 um column a phase holding b3, b2, b1 beside the upper b0 capacitor, the lower b0 capacitor and the fixed one |

Each phase reaches its load, its capacitor column and the pair gates of the two following stages on Metal4 drops from its track. The capacitor tops of a phase share one TopMetal1 strip, and every bottom plate goes down to its switch on Metal4. In the bias block the NMOS row lies under twelve Metal3 lines that carry its nets, the PMOS row above them sits in its own n-well, and the four degeneration resistors stand upright above the bank rails. The slow diode (52 fingers of 2.5 um) has a row of its own above the n-well, and its source goes up to the bank's vss rail on Metal4.

| Port | Edge | Layer |
|---|---|---|
| ph0 to ph7 | right, in order from the bottom | Metal3 |
| vcp, vcn, ibias, b0 to b3, vdd, vss | left | Metal3 |

Parallel devices of the schematic are drawn as fingers of one generated device with the same total width, and LVS merges them. A device of m=16 and w=1u has 16 fingers of 1 um, a pair of w=48u and ng=12 has 12 fingers of 4 um, and the slow tail (w=5u, m=52) is two devices of 26 fingers. The resistors are drawn with `bar 0` and no guard ring. vss is the only net that taps the substrate.

### Phase loads

The extraction of 2026-12-21 (`signoff extract signoff/ring.toml pll_ring`) gives the following wiring capacitance on each phase, coupling to every other net included. The schematic has no wire inside the ring, so all of it is load that the schematic runs do not see.

| Phase | ph0 | ph1 | ph2 | ph3 | ph4 | ph5 | ph6 | ph7 |
|---|---|---|---|---|---|---|---|---|
| wiring (fF) | 86.9 | 87.8 | 88.2 | 88.5 | 89.0 | 89.1 | 89.3 | 89.1 |

Of the 87.8 fF of ph1, 53.2 fF goes to vss (its shielded track, the drops, the bank wiring and the capacitor strip), 16.3 fF to the two tail nodes of its stage, where the drain and source straps of the pair run side by side, and 3.4 fF to ph4, whose gate line crosses the drain drop of the same pair. Every phase sees the same pattern within 2.4 fF. The whole block carries 1905.8 fF of wiring (pll_ring.wiring_fF, sign-off run of 2026-12-22). The phase figures above come from the extraction of 2026-12-21, before the tuning mirrors were redrawn. The stages were not changed, and the extra wiring lies in the bias block.

`ring_wire` adds 100 fF a phase for the route from the ring to the slicer clock converters. The phase ports sit on the right edge of the ring, and the tracks inside it, about 140 um a phase, are part of the extracted figures above. No part of `ring_wire` lies inside the ring, so it stays as it is in every deck.

### Extracted against schematic

With the earlier fixed capacitor of 236 fF the extracted ring ran 11.4 to 16.4 % slower than the schematic in the same band. At tt in band 10 it ran at 342.8 MHz against 391.3 MHz (runs of 2026-12-21, `signoff run signoff/ring.toml` and `signoff sim signoff/ring.toml ring --corner tt --schematic --at bsel=10`), and the band nearest 400 MHz fell to 6, 2, 3 and 11 at tt, ss_hot, ss_cold and ff_cold. The fixed capacitor was therefore cut to 152 fF, which moves 400 MHz about two bands towards the slow end.

The band table of the drawn ring comes from the band bench on the extracted netlist (capacitance only), run with a copy of the hawserclock configuration that adds `pll_ring` as a `[[cell]]` with `layout = "build/layout/pll_ring.gds"` and `parasitics = "c"`, at tt on 2026-12-21. Like the schematic table it runs 16 transients of 21 ns. The schematic column is the same bench on the schematic with 152 fF (`signoff sim signoff/hawserclock.toml ring_band --corner tt`, same day), in which band 12 is the nearest to 400 MHz.

| Band | schematic, tt (MHz) | extracted, tt (MHz) |
|---|---|---|
| 0 | 761.9 | 600.3 |
| 1 | 714.2 | 566.9 |
| 2 | 663.8 | 539.8 |
| 3 | 625.3 | 511.8 |
| 4 | 586.6 | 485.1 |
| 5 | 554.8 | 462.3 |
| 6 | 522.6 | 444.0 |
| 7 | 496.5 | 424.6 |
| 8 | 473.4 | 406.9 |
| 9 | 451.5 | 390.1 |
| 10 | 429.4 | 376.5 |
| 11 | 410.9 | 362.0 |
| 12 | 393.4 | 348.6 |
| 13 | 377.6 | 336.3 |
| 14 | 361.5 | 326.0 |
| 15 | 347.6 | 315.1 |

In the extracted ring band 8 is the nearest to 400 MHz, 1.7 % above it, and the extracted ring runs 9.3 % (band 15) to 21.2 % (band 0) slower than the schematic in the same band. The steps are monotonic and run from 5.9 % to 3.1 %. At band 8 the swing is 0.478 V and the ring current 4.51 mA. The run cost 1618 s of user time, so the table was run at tt only.

Until the locked bench (Phase spacing in lock), the `ring` bench of `signoff/ring.toml` ran each corner at the band below with the ring free at vcp = vcn, and failed when its band was more than 5 % from 400 MHz unless the band was given with `--at bsel=N`. Each run simulated 40 ns and measured the last 12 ns, after the band keepers had settled. The bands at ss_hot, ss_cold and ff_cold were chosen from their offsets to tt in the runs with 236 fF (about -4, -3.3 and +5 bands). Each frequency below is nearer to 400 MHz than half the step between the same bands in the tt table, so each band is taken as the nearest at its corner, although its neighbours were not run there. The figures come from the sign-off run above.

| Figure, extracted | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band | 8 | 4 | 5 | 13 |
| frequency (MHz) | 407.4 | 407.3 | 402.0 | 405.5 |
| offset from 400 MHz (%) | 1.84 | 1.82 | 0.50 | 1.37 |
| spacing error (ps) | 1.01 | 2.85 | 2.59 | 0.34 |
| swing (V) | 0.475 | 0.440 | 0.423 | 0.523 |
| ring current (mA) | 4.93 | 4.11 | 3.96 | 6.03 |
| cml2cmos duty, worst of three (%) | 50.83 | 50.68 | 49.49 | 51.31 |
| ngspice CPU (s) | 24.0 | 24.8 | 25.1 | 26.5 |
| CPU per simulated ns (s) | 0.60 | 0.62 | 0.63 | 0.66 |

The spacing error is the largest absolute error of the eight spacings from a period/8, and the row allows 10 ps. At ss_hot band 4 leaves four faster bands, and at ff_cold band 13 leaves two slower ones. The extracted deck carries 663 wiring capacitors, and its 692 MOS lines reach ngspice as 103 after the fingers are merged. The CPU figures are the ngspice time printed by the bench (cpu_s) on a shared machine. Against the run of 2026-12-21 with 8:1 tuning mirrors, every frequency moved by 0.13 % or less and every spacing error by 0.06 ps or less. The ring current is 0.31 to 0.47 mA higher, because the references now carry four times ibias, and at tt the extra 0.38 mA is 0.46 mW. The energy row counts an eighth of the PLL for each bit of 0.8 Gb/s, so it grows by 0.07 pJ/bit.

### Block benches with 2:1 tuning mirrors

The block benches of the hawserclock configuration were run on the extracted ring of commit aa6d33a on 2026-12-22, one corner a run (`signoff sim signoff/hawserclock.toml BENCH --corner C --out /tmp/hc/ring/BENCH_C`). The start-up bench took its band from the Makefile's BAND_* with `--at bsel=N`, and the tuning and phase decks ran at their default band 8 at every corner, as `make blocks` runs them. Every run ended without a failure. Corners marked as not run were left out for time.

| Band | tt | ss_hot | ss_cold |
|---|---|---|---|
| 0 | 601.3 | 507.8 | 533.1 |
| 1 | 567.8 | 479.2 | 501.3 |
| 2 | 540.8 | 454.8 | 474.8 |
| 3 | 512.8 | 431.1 | 448.4 |
| 4 | 485.9 | 407.3 | 423.2 |
| 5 | 463.0 | 388.0 | 402.0 |
| 6 | 444.6 | 371.8 | 384.4 |
| 7 | 425.1 | 355.4 | 366.5 |
| 8 | 407.4 | 339.5 | 350.6 |
| 9 | 390.6 | 325.5 | 335.3 |
| 10 | 376.9 | 313.6 | 322.5 |
| 11 | 362.4 | 301.5 | 309.3 |
| 12 | 349.1 | 290.0 | 297.4 |
| 13 | 336.8 | 279.7 | 286.3 |
| 14 | 326.5 | 270.9 | 276.8 |
| 15 | 315.6 | 261.9 | 267.0 |

At tt every band runs 0.10 to 0.19 % faster than in the extracted band table with 8:1 mirrors above, and band 8 stays the nearest to 400 MHz. At ss_hot and ss_cold bands 4 and 5 stay the nearest, and at ff_cold the drawn ring bench puts band 13 1.37 % from 400 MHz, so BAND_* is unchanged.

| Figure, extracted | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band nearest 400 MHz | 8 | 4 | 5 | not run |
| its offset from 400 MHz (%) | 1.85 | 1.83 | 0.50 | not run |
| band steps (%) | 3.2 to 5.9 | 3.3 to 6.0 | 3.4 to 6.4 | not run |
| swing at that band (V) | 0.476 | 0.440 | 0.424 | not run |
| ring current at that band (mA) | 4.93 | 4.11 | 3.96 | not run |
| Kvco at band 8 (MHz/V) | 166.4 | 125.6 | 158.9 | 189.5 |
| tuning range at band 8, -0.6 and +0.6 V (%) | -15.4, +25.3 | -14.1, +21.8 | -20.3, +27.8 | -14.1, +25.7 |
| least swing on the tuning curve (V) | 0.381 | 0.358 | 0.326 | 0.421 |
| start-up band | 8 | 4 | 5 | 13 |
| latest settling of five cases (ns) | 6.6 | 9.3 | 8.6 | 6.1 |
| slowest case (MHz) | 406.8 | 406.1 | 400.9 | 405.5 |
| phase spacing error at band 8 (ps) | 1.01 | 2.04 | 1.42 | not run |
| cml2cmos duty at band 8, worst of three (%) | 50.83 | 50.54 | 49.57 | not run |
| ring_band CPU (s), per simulated ns | 623, 1.85 | 655, 1.95 | 626, 1.86 | not run |
| ring_tune CPU (s), per simulated ns | 273, 1.86 | 313, 2.13 | 311, 2.12 | 381, 2.59 |
| ring_start CPU (s), per simulated ns | 288, 1.92 | 273, 1.82 | 319, 2.13 | 289, 1.93 |
| ring_phase CPU (s), per simulated ns | 69, 1.73 | 78, 1.96 | 69, 1.73 | not run |
| ring_band load average, start and end | 2.9, 5.7 | 4.1, 4.0 | 5.6, 4.8 | not run |
| ring_tune load average, start and end | 3.3, 5.6 | 4.4, 4.2 | 5.6, 6.0 | 4.0, 6.7 |
| ring_start load average, start and end | 6.7, 4.5 | 4.5, 4.4 | 4.8, 5.6 | 4.0, 4.0 |
| ring_phase load average, start and end | 2.4, 2.9 | 4.2, 4.1 | 6.0, 6.7 | not run |

The CPU figures are the user time of the sign-off command, ngspice included, on a shared machine, and the simulated time is 336 ns for the band table, 147 ns for the tuning curve, 150 ns for the start-up cases and 40 ns for the phase deck. Kvco at tt is 166.4 MHz/V against 166.35 MHz/V for the 8:1 mirrors in the same deck (commit 52b2578, run the same day, 295 CPU s, load average 6.4 at its start and 6.9 at its end). With 14 um degeneration resistors and the 2:1 mirrors it read 163.7 MHz/V, which is why the resistors were shortened to 13.7 um.

The lock bench (`signoff sim signoff/hawserclock.toml pll_lock --corner ss_cold --at band=5`, commit aa6d33a, 400 ns) locked with a lock phase of 2243.4 ps, settled within 5 ps at 302.3 ns, and read a drift of 65.1 ps/us over the last 100 ns, a static error of 86.2 ps and vcp - vcn of -4.3 mV. It took 2441 CPU s (6.1 CPU s a simulated ns) with the load average at 5.6 when it started and 4.1 when it ended. Run at the deck's default band 8, where the ring runs at 350.6 MHz at ss_cold, the loop never pulled in, so `make blocks` now passes the corner's band to this bench. The lock bench was not run at tt, ss_hot or ff_cold.

### Simulating the extracted ring

Magic extracts every finger as a device of its own, so the drawn ring reaches ngspice as 692 MOS lines against about 100 in the schematic, where the fingers are one line with `m` or `ng`. The command benches (lane, steering, model and ring) therefore give ngspice a copy of the corner's netlist in their run folder in which fingers that share model, gate, bulk, both channel nets, W and L are one device with their summed `m`. The merged device carries the m-weighted mean junction area and perimeter of each side, taken with every finger's drain on the same net, so its current, charge and junction capacitance are those of the fingers together. The wiring capacitors are kept as extracted. `hawserclock/fingers.py` does this and is tested in `tests/test_fingers.py`. Each bench prints the number of MOS lines before and after.

In the band deck at tt, band 8, 21 ns, on 2026-12-21, the merged netlist gave 406.968 MHz against 406.968 MHz from the netlist as extracted, with the last ph0 crossing 0.0005 ps apart, for 28.0 s of ngspice CPU against 93.9 s.

## Phase spacing in lock

The phase spacing row is judged on the ring locked to the forwarded clock. In lock the loop holds vcp - vcn away from zero, and the detectors and the pump ripple the control lines at the clock rate, which a free ring at vcp = vcn does not see. The `ring_phase` bench (benches/ring_phase.py) places the pll of the lane (circuits/pll.spice) at steer code 0 and locks it to a 400 MHz forwarded clock of 220 mVppd at a 100 mV common mode with about 45 ps edges, which reaches the receive pads through 50 ohm sources and sees their term50 and pad_esd. Every phase carries the lane's load as in the other ring benches (64 cml2cmos converters with 53 fF on each output, c0, c4 and cd alone so that they can be measured, and `ring_wire`), except that the pll's own detectors take the place of the half-weight detector inputs of the free decks. The ring shares the pll supply, so no ring current is printed.

Each corner runs three transients with a 10 ps step:

| Run | Length (ns) | Loop | Result |
|---|---|---|---|
| held | 26 | hold asserted, vcp shorted to vcn | band frequency at vcp = vcn, pump common mode, receiver delay, ring states for the later starts |
| settle | 70 | closed, vcp and vcn held by the bench for the first 10 ns | mean vcp - vcn and lock phase over the last 20 ns |
| locked | 90 | as settle | lock check, spacing, levels and converter figures over the last 20 ns |

The settle run starts the filter at the vcp - vcn that a Kvco of 130 MHz/V gives from the held frequency, and the ring a quarter period before the received clock. The locked run starts the filter at the mean vcp - vcn of the settle run and the ring at its lock phase. The integrating capacitor's tail lasts about 490 ns, so a filter started from the estimate alone would leave the lock phase drifting through the judged window. Frequencies are read after the band keepers have settled (15 ns). The locked run fails as not locked when ph0 moves more than 2 ps against the pads over its last 20 ns (eight periods), and the settle run when it moves more than 20 ps. A run that moves more is made again from its own mean vcp - vcn and lock phase, up to three runs each, and the bench prints the count of each (settle_runs, locked_runs). At the four locked corners the first run of each kind passes, so their figures and cost are those of a single run. At the fast, hot crossings one settle run leaves the integrator 15 to 20 mV off (see Crossed corners), which is why the restarts exist. Each corner runs at the drawn ring's band nearest 400 MHz (8, 4, 5 and 13 at tt, ss_hot, ss_cold and ff_cold), and the held frequency must lie within 5 % of 400 MHz unless a band is given with `--at bsel=N`. The spacing figures come from the functions of benches/ring_measure.py, applied to the judged window. The bench prints runs, simulated_ns, cpu_s, cpu_s_per_ns and the one-minute load average at its start and end (load_start, load_end). The drawn ring's configuration runs the same bench through benches/ring_layout.py, which includes the other clock-path blocks from their schematics because that configuration holds pll_ring alone.

The table compares the locked ring with the free deck (`ring_free`, 40 ns at vcp = vcn, judged from 28 to 40 ns) at the same band. Both are extracted runs of `signoff sim signoff/hawserclock.toml ring_phase --corner C` and `signoff sim signoff/hawserclock.toml ring_free --corner C` (with `--at bsel=5` at ss_cold) on commit 7d7f580, 2026-12-22, on a machine shared with other runs.

| Figure, extracted | tt, locked | tt, free | ss_cold, locked | ss_cold, free |
|---|---|---|---|---|
| band | 8 | 8 | 5 | 5 |
| frequency (MHz) | 399.991 | 407.1 | 400.023 | 401.8 |
| vcp - vcn at lock (mV) | -54.58 | 0 | -2.04 | 0 |
| ph0 movement against the pads, last 20 ns (ps) | 0.38 | | 1.06 | |
| spacing error (ps) | 0.663 | 0.997 | 0.574 | 2.543 |
| largest spacing (ps) | ph6-ph7, 313.17 | ph6-ph7, 308.05 | ph6-ph7, 313.06 | ph6-ph7, 313.61 |
| single-ended swing (V) | 0.487 | 0.477 | 0.419 | 0.425 |
| cml2cmos duty, worst of three (%) | 50.78 | 50.83 | 49.61 | 49.50 |
| cml2cmos delay, worst of three (ps) | 337 | 337 | 462 | 465 |
| simulated (ns) | 186 | 40 | 186 | 40 |
| CPU (s) | 132.3 | 69.8 | 143.3 | 67.1 |
| CPU per simulated ns (s) | 0.71 | 1.75 | 0.77 | 1.68 |
| load average, start and end | 7.75, 8.34 | 7.39, 7.78 | 7.82, 7.68 | 7.78, 7.53 |

The locked CPU is the bench's own cpu_s, and the free CPU is the user time of the sign-off command, because the free deck prints none. The locked decks use KLU, the free deck does not. The drawn ring's configuration gave the same tt figures to the printed digit (`signoff sim signoff/ring.toml ring --corner tt`, 136.5 CPU s, load 8.23 and 7.39), and its row read met. The same configuration locked at the other two corners on commit 84917aa, which changes no figure of the bench (`signoff sim signoff/ring.toml ring --corner C`, 2026-12-22): at ss_hot band 4 gave a spacing error of 0.672 ps with ph0 moving 0.52 ps over the judged window and vcp - vcn at -49.3 mV (137.5 CPU s, load 6.36 and 6.59), and at ff_cold band 13 gave 0.573 ps, 0.36 ps and -81.9 mV (129.9 CPU s, load 6.54 and 6.96). The free ring was not run again at those corners.

The free ring does not give the locked spacing. At tt it reads 0.997 ps against 0.663 ps, and at ss_cold 2.543 ps against 0.574 ps. In the free run at ss_cold the spacings rise steadily from ph2-ph3 (309.15 ps) to ph6-ph7 (313.61 ps), while the locked spacings alternate within 312.14 to 313.06 ps, and the cause of that trend was not looked into. The earlier free figures of the drawn ring (Extracted against schematic) are therefore not figures of the row.

## Slicer clock converter

`cml2cmos` turns one ring phase pair into a full-swing clock for one slicer. A w=1u NMOS pair with a PMOS mirror load and an rppd tail of about 4 kohm drives an sg13g2_inv_1 and an sg13g2_inv_2. The output rises when inp - inn crosses zero going up. The block has no bias pin, so its tail current follows the ring common mode (38 uA at tt and 25 uA at ss_cold, at vcp = vcn in the operating point). At ss_cold every device of the converter has at least 0.26 V of VDS above VDSAT.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | ring phase pair, CML |
| out | out | CMOS clock, rises when inp - inn rises through zero |
| vdd, vss | supply | |

## Benches

Every deck places the ring with the lane's load on every phase: 16 cml2cmos inputs (eight converters each way per phase pair, standing for the slicer, demux and dummy converters of the lane), one pll_xorpd VCO input held at half weight, and the estimated clock wire. Each converter output carries 53 fF (a slicer clock pin of 33 fF at its worst corner and 20 fF of wire). Converters on one phase pair are one instance with `m`, except the three whose outputs are measured (c0, c4 and cd). The wire is the subcircuit `ring_wire` (benches/ring_wire.spice, 100 fF a phase), which the lane and every clock deck place as well. The ring has its own supply source so that its current is measured apart from the converters. The decks only write waveforms, and `benches/ring_measure.py` computes every figure from them and fails on a missing, short or garbled file, a ring that does not run, or phases out of order.

| Bench | Deck | Post script mode | Figures |
|---|---|---|---|
| band table | benches/ring_band.spice | band | freq_mhz_b0 to freq_mhz_b15, band_step_max_pct, band_step_min_pct, band_nearest, band_nearest_offset_pct (from 400 MHz), and high_v, low_v, cm_v, swing_v, ring_ma at band_nearest |
| tuning curve | benches/ring_tune.spice | tune | freq_mhz_centre, kvco_mhz_per_v (fit over vcp - vcn from -0.1 V to 0.1 V), tune_low_pct and tune_high_pct (at -0.6 V and 0.6 V), tune_least_step_mhz, freq_mhz_vd_* |
| phase spacing in lock (ring_phase) | benches/ring_phase.py, a command bench | none, the bench calls the phase functions | spacing_ps_01 to spacing_ps_70, phase_error_ps (largest absolute spacing error from a period/8), phase_skew_ps (the same error with its sign), freq_mhz, levels, c2c_duty_pct (worst of three converters), c2c_delay_ps, the lock figures and the run cost (Phase spacing in lock) |
| drawn ring (signoff/ring.toml) | benches/ring_phase.py, run by benches/ring_layout.py | none | the figures of ring_phase |
| free phase spacing (ring_free) | benches/ring_free.spice | phase | the spacing, converter and level figures of the free ring at vcp = vcn, and ring_ma |
| start-up | benches/ring_start.spice | start | start_worst_ns, start_cases, start_freq_mhz |
| tuning mirror | benches/ring_mirror.spice | none (the deck prints) | mirror_pole_mhz (least of the fast and slow -3 dB frequencies), and at vcp - vcn of -100, 0 and 100 mV the tail currents, the low-frequency gains in uA/V and the poles of each mirror |

The tuning mirror deck holds vcp and vcn at 0.56 vdd, the pump's common mode, plus and minus half of the difference, and drives them with an opposite AC signal. One extra tail finger on each of the fast and slow mirror nodes, with its drain held at the stage-0 tail voltage, reads the tail current, so the pole reads about 2% low. Unlike the other decks it leaves the phases unloaded and the band at 0, and the AC analysis linearises the ring at its balanced DC point, not while it runs. The pole is set by the diode's gm against the gate capacitance of the tails on its node, which the phase load and band do not touch, but the tails' drain coupling while the ring swings is not in the figure. The table gives the extracted ring with its 2:1 tuning mirrors at four corners (`signoff sim signoff/hawserclock.toml ring_mirror --corner C --out /tmp/hc/ring/ring_mirror_C`, commit aa6d33a, 2026-12-22, three operating points and 201 frequency points each). The 8:1 rows come from the same deck on the extracted ring of commit 52b2578, run the same day in an export of that commit. The pole is the least of the six (fast and slow mirror at vcp - vcn of -100, 0 and 100 mV), and the gain is the range of the six tail current gains a stage. The CPU time is the user time of the sign-off command, ngspice included, from /usr/bin/time, because the deck prints no CPU figure and runs no transient.

| Figure, extracted | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| least pole, 2:1 (MHz) | 190.8 | 144.9 | 166.1 | 237.4 |
| where | slow, -100 mV | fast, -100 mV | fast, -100 mV | slow, -100 mV |
| highest pole, 2:1 (MHz) | 210.2 | 159.7 | 205.2 | 280.5 |
| least pole, 8:1 (MHz) | 51.6 | 39.7 | 46.9 | 61.2 |
| tail current gain, 2:1 (uA/V) | 266.0 to 304.4 | 209.1 to 233.4 | 274.6 to 283.5 | 274.7 to 343.9 |
| tail current gain, 8:1 (uA/V) | 263.5 to 301.9 | 207.2 to 231.4 | 272.3 to 281.2 | 271.8 to 340.8 |
| fast and slow tail at 0 mV, 2:1 (uA) | 196.2, 815.1 | 164.2, 684.2 | 154.7, 653.2 | 245.3, 995.1 |
| fast and slow tail at 0 mV, 8:1 (uA) | 195.5, 817.2 | 163.9, 686.1 | 154.3, 655.0 | 244.1, 997.5 |
| CPU, 2:1 (s) | 8.7 | 7.8 | 8.0 | 7.5 |
| load average, start and end | 2.64, 2.63 | 2.63, 2.66 | 2.66, 2.71 | 2.71, 2.75 |

The 2:1 mirrors raise the least pole by 3.5 to 3.9 times at every corner, and the least pole over the corners is 144.9 MHz at ss_hot. The gain is 0.8 to 1.1 % above that of the 8:1 mirrors and every tail current at 0 mV within 0.5 %. The degeneration resistors are 13.7 um long rather than 14 um, because with full-size replicas and 14 um the gain was 0.7 to 0.9 % below and Kvco at tt 1.6 % below (see Block benches). The pole rises by less than the fourfold diode current, because the diode adds half a stage tail of gate capacitance to its node and the copies into it are four times as wide.

The band deck runs 16 transients of 21 ns, and at vcp = vcn it needs no parameter. The tuning, free-phase and start-up decks take the band from the parameter `bsel` (8 by default, the band nearest 400 MHz of the drawn ring at tt), which can be set per corner with `--at bsel=N`. A bench entry looks like this:

    [[bench]]
    name = "ring_band"
    deck = "benches/ring_band.spice"
    post = "python3 benches/ring_measure.py band"

with `pll_ring`, `cml2cmos` and `pll_xorpd` among the cells. The start-up deck begins from five states: two seeded random sets of phase voltages, every phase high, the half-high pattern that a latched ring would hold, and every node at 0 V with the supply on (`uic`), and runs each for 30 ns. The post script measures the period of each case from its last rising crossings of ph0 - ph4 and judges the last 5.5 periods of the run, so that the window holds four whole periods at any band. Each case must end in the correct mode, with a settled period and every spacing error under 30 ps in that window. A case with fewer than four rising crossings over the whole run fails as a ring that is not running, and a run shorter than its window fails with its own message. start_worst_ns is the latest time at which the ph0 - ph4 swing stays within 90 % of its final value, and start_freq_mhz is the frequency of the slowest case. Each corner is run at the drawn ring's band nearest 400 MHz with `--at bsel=N` (5 at ss_cold, 13 at ff_cold, 4 at ss_hot and 8 at tt), which are the Makefile's BAND_* values.
