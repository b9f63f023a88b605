# Lane transient cost

The transient of the whole transistor lane costs about 5 CPU seconds a simulated ns at tt, nearly all of it in the evaluation of the PSP transistors. The simulator settings were compared on a 31 ns slice of the lane deck to find which of them lower this cost without moving the results. Only `.option reltol=2e-3` (or the equivalent `trtol=14`) gives a clear saving, about 21% of the transient CPU time. No setting saves a third without errors well above those of the defaults.

## Slice

The deck is the whole-lane deck that benches/lane.py writes at commit 598115b, at tt, band 9 and steer 1, with 20 line bits (five demux words and a stop time of 31 ns). The cells are the schematic netlist written by `signoff sim signoff/hawserclock.toml model --corner tt`, and the parents and bench subcircuits are those of the same commit. The deck has 7381 circuit equations and runs with KLU and one thread, as in the bench.

The slice starts without the locked clock-path state. The ring phases ph0 and ph4 and the loop filter nodes are set by `.ic` as in the bench's lock runs from mid-scale. Without them the ring sits at its operating point and starts on numerical noise 9 to 12 ns into the run. In a pair of such runs `reltol=2e-3` moved that start enough to shift the ring crossings by up to 1 ns, to change prep − pren by 93 mV and to change a data word, so the comparison would have measured the start and not the settings.

Every setting was run with `ngspice -b` on 2026-12-21 at tt, two runs at a time, on a machine that other jobs kept at a load average of 4 to 19 on its 8 cores. CPU time is the user and system time of the ngspice process, as the bench reads it. ngspice's own analysis times are not used, because under load they came out both above and below that figure. Netlist parsing and the operating point take 10.9 s of each run (an `op` run of the same deck, 9.4 s with abstol, vntol and chgtol loosened), and the transient CPU time a ns is the rest divided by 31 ns.

## Cost

The defaults are those of the bench: `tran 20p STOP`, which also sets the largest step to 20 ps, trapezoidal integration, reltol 1e-3, trtol 7, abstol 1e-12, vntol 1e-6 and chgtol 1e-14. Time points, rejections and Newton iterations are ngspice's counts for the transient and are the same in every repeat of a setting.

| Setting | CPU s of each run | Transient CPU a ns (s) | Change | Accepted points | Rejected points | Transient iterations |
|---|---|---|---|---|---|---|
| defaults | 167, 168, 155 | 4.92 | | 2150 | 365 | 9637 |
| largest step 50 ps | 170 | 5.14 | +5% | 2069 | 572 | 10197 |
| largest step 100 ps | 165 | 4.98 | +1% | 2069 | 572 | 10197 |
| no step limit | 161 | 4.83 | −2% | 2069 | 572 | 10197 |
| method=gear | 238 | 7.32 | +49% | 3083 | 1006 | 14833 |
| reltol=2e-3 | 125, 135, 125, 139 | 3.88 | −21% | 1915 | 28 | 7651 |
| trtol=14 | 139, 126, 131 | 3.91 | −20% | 1914 | 28 | 7817 |
| trtol=1 | 359 | 11.23 | +128% | 4754 | 1798 | 21774 |
| abstol=1e-10, vntol=1e-5, chgtol=1e-13 | 143 | 4.31 | −12% | 1984 | 148 | 8225 |
| reltol=2e-3, trtol=14 | 124, 146, 135 | 4.00 | −19% | 1879 | 3 | 7476 |
| reltol=2e-3 with the abstol, vntol and chgtol above | 130 | 3.90 | −21% | 1891 | 10 | 7344 |
| reltol=2e-3, largest step 50 ps | 118, 137 | 3.76 | −24% | 1520 | 330 | 7651 |
| reltol=2e-3, no step limit | 118 | 3.47 | −29% | 1524 | 317 | 7635 |

Repeats of one deck spread by up to 17% in CPU time, so single runs that differ by less than that are not told apart. The iteration count, which sets the device evaluations, is the steadier measure.

With the defaults the step is set by the truncation error and not by the 20 ps limit (median step 16 ps). A larger limit lets ngspice try longer steps that it then rejects, so it saves nothing. reltol 2e-3 and trtol 14 double the truncation error tolerance in the same way and give nearly the same points and the same waveforms. Rejections nearly vanish, and the 20 ps limit then bounds 1222 of the 1915 steps. Lifting the limit on top of reltol 2e-3 cuts the accepted points by another 20%, but the longer steps are rejected more often and take more iterations each, so the iteration count is unchanged and the accuracy is lost (see below). A paired repeat of reltol 2e-3 with and without the 50 ps limit took 139 s and 137 s. Gear integration takes 43% more accepted points and nearly three times the rejections.

## Accuracy

Each run is compared with the default run over the whole slice. Voltage differences are taken on a 1 ps grid after linear interpolation of each run's points, and they fall on edges, where 1 mV is about 1 ps. A crossing shift is the largest time from a crossing to the nearest crossing of the other run, for the data slicer outputs s0 and s4 at 0.6 V and for ph0 − ph4 at 0 V. Every run has the same number of these crossings. The words are the outputs of both demuxes read at every falling edge of rclk (six words each).

A run with trtol=1, which tightens the truncation tolerance sevenfold, stands for the exact waveform, and its columns give each setting's own error. prep − pren spans −381 to 368 mV and rxp − rxn −137 to 131 mV in the slice.

| Setting | rxp − rxn (mV) | prep − pren (mV) | Slicer outputs (ps) | Ring (ps) | Words | prep − pren against trtol=1 (mV) | Slicer against trtol=1 (ps) | Ring against trtol=1 (ps) |
|---|---|---|---|---|---|---|---|---|
| defaults | | | | | | 16.5 | 5.9 | 4.7 |
| largest step 50 ps, 100 ps or none | 0.9 | 12.0 | 2.7 | 2.1 | same | 19.4 | 7.3 | 6.7 |
| method=gear | 1.9 | 20.0 | 6.8 | 7.8 | same | 34.0 | 12.5 | 12.4 |
| reltol=2e-3 | 0.9 | 8.0 | 2.9 | 1.0 | same | 18.8 | 8.1 | 5.7 |
| trtol=14 | 0.9 | 8.0 | 2.9 | 1.0 | same | 18.8 | 8.1 | 5.7 |
| trtol=1 | 2.2 | 16.5 | 5.9 | 4.7 | same | | | |
| abstol=1e-10, vntol=1e-5, chgtol=1e-13 | 0.8 | 9.7 | 1.2 | 1.0 | same | 19.1 | 6.5 | 5.6 |
| reltol=2e-3, trtol=14 | 0.9 | 10.2 | 2.2 | 1.3 | same | 19.9 | 6.0 | 5.9 |
| reltol=2e-3 with the abstol, vntol and chgtol above | 0.9 | 10.2 | 2.2 | 1.3 | same | 19.9 | 6.0 | 5.9 |
| reltol=2e-3, largest step 50 ps | 8.6 | 29.7 | 11.8 | 9.8 | same | 43.6 | 16.9 | 14.5 |
| reltol=2e-3, no step limit | 10.1 | 29.7 | 9.3 | 10.0 | same | 43.0 | 15.2 | 14.7 |

The ring shift grows steadily through the slice and is largest at its end, so it is an error in the ring frequency (4.7 ps in 30 ns, or 0.016%, for the defaults). The loop is not locked in the slice, so how much of it a locked lane keeps was not measured. The slicer output differentials s0 − s0b and s4 − s4b graze zero near 5 ns and 6.2 ns, and their crossing counts differ by 2 to 6 between settings, the defaults and trtol=1 included, so they are left out of the table.

## Operating point

The operating point of the slice took 10.9 s of CPU time with the defaults, 5 to 6 s of it netlist parsing. It needs 685 iterations with the defaults, 682 with reltol 2e-3 and 550 with abstol 1e-10, vntol 1e-5 and chgtol 1e-13 (9.4 s). The integration method, the step limit and trtol do not enter it. Every run takes ngspice's dynamic gmin stepping after a singular-matrix note at a predriver device of tx_driver, and completes it. The 50 to 100 s operating point that the failure note Lane run cost gives for the bench's lane run, which starts from the locked clock-path state, was not run here.

## Setting for the bench

`.option reltol=2e-3` with `tran 20p STOP` unchanged is carried by the settling and lane decks of the lane bench. On the slice it took 21% fewer transient iterations and 21% less transient CPU time (3.88 against 4.92 s a ns, means of four and three runs), with waveforms within 8 mV at the preamp output, slicer outputs within 2.9 ps, the ring within 1.0 ps and the same demux words. Its error against trtol=1 is within 2.3 mV and 2.2 ps of that of the defaults. `trtol=14` gives the same waveforms and leaves the Newton tolerances and the operating point untouched, at 2% more iterations. No setting measured here saves a third. The largest savings came with the step limit lifted on top of reltol 2e-3 (24% over two runs and 29% in one), whose errors against trtol=1 are about three times those of the defaults.

The first whole bench run with the setting (`signoff sim signoff/hawserclock.toml lane --corner tt --out /tmp/hc/h8/run1`, 2026-12-21, schematic) took 4.2 CPU s a simulated ns for its 355 ns lane, operating point included, against 5.0 s for the 425 ns lane of the run before it. The two lanes also differ in their start state and in three changed blocks, so this is not a paired comparison of the setting alone.

## Span of the lane run

Words are compared from two words after the later of two instants: the time after which the lane's own lock phase stays within 5 ps, and one word after the first sent bit reaches the receive pins. In the CI run of 2026-12-21 on commit f754505 (schematic) the first bit reached the pins 8.91, 9.14, 9.11 and 8.76 ns into the lane at tt, ss_hot, ss_cold and ff_cold, and the lane's lock phase settled after 1.9, 4.6, 4.4 and 1.8 ns. The first bit therefore set the start at every corner, and words were compared from 23.91, 24.14, 24.11 and 23.76 ns. The bench's allowance, the time before the two words of alignment, is 15 ns, which is 0.86 ns more than the latest of those instants (14.14 ns at ss_hot). The lane lasts the allowance plus 67 words, 350 ns in place of 375 ns, and compares 65 words (260 bits) when its start falls as in that run. A start up to one word later still gives the 256 bits that 64 words hold, against the 254 that prbs_bits asks for.

## Settling runs

A transient that stops earlier takes the same time points up to its stop, so the settling traces of the same CI run were cut at earlier stop times, and the settling rule (the lock phase within 3 ps of the mean of the last eight periods, for eight periods or more) was applied to every cut.

| Corner | Run | Stop times at which the rule is met (ns) | Lock phase at 100 ns and at the end (ps) |
|---|---|---|---|
| tt | first, 120 ns | 70, 100 to 120 | 1801.6, 1796.9 |
| ff_cold | first, 120 ns | 75, 80, 100 to 120 | 1705.0, 1706.1 |
| ss_cold | first, 120 ns | 105 | |
| ss_cold | second, 60 ns | 40 to 60 | |
| ss_hot | first, 120 ns | none | |
| ss_hot | second, 60 ns | none | |
| ss_hot | third, 60 ns | 40 to 60 | |

At tt the lock phase still drifts by about 1.3 ps every 5 ns at the end of the first run, and the lane's own lock phase came to rest 2.5 ps further on (1794.3 ps in the lane run below). A first run of 100 ns would meet the rule at tt but start the lane 7 ps from that lock phase, so the first run stays at 120 ns, which ff_cold also needs. At ss_cold a continuation of 40 ns meets the rule, 4.4 ns into it. At ss_hot continuations of 40 ns were run from the end state of the CI run's first settling run (2026-12-21, the bench's own functions, schematic). The first did not meet the rule and the second met it 14.6 ns into its run, with the lock phase at 1987.2 ps, against 1990.4 ps at the end of the CI run's third. The continuations took 86.3 and 87.9 CPU s.

The whole bench with continuations of 40 ns (up to three) and the allowance of 15 ns failed prbs_bits at ss_hot (run below). Its settling met the rule after 174.6 ns of 200 ns, but the lane's own lock phase then took 27.1 ns to settle within 5 ps, against 4.6 ns from the CI run's 240 ns, so comparing began at 37.1 ns and 248 bits were compared. Meeting the 3 ps rule at the end of a settling run therefore does not bound how long the lane's lock phase takes, and the shorter continuations are not used. The bench keeps up to two continuations of 60 ns, with which the lane settled within 4.6 ns at every corner of the CI run.

An `op` run of the CI run's lane deck at tt took 11.9 CPU s for parsing and the operating point (7414 equations, 546 iterations), and ngspice's own times for the settling deck were 3.1 s of parsing and 5.9 s of operating point (4818 equations, 584 iterations). Each further settling run therefore costs about 9 s before its transient starts, and the lane's cost is nearly all transient.

## Bench runs

Runs: `signoff sim signoff/hawserclock.toml lane --corner tt --out /tmp/hc/cost/lane_tt1` and `--corner ss_hot --out /tmp/hc/cost/lane_sshot1`, 2026-12-21, schematic, with the model bench's cuts (Lane model, Run cost), an allowance of 15 ns and continuations of 40 ns. Both shared the 8 cores with other jobs at a load average of 6 to 13. The CI run is that of 2026-12-21 on commit f754505, with up to twelve ngspice runs on the same cores. At tt the settling needed one run, so the tt run is also the bench as it stands, with continuations of 60 ns.

| Figure | tt, CI | tt | ss_hot, CI | ss_hot |
|---|---|---|---|---|
| trained band, steer, deemph | 9, 38, 4 | 9, 38, 4 | 5, 36, 2 | 5, 36, 2 |
| settling runs, simulated (ns), clock_settle_ns | 1, 120, 79.4 | 1, 120, 79.4 | 3, 240, 214.6 | 3, 200, 174.6 |
| lane simulated (ns) | 375 | 350 | 375 | 350 |
| settle_ns, compare_start_ns | 1.9, 23.9 | 1.9, 23.9 | 4.6, 24.1 | 27.1, 37.1 |
| errors, bits | 0, 280 | 0, 260 | 0, 280 | 0, 248 |
| eye_height_mv, eye_width_ui | 225.8, 0.969 | 225.8, 0.969 | 227.7, 0.942 | 228.1, 0.943 |
| height_error_pct, width_error_pct | 0.14, 0.73 | 0.14, 0.73 | 2.37, 1.97 | 2.19, 1.94 |
| energy_pj_per_bit | 19.24 | 19.23 | 16.15 | 16.15 |
| sampling_error_ps, open before / after (ps) | -30.4, 564.7 / 625.5 | -30.4, 564.6 / 625.5 | 4.5, 567.3 / 558.3 | 4.7, 567.5 / 558.1 |
| demux setup / hold (ps) | 507.8 / 596.4 | 507.8 / 596.4 | 591.1 / 452.2 | 591.1 / 452.2 |
| edge demux setup / hold (ps) | 553.8 / 533.1 | 553.8 / 533.1 | 551.4 / 497.2 | 551.3 / 497.2 |
| edge errors, samples judged | 0, 141 | 0, 130 | 0, 141 | 0, 122 |
| cpu model part / settling / lane (s) | 245 / 240 / 1866 | 185 / 196 / 1561 | 244 / 522 / 1743 | 180 / 466 / 1812 |
| cpu_s | 2350 | 1943 | 2509 | 2458 |

At tt every row was met, and every figure but the bit count and the count of edge samples lies within 0.1% of the CI run. The bench cost 1943 CPU s against 2350 s, still 143 s over the 1800 s of the run budget, and the lane transient took 4.46 CPU s a simulated ns. At ss_hot prbs_bits was missed (248 bits), as described under Settling runs, and its lane transient took 5.18 CPU s a simulated ns under a load average of up to 13. The allowance of 15 ns with continuations of 60 ns has not been run at ss_hot, ss_cold or ff_cold. It gives 260 bits there if the lane settles as in the CI run, and 256 bits as long as the lane's own lock settles within 20 ns.

## Extracted ring

With the drawn ring in every deck the lane transient rose to about 6.7 CPU s a simulated ns in the CI run of 2026-12-21 on commit 7aa0cbb, because ngspice evaluated each of the ring's 680 extracted fingers as a device of its own. Since then the bench gives ngspice the fingers that share their nets, W and L as one device with `m` (ring page, Simulating the extracted ring). This left the ring frequency in the band deck and every steering figure at tt as they were (steering page, Cost). The allowance went from 25 to 35 ns at the same time, because in the CI run of 2026-12-21 on commit 74a5843 the lane at ss_cold compared 252 bits.

| Figure | tt | ss_cold |
|---|---|---|
| trained band, steer, deemph | 8, 32, 4 | 5, 40, 2 |
| settling runs, clock_settle_ns | 1, 89.6 | 1, 101.9 |
| lane simulated (ns) | 370 | 370 |
| settle_ns, compare_start_ns | 2.1, 23.9 | 34.4, 44.4 |
| errors, bits | 0, 276 | 0, 260 |
| eye_height_mv, eye_width_ui | 225.8, 0.969 | 230.1, 0.946 |
| cpu model part / settling / lane (s) | 189 / 183 / 1677 | 202 / 197 / 1607 |
| cpu_s | 2049 | 2006 |

Runs: `signoff sim signoff/hawserclock.toml lane --corner C --out /tmp/hc/s5/lane_C`, 2026-12-21, extracted ring with its fingers merged, on 8 cores shared with a flow run and a steering run. The lane transient took 4.5 and 4.3 CPU s a simulated ns. At ss_cold the lane's own lock phase settled 34.4 ns into the run, so the 25 ns allowance would have left 63 words.
