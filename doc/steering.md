# Steering bench

The steering bench measures how far the PLL lock phase moves for each steer code. It holds the receive end of the clock path alone. Each clock pad is driven through 50 ohm from a source of 220 mVppd differential at 100 mV common mode with about 45 ps edges, the level and edges that the lane delivers at the receive clock pads, and carries its own term50 and pad_esd. The pll parent (clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter and pll_ring) follows. Every ring phase carries the lane's load, which is the shared `ring_wire` element (100 fF a phase) and sixteen cml2cmos inputs grouped by phase pair with `m`, each converter output loaded with 53 fF. The bias block feeds every bias input from the bench reference, and its replica and preamp legs end in 0.6 V sources.

The lock phase is the delay of the rising crossing of a slicer clock copy (the cml2cmos on ph0 and ph4, as the slicers see it) after the rising zero crossing of the forwarded clock at the receive clock pads (v(crxp) - v(crxn)). The lock phase of ph0 falls as the code rises, because each step hands one detector unit to a later ring phase. A forward step is therefore a fall of this delay, and every step and the span are printed with that sign, so nominal steering reads +39.06 ps a code and +2460.9 ps from code 0 to code 63.

## Code pairs

Eight one-code steps are measured: 0-1, 6-7, 16-17, 22-23, 32-33, 38-39, 56-57 and 62-63. They include the first and the last step of four sectors (8k to 8k+1 and 8k+6 to 8k+7), where a detector starts or stops taking units, and codes 0 and 63 give the span. Each pair is one run that holds its first code and then its second code, and the steer lines change with 50 ps edges.

Pair 0-1 runs first, alone, because code 0's lock is the start of every other pair. The other seven run two at a time, in waves of two ngspice runs.

| Segment | Length (ns) |
|---|---|
| each released run of code 0 | 70 |
| code 0 | 80 |
| code 1 | 620 |
| released run of the first code of every other pair | 70 |
| first code of every other pair | 80 |
| second code of every other pair | 1.15 times the later of code 1's settle time and integrator settle time, plus 20, within 100 to 760 |

The second code sets the cost. With the loop filter at 1.8 kohm and 272 pF a one-code step settles within 2 ps in about 65 ns at tt, but it leaves the integrating capacitor with a tail of about 0.2 mV across the zero resistor, which falls with a time constant near 480 ns and comes under 0.1 mV only some 460 ns after the step. Code 1 is given 620 ns so that this can be read at every corner, and the other pairs take their second segment from it with 15% margin. The first code of a pair starts from its own released run, within about a ps of its lock and with its integrator at the lock level, so 80 ns hold the clamp, the loop's answer to the start error and the two reading windows.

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
- the mean voltage across the zero resistor over the last 10 ns is under 0.1 mV.

The forwarded clock comes from an ideal source, so its pad crossings are exactly one period apart. The bench takes them as the least-squares fit of a fixed 2500 ps period to the crossings found, and fails when any crossing lies more than 2 ps from that fit. Linear interpolation between the 20 ps time steps moves each crossing by about 0.25 ps rms, and on the pads' own crossings the difference of two 10 ns means of a settled code read 0.26 ps rms, against 0.09 ps with the fitted edges, in the development run above.

The voltage across the zero resistor is (vcp - zerop) + (zeron - vcn), with zerop and zeron the capacitor plates inside the filter instance. Its mean is taken over the samples weighted by time, because ngspice steps unevenly. At lock no mean current flows into the capacitor, so this mean is zero. During the slow tail of the loop it is proportional to the phase still to go, about 7.7 ps a mV at tt by the detector gain of the PLL document, and the two-means rule alone would pass a tail of 30 ps falling with 650 ns or a start 0.5 mV off.

The phase read is the mean over the last 10 ns less the slope times the mean across the resistor, which is the phase that the measured resistor voltage predicts once the tail has gone. The slope of phase against resistor voltage is fitted on the second code of pair 0-1, over its 10 ns means from 10 ns after the step to its end, and used for every pair of the run (figure `phase_per_mv_ps`). The fit is refused when the resistor means move by less than 1 mV. Under 0.1 mV the correction is below 0.8 ps.

A segment that does not meet the rule gives no figure. When it still does not after its pair has been run once more, the bench names the code, the segment lengths and the phase movement or the resistor voltage, and exits non-zero. The settle time of a code is the time from the start of its segment to the first edge after which the phase stays within 2 ps of the phase read. The integrator settle time is the time to the end of the first 10 ns window after which every window's mean across the resistor is under 0.1 mV. The overshoot of a step is the furthest the phase passes the phase read after the step, as a fraction of the step.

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
| runs, simulated_ns, time_points, cpu_s, cpu_per_ns | ngspice runs, simulated time, time points written and CPU time summed, and CPU seconds a simulated ns |
| load_start, load_end | one-minute load average of the machine when the bench started and ended |

The measurement is in hawserclock/steering.py, tested in tests/test_steering.py with synthetic traces of known steps, tails and overshoot.

## Mismatch and sweep

Two targets run outside CI. `make steering-mismatch` runs the bench at tt with `signoff sim ... --samples 5`, five fixed seeds. That switches on the kit's mismatch on every device of the deck, which includes every weighted unit of the four detectors and the pump's inputs, not only the units of one code. `make steering-sweep` runs the bench `steering_sweep` (the same script with `--sweep`), which releases code 0 as above and then steps through all 64 codes in one closed-loop run, each held for 700 ns and read by the same rule with the slope fitted on code 1. Every step leaves a tail of the same sign, and the tails add up. With 700 ns a code and a time constant of 480 ns the sum is about 0.26 mV after each step and 0.06 mV when each code is read. The bench prints every code's phase and the step from each code to the next, and `scripts/plot_steering.py` draws each step less 39.06 ps into doc/plots/steering_dnl.png. The sweep simulates 44.8 us in one ngspice run.

## Results

The runs below are `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/h3b/C` of 2026-12-21 at tt, ss_hot, ss_cold and ff_cold, on the schematic netlists of every block (the ring not yet extracted), with the charge pump and detector as resized for headroom on that day. Every figure is from the transistor-level schematic simulation, and each code was read over the 20 ns that closed its segment. Two corners ran at a time, each with up to two ngspice runs at once.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| span_ps | 2461.9 | 2462.7 | 2459.7 | 2463.4 | 2420 to 2500 |
| largest_step_ps | 39.5 | 42.2 | 40.2 | 40.3 | at most 80 |
| least_step_ps | 36.7 | 37.5 | 35.2 | 38.7 | at least 1 |
| largest_overshoot_pct | 68.5 | 72.4 | 66.9 | 59.0 |  |
| latest_settle_ns | 136.3 | 163.7 | 139.3 | 93.5 |  |
| band | 10 | 6 | 6 | 15 |  |
| vdiff_400_mv | 79.8 | 120.0 | 38.6 | 78.1 |  |
| lock_vdiff_mv | 82.0 | 121.5 | 30.7 | 79.6 |  |
| step_segment_ns | 163.8 | 207.1 | 166.9 | 114.8 |  |
| retries | 0 | 0 | 1 | 0 |  |
| runs | 18 | 18 | 18 | 15 |  |
| simulated_ns | 2377 | 2680 | 2792 | 1986 |  |
| cpu_s | 1945 | 2250 | 2243 | 1801 | 600 in the run budget |

| Pair at tt | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 38.6 | 65.1, 125.1 | 0.12, 0.25 | 61.1 | -1.7 |
| 6-7 | 39.5 | 59.9, 132.3 | 1.15, 0.18 | 66.5 | 4.2 |
| 16-17 | 37.5 | 44.5, 129.4 | 0.63, 0.10 | 65.6 | 4.2 |
| 22-23 | 38.8 | 41.7, 131.7 | 1.12, 0.05 | 66.3 | 2.6 |
| 32-33 | 36.7 | 71.3, 136.3 | 0.73, 0.60 | 68.5 | 1.4 |
| 38-39 | 38.9 | 41.1, 131.1 | 1.05, 0.19 | 66.3 | 1.0 |
| 56-57 | 36.9 | 70.4, 130.4 | 0.98, 0.23 | 65.9 | -4.9 |
| 62-63 | 38.9 | 42.7, 130.1 | 1.09, 0.20 | 66.2 | -2.2 |

| Pair at ss_hot | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 37.5 | 77.7, 162.7 | 0.09, 0.34 | 72.0 | -7.4 |
| 6-7 | 41.8 | 72.5, 162.5 | 0.52, 0.65 | 72.4 | 1.5 |
| 16-17 | 38.7 | 64.6, 162.1 | 0.65, 0.61 | 69.9 | 3.2 |
| 22-23 | 42.0 | 64.4, 161.8 | 0.94, 0.68 | 70.4 | 1.7 |
| 32-33 | 38.6 | 59.0, 161.4 | 0.87, 0.57 | 68.9 | 2.4 |
| 38-39 | 42.2 | 66.2, 163.7 | 0.88, 0.68 | 70.4 | 0.5 |
| 56-57 | 38.1 | 58.0, 160.5 | 0.91, 0.58 | 69.9 | -4.0 |
| 62-63 | 41.7 | 65.3, 162.8 | 0.78, 0.66 | 71.4 | -3.3 |

| Pair at ss_cold | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 35.2 | 135.2, 127.7 | 0.88, 0.33 | 66.9 | -6.8 |
| 6-7 | 40.2 | 67.5, 137.5 | 0.49, 0.35 | 65.7 | 3.9 |
| 16-17 | 36.3 | 57.1, 134.6 | 0.87, 0.28 | 66.2 | 4.8 |
| 22-23 | 39.7 | 51.9, 139.3 | 0.86, 0.26 | 65.3 | 4.0 |
| 32-33 | 35.9 | 34.0, 134.0 | 0.50, 0.32 | 65.6 | 2.4 |
| 38-39 | 39.6 | 51.3, 138.7 | 0.77, 0.33 | 65.4 | 1.4 |
| 56-57 | 35.5 | 40.6, 138.0 | 0.51, 0.30 | 66.5 | -6.1 |
| 62-63 | 39.5 | 52.8, 137.8 | 0.76, 0.26 | 66.1 | -3.2 |

| Pair at ff_cold | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 38.7 | 62.5, 82.4 | 0.41, 0.26 | 59.0 | -1.2 |
| 6-7 | 40.2 | 39.7, 89.7 | 0.57, 0.66 | 53.8 | 1.4 |
| 16-17 | 39.9 | 29.4, 91.8 | 0.31, 0.76 | 53.5 | -2.5 |
| 22-23 | 40.2 | 39.1, 89.1 | 0.37, 0.70 | 54.3 | 0.7 |
| 32-33 | 39.8 | 28.7, 88.7 | 0.50, 0.47 | 53.5 | -1.4 |
| 38-39 | 40.3 | 46.0, 93.5 | 0.63, 0.64 | 54.2 | 1.9 |
| 56-57 | 39.8 | 32.8, 90.3 | 0.57, 1.19 | 53.6 | -1.5 |
| 62-63 | 40.2 | 40.1, 92.5 | 0.63, 0.76 | 53.8 | 1.2 |

Every step is forward and between 35.2 and 42.2 ps, and the span lies within 3 ps of nominal at every corner. The first step of a sector (8k to 8k+1) is shorter than its last (8k+6 to 8k+7), by 0.3 to 1.5 ps at ff_cold, 0.9 to 2.2 ps at tt and 3.3 to 5.0 ps at the two ss corners. Every pair settled in its first run except pair 0-1 at ss_cold (see below).

The loop overshoots a one-code step by 54% to 72%, most at ss_hot, and settles within 2 ps 82 to 94 ns after the step at ff_cold, 125 to 136 ns at tt, 128 to 139 ns at ss_cold and 160 to 164 ns at ss_hot. The reading window of the latest second code opened 7.5 ns after it settled at tt, 23.4 ns at ss_hot, 7.6 ns at ss_cold and only 1.3 ns at ff_cold (code 39). A code that settles later than its window opens gives no figure in the first run and is run again with a longer segment.

At ss_cold code 0 still moved by 2.16 ps in the last 20 ns of its 150 ns segment, so pair 0-1 was run again with 210 ns of code 0, in which code 0 settled after 135.2 ns. The control-voltage search had ended at 38.6 mV of vcp - vcn while the loop locked at 30.7 mV, so code 0 started with the ring fast and swung by 63 ps before it settled. An earlier run of the same command on the same day, before pair 0-1 could be repeated, stopped there with the other seven pairs settled.

## Cost

A corner cost 1801 to 2250 CPU seconds in 1986 to 2792 ns of simulation, three to four times the 600 CPU seconds a corner in the run budget. The repeat of pair 0-1 at ss_cold added 410 ns. The runs averaged 0.80 to 0.91 CPU seconds a simulated ns, and the start state simulates at most 180 ns, mostly of the ring alone. The pairs take 2200 ns at tt, which the loop sets. The second code needs its settle time plus the 20 ns window, and the first code about 100 ns, because it still moves by a few ps after the clamp is let go. Within 600 CPU seconds the eight pairs would have about 65 ns each, which asks for a loop that settles a one-code step within 2 ps in some 25 ns.

With two pairs side by side a corner took 20.4 minutes of wall time at ff_cold, 21.9 at tt, 24.7 at ss_hot and 27.3 at ss_cold. A ceiling of 50 ps on the time step instead of 20 ps cut the cost by only a fifth in an earlier deck and moved the phase of a fast transient by up to 24 ps, so the step stays at 20 ps.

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
