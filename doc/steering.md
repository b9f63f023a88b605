# Steering bench

The steering bench measures how far the PLL lock phase moves for each steer code. It holds the receive end of the clock path alone. Each clock pad is driven through 50 ohm from a source of 220 mVppd differential at 100 mV common mode with about 45 ps edges, the level and edges that the lane delivers at the receive clock pads, and carries its own term50 and pad_esd. The pll parent (clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter and pll_ring) follows. Every ring phase carries the lane's load, which is the shared `ring_wire` element (100 fF a phase) and sixteen cml2cmos inputs grouped by phase pair with `m`, each converter output loaded with 53 fF. The bias block feeds every bias input from the bench reference, and its replica and preamp legs end in 0.6 V sources and its clock replica leg in a 0.2 V source.

The lock phase is the delay of the rising crossing of a slicer clock copy (the cml2cmos on ph0 and ph4, as the slicers see it) after the rising zero crossing of the forwarded clock at the receive clock pads (v(crxp) - v(crxn)). The lock phase of ph0 falls as the code rises, because each step hands one detector unit to a later ring phase. A forward step is therefore a fall of this delay, and every step and the span are printed with that sign, so nominal steering reads +39.06 ps a code and +2460.9 ps from code 0 to code 63.

## Code pairs

Eight one-code steps are measured: 0-1, 6-7, 16-17, 22-23, 32-33, 38-39, 56-57 and 62-63. They include the first and the last step of four sectors (8k to 8k+1 and 8k+6 to 8k+7), where a detector starts or stops taking units, and codes 0 and 63 give the span. Each pair is one run that holds its first code and then its second code, and the steer lines change with 50 ps edges.

Pair 0-1 runs first, alone, because code 0's lock is the start of every other pair. The other seven run two at a time, in waves of two ngspice runs.

| Segment | Length (ns) |
|---|---|
| each released run of code 0 | 70 |
| code 0 | 80 |
| code 1 | 300 |
| released run of the first code of every other pair | 70 |
| first code of every other pair | 80 |
| second code of every other pair | 1.15 times the later of code 1's settle time and integrator settle time, plus 20, within 250 to 760 |

The second code sets the cost. With the loop filter at 1.94 kohm and 272 pF a one-code step settles within 2 ps in 30 to 46 ns at tt, ss_hot and ss_cold, and leaves the integrating capacitor with a tail of 0.2 to 0.33 mV across the zero resistor, which falls with a time constant near 500 ns. The tail is under the 0.5 mV of the reading rule 50 to 75 ns after the step. At ff_cold a pair whose first code starts from a released run that left 0.2 mV across the resistor stays more than 2 ps from its read until 117 to 187 ns after the step, so every second segment is at least 250 ns long. Code 1 is given 300 ns, which also holds the fit of phase against resistor voltage, and the other pairs take their second segment from it with 15% margin. The first code of a pair starts from its own released run, within about a ps of its lock and with its integrator at the lock level, so 80 ns hold the clamp, the loop's answer to the start error and the two reading windows.

A pair in which either code does not settle is run once more, with its first segment 60 ns longer or its second segment 1.3 times longer, and only the second run is reported. The figure `retries` counts these runs.

## Start state

Each pair starts from its own predicted state, computed in the same bench run. Benches share no results, so the bench first finds these in short runs of its own:

1. Band. The ring with its loads runs alone for 16 ns at vcp = vcn = vdd/2, first in bands 0 and 15, then in the band that a linear period model predicts and its neighbours, until the band nearest 400 MHz is found.
2. Held loop. The whole deck runs 24 ns at that band and code 0 with hold high. Its second half gives the pump's common mode, the phase of the pad crossings, the receiver delay and the ring frequency with the detectors on its phases.
3. Control voltage. The ring alone runs 20 ns with vcp and vcn held by bench sources at the pump's common mode, first at vcp = vcn and then in secant steps on vcp - vcn. The detectors slow the ring, so the target is 400 MHz scaled by the ratio of the ring-alone frequency to the held frequency at vcp = vcn. The search stops within 0.2% of that target.
4. Released code 0. The whole loop runs 70 ns at code 0 from the ring phases of the last control-voltage run, placed 10 ps after the point where ph0 is a quarter period before the receiver output, with the filter at the tuned voltage. Code 0 locks about 110 ps after that point, but a ring state taken from the ring-alone run starts about 100 ps later than placed, because the detectors change the shape of the loaded ring's waveforms. Each further released run starts from the one before it: its ring phases come from that run's orbit, placed at its lock phase over the last 10 ns, and its filter from the mean of vcp - vcn and of the common mode over the same 10 ns. The integrating capacitor thereby starts at its own mean plus the mean voltage across the zero resistor, and no current flows in the resistor at the start. The runs stop once the mean across the zero resistor over the last 10 ns of a run is under 0.1 mV, and pair 0-1 starts from the state that run gives. After five released runs without that, the bench stops with a message, and no row is met.
5. Other pairs. The first code c of a pair is predicted at the lock phase of code 0 less c times 39.06 ps, plus a correction. The ring phases are set by `.ic` from the locked ring of code 0 in pair 0-1 at the point whose next ph0 crossing falls at that delay after the pads. The filter takes the settled code 0's levels in the same way as a released run, from the means of vcp - vcn and of the common mode over the last 10 ns of code 0, with the capacitor at the mean of vcp - vcn. Code c is released once from this state for 70 ns, and the pair starts from that run's end in the same way as pair 0-1. The steps between codes differ from 39.06 ps by up to about 5 ps, and in a development run at tt a first code started 5 ps off still had 0.104 mV across the zero resistor after 80 ns, because the charge that the loop moves to pull the phase in leaves its own tail.

Every run of the whole loop holds vcp and vcn at their start levels through 0.1 S for its first 10 ns, then lets the loop go within 0.5 ns. The detector outputs start from the operating point of one instant of the cycle, and without the clamp they pumped about 7 mV into the filter before reaching their cycle mean (see the failure notes).

The error of a released run is the mean ring phase of the edges 2 to 8 ns into the run, while the filter is still clamped, less its phase over the last 10 ns. The first wave starts with no correction. Every later wave adds the mean of (correction used less release error) over the pairs already run, which is the placement that would have started them at their lock.

## Settling rule

A code's phase is read only when both its phase and its integrator have settled:

- the means of the lock phase over the last two 10 ns windows of the segment agree within 0.5 ps, and
- the mean voltage across the zero resistor over the last 10 ns is under 0.5 mV.

The forwarded clock comes from an ideal source, so its pad crossings are exactly one period apart. The bench takes them as the least-squares fit of a fixed 2500 ps period to the crossings found, and fails when any crossing lies more than 2 ps from that fit. Linear interpolation between the 20 ps time steps moves each crossing by about 0.25 ps rms, and on the pads' own crossings the difference of two 10 ns means of a settled code read 0.26 ps rms, against 0.09 ps with the fitted edges, in the development run above.

The voltage across the zero resistor is (vcp - zerop) + (zeron - vcn), with zerop and zeron the capacitor plates inside the filter instance. Its mean is taken over the samples weighted by time, because ngspice steps unevenly. At lock no mean current flows into the capacitor, so this mean is zero. During the slow tail of the loop it is proportional to the phase still to go, 6.7 to 7.0 ps a mV (1/(R Kpd) with the 1.94 kohm resistor and the detector gain of the PLL document), and the two-means rule alone would pass a tail of 30 ps falling with 650 ns or a start 0.5 mV off.

The phase read is the mean over the last 10 ns less the slope times the mean across the resistor, which is the phase that the measured resistor voltage predicts once the tail has gone. The slope of phase against resistor voltage is fitted on the second code of pair 0-1, over its 10 ns means from 10 ns after the step to its end, and used for every pair of the run (figure `phase_per_mv_ps`). The fit is refused when the resistor means move by less than 1 mV. Under 0.5 mV the correction is below 2.7 ps.

Code 0's start is held to 0.1 mV, because a start error leaves a tail that every later pair inherits and that the settle time of a step would include. A reading is allowed 0.5 mV, because the prediction takes the rest of the tail out. On the traces of the clean-clone CI run of 2026-12-22 on commit c07459a (extracted ring, each second code run 411 to 733 ns at the earlier 0.1 mV rule), the phase read at the first 5 ns step at which the 0.5 mV rule held, 50 to 75 ns after the step, lay 0.19 to 0.75 ps before the phase read at the end of the segment under 0.1 mV, at every pair of the four corners. The fitted slope of 4.4 to 5.4 ps a mV is below the tail's own 6.4 to 6.8 ps a mV, which is the sign of this difference, and it did not change by more than 0.1 ps a mV when the fit was cut to the first 150 ns after the step.

A segment that does not meet the rule gives no figure. When it still does not after its pair has been run once more, the bench names the code, the segment lengths and the phase movement or the resistor voltage, and exits non-zero. The settle time of a code is the time from the start of its segment to the first edge after which the phase stays within 2 ps of the phase read. The integrator settle time is the time to the end of the first 10 ns window after which every window's mean across the resistor is under 0.5 mV. The overshoot of a step is the furthest the phase passes the phase read after the step, as a fraction of the step.

Between pairs the lock phases come from separate runs. They are unwrapped to the turn nearest the nominal travel, while the step inside a pair is taken from one continuous trace.

## Figures

| Figure | Meaning |
|---|---|
| span_ps | forward lock phase travelled from code 0 to code 63, unwrapped |
| largest_step_ps | largest forward step of the eight pairs |
| least_step_ps | smallest forward step of the eight pairs, negative for a backward step |
| overshoot_pct | largest overshoot of the eight steps (row steering_overshoot, at most 10%) |
| settle_ns | latest settle time of a second code, within 2 ps of the phase read |
| step_A_B_ps | forward step of each pair |
| lock_phase_C_ps, settle_C_ns | lock phase of each code modulo 2500 ps, and its settle time |
| resistor_C_mv | mean voltage across the zero resistor over the last 10 ns of each code |
| spread_C_ps | largest distance of an edge from the mean in the last 10 ns of each code |
| overshoot_B_pct | overshoot of each step |
| phase_per_mv_ps | fitted slope of lock phase against the resistor voltage |
| releaseN_resistor_mv, releaseN_vdiff_mv, release_runs | mean across the zero resistor and mean vcp - vcn over the last 10 ns of each released run of code 0, and their number |
| integrator_settle_1_ns | integrator settle time of code 1 |
| start_error_A_ps | ring phase 2 to 8 ns into the pair run less the settled phase of the first code A |
| release_error_A_ps, release_resistor_A_mv | ring phase 2 to 8 ns into the released run of code A less its phase over the last 10 ns, and its mean across the zero resistor |
| prediction_error_A_ps | ring phase over the last 10 ns of the first code A less its predicted phase (correction included) |
| correction_A_ps | correction added to the predicted phase of the first code A |
| workers | pair runs side by side (2, or `STEERING_WORKERS` where set) |
| segments_A_B_ns, step_segment_ns | both segment lengths of a pair added up, and the second segment of the pairs after 0-1 |
| retries | pairs run a second time because a code did not settle |
| band, common_mv, receiver_delay_ps, held_mhz, vdiff_400_mv | start-state search |
| lock_vdiff_mv, lock_common_mv | vcp - vcn and the common mode at the lock of code 0 |
| reruns | runs repeated 50 ps longer because ngspice's time step collapsed at the stop time |
| runs, simulated_ns, time_points, cpu_s, cpu_per_ns | ngspice runs, simulated time, time points written and CPU time summed, and CPU seconds a simulated ns |
| load_start, load_end | one-minute load average of the machine when the bench started and ended |

The measurement is in hawserclock/steering.py, tested in tests/test_steering.py with synthetic traces of known steps, tails and overshoot.

## Mismatch and sweep

Two targets run outside CI. `make steering-mismatch` runs the bench at tt with `signoff sim ... --samples 5 -j 2`, at the fixed seeds 1 to 5. Each sample reads the kit's mismatch sections (`mos_tt_mismatch`, `res_typ_mismatch`, `cap_typ_mismatch` and `hbt_typ_mismatch`) with `.option seed` set to its number. The kit draws the mismatch for each device instance, so every weighted unit of the four detectors (xmus0 to xmus7 and xmud0 to xmud7 in each pll_xorpd) and the pump's inputs vary, not only the units of one code. The parallel fingers of the extracted ring are merged into one device with `m` before the run, so each merged ring device draws once, with the spread of its total area. The steering rows have no samples key, so the same call also runs the nominal corner, and signoff judges and tabulates the rows on that run alone. Each sample's figures are printed in its own command.log. Without `-j 2` and `STEERING_WORKERS=1` signoff would start the nominal run and all five samples at once, with two pairs each.

`make steering-sweep` runs the bench `steering_sweep` (the same script with `--sweep`), which releases code 0 as above and then steps through all 64 codes in one closed-loop run, each held for 300 ns and read by the same rule with the slope fitted on code 1. Every step leaves a tail of the same sign, about 0.28 mV at the step, and the tails add up. With 300 ns a code and a time constant near 500 ns the earlier tails sum to about 0.35 mV when each code is read, under the rule's 0.5 mV. The bench prints every code's phase and the step from each code to the next, and `scripts/plot_steering.py` draws each step less 39.06 ps into doc/plots/steering_dnl.png. The sweep simulates 19.2 us in one ngspice run. `--first-code` (or `STEERING_FIRST_CODE`) starts it from a later code, released once from code 0's lock, and `--trace` reads the codes of a sweep trace written before, as far as it goes, without running ngspice.

## Results

The figures below come from the clean-clone CI run of 2026-12-22 on commit 20d5662 (`.ci/run`, extracted ring with its fingers merged, every other block from its schematic, loop filter 1.94 kohm and 272 pF, 2:1 ring tuning mirrors). The four corners ran side by side, each with two pairs at a time, alongside the lane, loop gain and flow benches, at a load average of 11 to 14 on eight cores.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| span_ps | 2461.9 | 2461.5 | 2461.8 | 2462.3 | 2420 to 2500 |
| largest_step_ps | 39.4 | 40.0 | 39.9 | 39.1 | at most 80 |
| least_step_ps | 37.7 | 36.6 | 36.3 | 38.9 | at least 1 |
| overshoot_pct | 4.1 | 4.4 | 5.5 | 5.1 | at most 10 |
| settle_ns | 30.4 | 34.3 | 45.3 | 89.1 |  |
| phase_per_mv_ps | 5.11 | 5.34 | 5.33 | 4.44 |  |
| integrator_settle_1_ns | 30 | 40 | 30 | 40 |  |
| step_segment_ns | 250 | 250 | 250 | 250 |  |
| band | 9 | 5 | 6 | 14 |  |
| vdiff_400_mv, lock_vdiff_mv | 52.1, 53.0 | 80.4, 81.8 | 76.5, 86.2 | 14.7, 10.7 |  |
| release_runs | 2 | 3 | 4 | 4 |  |
| retries | 0 | 0 | 0 | 0 |  |
| runs | 26 | 27 | 29 | 27 |  |
| simulated_ns | 3484 | 3554 | 3640 | 3608 |  |
| time_points | 174,681 | 178,155 | 182,560 | 184,131 |  |
| cpu_s | 1864 | 1875 | 1861 | 2063 | 600 in the run budget |
| cpu_per_ns | 0.54 | 0.53 | 0.51 | 0.57 |  |
| load_start, load_end | 11.6, 11.4 | 11.6, 11.6 | 11.6, 12.3 | 11.7, 14.0 |  |

Each cell gives the forward step, the overshoot, the settle time of the second code within 2 ps of its read, and the mean across the zero resistor over the last 10 ns of the second code.

| Pair | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 0-1 | 37.7, 4.0, 30.1, -0.132 | 36.7, 4.1, 32.7, -0.107 | 36.5, 5.5, 40.2, -0.097 | 39.0, 4.4, 39.9, -0.184 |
| 6-7 | 39.2, 3.9, 29.8, -0.161 | 39.5, 4.2, 32.5, -0.131 | 39.6, 5.5, 45.0, -0.113 | 39.0, 5.1, 37.2, -0.254 |
| 16-17 | 37.9, 3.7, 29.4, -0.149 | 37.4, 3.7, 32.1, -0.113 | 36.9, 5.0, 27.1, -0.105 | 39.1, 4.3, 39.3, -0.214 |
| 22-23 | 39.1, 4.1, 29.2, -0.164 | 40.0, 3.9, 34.3, -0.133 | 39.9, 5.2, 44.3, -0.118 | 38.9, 5.1, 89.1, -0.249 |
| 32-33 | 37.8, 3.8, 28.8, -0.151 | 37.4, 3.6, 33.9, -0.117 | 36.9, 5.0, 26.5, -0.113 | 39.0, 4.0, 38.7, -0.205 |
| 38-39 | 39.4, 3.9, 28.6, -0.163 | 40.0, 3.9, 33.7, -0.133 | 39.8, 5.2, 43.7, -0.119 | 39.0, 5.0, 38.5, -0.255 |
| 56-57 | 37.7, 3.8, 30.4, -0.152 | 36.6, 4.1, 33.0, -0.118 | 36.3, 5.4, 25.5, -0.114 | 39.0, 4.1, 40.3, -0.207 |
| 62-63 | 39.3, 3.9, 30.1, -0.164 | 39.4, 4.4, 32.8, -0.134 | 39.4, 5.5, 45.3, -0.119 | 38.9, 4.9, 37.5, -0.245 |

Every code met the rule in its first run, with no retry. The first codes held -0.034 to +0.013 mV across the zero resistor and the second codes -0.097 to -0.255 mV. The tail that a step leaves is largest at ff_cold, where the bcs resistor gives the least proportional gain. At ff_cold pair 22-23 stays more than 2 ps from its read until 89.1 ns after the step, because its tail sits near 2 ps for a long time, and the other seven pairs settle within 37.2 to 40.3 ns. Measured against the read under 0.1 mV of the CI run on commit c07459a, the same pairs at ff_cold settled in 117 to 187 ns, so the settle time there depends on a fraction of a ps in the read and is not taken as met. The overshoot is 0.3 to 1.4 points below that run's, because the read under 0.5 mV lies 0.2 to 0.4 ps earlier (see Settling rule). First codes agree with that run within 0.05 ps.

## Sweep results

The sweep was read in two closed-loop runs at tt (extracted ring, schematic blocks, 300 ns a code). The first, `make steering-sweep STEERING_RUN=/tmp/hc/sweep` of 2026-12-22 on commit 6294f6f, stopped on a collapsed time step 12.6 us into its run, at the change from code 41 to code 42 (failure note on the steering sweep's time step). Its trace up to that point was read by the bench itself (`python3 benches/steering.py --sweep --sweep-ns 300 --trace sweep.txt`), which gave codes 0 to 41. The second, `STEERING_FIRST_CODE=41 signoff sim signoff/hawserclock.toml steering_sweep --corner tt --out /tmp/hc/sweep41` of 2026-12-23 on commit 1e874ac, started from code 41 released once from code 0's lock and stepped through codes 41 to 63 in one run. It simulated 7274 ns in 13 ngspice runs (364,186 time points) for 2991 CPU s, 0.41 CPU s a simulated ns, at a load average of 12.0 at the start and 1.0 at the end. The first run had spent about 5400 CPU s on its 12.6 us. Every code met the reading rule, with -0.13 to -0.30 mV across the zero resistor at its read, and the fitted slope was 5.11 and 4.75 ps a mV in the two runs. doc/plots/steering_dnl.png is drawn by `python3 scripts/plot_steering.py /tmp/hc/sweep_part1 /tmp/hc/sweep41/spec/steering_sweep/tt doc/plots/steering_dnl.png` from the figures of both runs.

The 63 forward steps lie between 37.54 and 39.86 ps, with an rms error of 0.68 ps against 39.06 ps. The largest error is -1.52 ps (step 56-57). The codes add up to 2462.5 ps from code 0 to code 63, and the accumulated error stays within -1.35 to +2.42 ps of the nominal phase. The steps follow the sectors of eight codes: the first step of a sector (8k to 8k+1) is the least, 37.54 to 37.79 ps, the last (8k+7 to 8k+8) about 0.7 ps short, and steps 3 to 6 of a sector the largest, 39.4 to 39.9 ps. The six pairs that the pair runs also measure agree with the sweep within 0.35 ps.

Forward step (ps) from each code to the next, from code 0:

| Codes | step 1 | step 2 | step 3 | step 4 | step 5 | step 6 | step 7 | step 8 |
|---|---|---|---|---|---|---|---|---|
| 0 to 8 | 37.78 | 39.00 | 39.59 | 39.78 | 39.73 | 39.57 | 39.19 | 38.38 |
| 8 to 16 | 37.73 | 38.94 | 39.58 | 39.79 | 39.78 | 39.51 | 39.15 | 38.52 |
| 16 to 24 | 37.74 | 38.98 | 39.61 | 39.73 | 39.67 | 39.40 | 39.06 | 38.26 |
| 24 to 32 | 37.60 | 38.80 | 39.38 | 39.67 | 39.64 | 39.56 | 39.03 | 38.33 |
| 32 to 40 | 37.56 | 39.03 | 39.53 | 39.74 | 39.71 | 39.44 | 39.05 | 38.44 |
| 40 to 48 | 37.68 | 39.14 | 39.69 | 39.86 | 39.82 | 39.63 | 39.25 | 38.48 |
| 48 to 56 | 37.79 | 38.98 | 39.52 | 39.75 | 39.69 | 39.56 | 39.02 | 38.32 |
| 56 to 63 | 37.54 | 38.79 | 39.44 | 39.65 | 39.63 | 39.32 | 39.04 |  |

## Mismatch results

The first mismatch run was `make steering-mismatch STEERING_RUN=/tmp/hc/mismatch/run` of 2026-12-22 on commit 61c7938. term50, pad_esd, bias, cml2cmos, clk_receiver, pll_xorpd, pll_chargepump and pll_loopfilter were simulated from their schematic netlists, and pll_ring from the netlist extracted from its drawn layout with its parallel fingers merged, as in the nominal runs above. The nominal run and seeds 1 and 2 ran to the end. Seeds 3, 4 and 5 stopped in their first released run of code 0, before any pair, with "reference edges lie up to 6.15 ps from a fixed period of 2500 ps" (5.94 and 5.93 ps for seeds 4 and 5). Their pads started 0.06 to 0.20 mV apart at time 0, where the source crosses zero, and the crossing found there lay 6 ps ahead of the periodic pad edges (see the failure notes). Each of the three had spent 10 runs, 234 ns and 63 to 80 CPU s.

The lock delay now drops reference crossings in the first half period of a run. A nominal run has none there, so the fix cannot move a nominal figure. Seeds 3, 4 and 5 were then run again with the same seeds on commit 9617ef2, from 2026-12-22 into 2026-12-23, by `STEERING_WORKERS=1 signoff sim signoff/hawserclock.toml steering --corner tt --samples 5 -j 2 --out /tmp/hc/mismatch/rerun`, in which the nominal run and seeds 1 and 2 were stopped as they started, so that seeds 3 and 4 shared the two slots and seed 5 ran alone after them. The table gives seeds 1 and 2 from the first run and seeds 3 to 5 from the second. Both runs held every pair to one ngspice run at a time.

| Figure | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Worst seed |
|---|---|---|---|---|---|---|---|
| span_ps | 2,461.9 | 2,461.3 | 2,460.7 | 2,463.3 | 2,465.0 | 2,463.2 | 2,465.0 |
| largest_step_ps | 39.4 | 42.0 | 41.9 | 40.4 | 42.1 | 45.7 | 45.7 |
| least_step_ps | 37.7 | 34.8 | 35.3 | 36.1 | 31.5 | 32.3 | 31.5 |
| overshoot_pct | 4.1 | 4.2 | 4.4 | 4.2 | 4.1 | 4.3 | 4.4 |
| settle_ns | 30.4 | 31.3 | 30.4 | 30.4 | 30.1 | 31.3 | 31.3 |
| phase_per_mv_ps | 5.11 | 4.98 | 5.16 | 5.01 | 5.15 | 5.07 |  |
| lock_vdiff_mv | 53.0 | 85.9 | 55.4 | 60.8 | 52.0 | 54.3 |  |
| release_runs | 2 | 3 | 2 | 2 | 2 | 3 | 3 |
| retries | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| runs | 26 | 27 | 26 | 26 | 26 | 27 |  |
| simulated_ns | 3,484 | 3,554 | 3,484 | 3,484 | 3,484 | 3,554 |  |
| time_points | 174,681 | 178,142 | 174,641 | 174,607 | 174,619 | 178,139 |  |
| cpu_s | 1,497 | 1,550 | 1,515 | 1,596 | 1,630 | 1,474 |  |
| cpu_per_ns | 0.43 | 0.44 | 0.43 | 0.46 | 0.47 | 0.41 |  |
| load_start | 6.5 | 6.5 | 4.8 | 13.3 | 13.3 | 14.5 |  |
| load_end | 4.8 | 6.4 | 14.0 | 14.5 | 15.0 | 2.1 |  |

| Step (ps) | Nominal | Seed 1 | Seed 2 | Seed 3 | Seed 4 | Seed 5 | Spread of the seeds |
|---|---|---|---|---|---|---|---|
| 0-1 | 37.7 | 34.8 | 37.6 | 38.5 | 38.4 | 42.4 | 34.8 to 42.4 |
| 6-7 | 39.2 | 42.0 | 40.8 | 39.8 | 37.5 | 32.3 | 32.3 to 42.0 |
| 16-17 | 37.9 | 38.0 | 40.5 | 36.1 | 31.5 | 40.5 | 31.5 to 40.5 |
| 22-23 | 39.1 | 38.5 | 41.9 | 40.4 | 41.9 | 41.3 | 38.5 to 41.9 |
| 32-33 | 37.8 | 38.2 | 36.5 | 36.9 | 37.7 | 36.4 | 36.4 to 38.2 |
| 38-39 | 39.4 | 36.0 | 37.4 | 39.4 | 42.1 | 45.7 | 36.0 to 45.7 |
| 56-57 | 37.7 | 37.1 | 35.3 | 39.7 | 32.5 | 38.4 | 32.5 to 39.7 |
| 62-63 | 39.3 | 39.4 | 40.1 | 37.0 | 38.0 | 41.6 | 37.0 to 41.6 |

Every seed met the settle rule in the first run of every pair, and code 0 needed two or three released runs. The band stayed at 9 in every seed, while the control voltage at lock ranged from 52.0 mV to 85.9 mV of vcp - vcn (53.0 mV at nominal).

Mismatch moves each step by up to 6.9 ps from its nominal value, with a standard deviation of 2.7 ps over the 40 steps of the five seeds. The largest step of all seeds is 45.7 ps (seed 5, pair 38-39) and the least 31.5 ps (seed 4, pair 16-17), against 39.4 and 37.7 ps at nominal. Because 64 steps make up one period, the span is the period less the step from code 63 to code 0 of the next turn. It moves only by the error of that one step and stays within 3.1 ps of nominal (2460.7 to 2465.0 ps). The overshoot reads 4.1% to 4.4% and the settle time 30.1 to 31.3 ns, as at nominal.

Every seed meets the specification's steering rows. The largest step is at most 45.7 ps against at most 80 ps (row steering_step), the least step at least 31.5 ps against at least 1 ps (row steering_monotonic), and the span lies between 2460.7 and 2465.0 ps against 2420 to 2500 ps (row steering_span). Every step of every seed is forward. These are not CI rows for mismatch, and five seeds give the spread of a step but not the tail of its distribution.

The nominal run of the same call reads a span of 2461.9 ps, a largest step of 39.4 ps, a least step of 37.7 ps and an overshoot of 4.1%. These equal the tt column of the CI run above, whose figures come from the same files.

A seed simulated 3484 or 3554 ns in 26 or 27 ngspice runs (174,607 to 178,142 time points) for 1474 to 1630 CPU s, which is 0.41 to 0.47 CPU s a simulated ns at one-minute load averages of 2.1 to 15.0 on eight cores. The nominal run took 1497 CPU s. With one pair at a time each run took 25 to 27 minutes of wall time, so the whole target takes three rounds of two runs, some 80 minutes.

## Cost

In the CI run above a corner simulated 3484 to 3640 ns in 26 to 29 ngspice runs, for 1861 to 2063 CPU s at 0.51 to 0.57 CPU s a simulated ns and a load average of 11 to 14, three to three and a half times the 600 CPU s a corner of the run budget. In a development run at ff_cold on the same files with the machine less loaded (load average 0.3 at the start and 6.9 at the end) the same 3608 ns took 1744 CPU s, 0.48 CPU s a ns. The second codes set the cost, seven segments of 250 ns, which the tail at ff_cold needs to come within 2 ps. Before the reading rule took 0.5 mV the second codes ran 411 to 733 ns and a corner 5736 to 7738 ns (CI run on commit c07459a). steering_run_cost stays in signoff/pending.

A ceiling of 50 ps on the time step instead of 20 ps cut the cost by only a fifth in an earlier deck and moved the phase of a fast transient by up to 24 ps, so the step stays at 20 ps.

### Extracted ring

With the drawn ring extracted, the steering bench cost 2276 to 4372 CPU s a corner in the CI run of 2026-12-21 on commit 7aa0cbb, and at tt it did not end within its 60-minute time-out in the CI run on commit 74a5843. ngspice evaluated each of the ring's 680 extracted fingers as a device of its own. The bench now gives ngspice the fingers that share their nets, W and L as one device with `m` (ring page, Simulating the extracted ring). At tt the merged netlist gave the same figures as the CI run on commit 7aa0cbb (span 2463.79 ps against 2463.8 ps, largest overshoot 39.2% in both) for 1748 CPU s in 1958 ns of simulation (0.89 s a ns), and ff_cold took 1925 CPU s in 2122 ns.

| Figure | tt | ff_cold |
|---|---|---|
| span_ps | 2463.8 | 2462.1 |
| largest_step_ps, least_step_ps | 40.7, 38.3 | 39.0, 38.5 |
| largest_overshoot_pct | 39.2 | 37.1 |
| latest_settle_ns | 75.1 | 97.4 |
| band | 9 | 14 |
| retries | 0 | 0 |
| runs, simulated_ns | 17, 1958 | 16, 2122 |
| cpu_s | 1748 | 1925 |

Runs: `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/s5/steer_C`, 2026-12-21, extracted ring with its fingers merged, on 8 cores shared with a lane run and a flow run.
