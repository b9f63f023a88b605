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
