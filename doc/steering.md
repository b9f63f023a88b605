# Steering bench

The steering bench measures how far the PLL lock phase moves for each steer code. It holds the receive end of the clock path alone. Each clock pad is driven through 50 ohm from a source of 220 mVppd differential at 100 mV common mode with about 45 ps edges, the level and edges that the lane delivers at the receive clock pads, and carries its own term50 and pad_esd. The pll parent (clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter and pll_ring) follows. Every ring phase carries the lane's load, which is the shared `ring_wire` element (100 fF a phase) and sixteen cml2cmos inputs grouped by phase pair with `m`, each converter output loaded with 53 fF. The bias block feeds every bias input from the bench reference, and its replica and preamp legs end in 0.6 V sources.

The lock phase is the delay of the rising crossing of a slicer clock copy (the cml2cmos on ph0 and ph4, as the slicers see it) after the rising zero crossing of the forwarded clock at the receive clock pads (v(crxp) - v(crxn)). The lock phase of ph0 falls as the code rises, because each step hands one detector unit to a later ring phase. A forward step is therefore a fall of this delay, and every step and the span are printed with that sign, so nominal steering reads +39.06 ps a code and +2460.9 ps from code 0 to code 63.

## Code pairs

Eight one-code steps are measured: 0-1, 6-7, 16-17, 22-23, 32-33, 38-39, 56-57 and 62-63. They include the first and the last step of four sectors (8k to 8k+1 and 8k+6 to 8k+7), where a detector starts or stops taking units, and codes 0 and 63 give the span. Each pair is one run that holds its first code and then its second code, and the steer lines change with 50 ps edges.

Pair 0-1 runs first, alone, because code 0's lock is the start of every other pair. The other seven run two at a time, in waves of two ngspice runs.

| Segment | Length (ns) |
|---|---|
| code 0 | 100 |
| code 1 | 120 |
| first code of every other pair | 60 |
| second code of every other pair | 1.15 times the settle time of code 1, plus 20, within 50 to 140 |

The second code sets most of the cost, because the loop needs 35 to 43 ns at tt to settle a one-code step within 2 ps, and the reading window adds 20 ns. Code 1 is given 120 ns so that its settle time can be read at every corner, and the other pairs take their second segment from it with 15% margin for the spread between pairs. The first code of a pair starts within a few ps of its lock and settles within 30 ns of the start of its segment, of which the clamp holds the first 10 ns (see Start state), so it is given 60 ns. Code 0 starts from the quadrature estimate, some 25 ps from its lock, and is given 100 ns.

A pair in which either code does not settle is run once more, with its first segment 40 ns longer or its second segment 1.3 times longer, and only the second run is reported. The figure `retries` counts these runs.

## Start state

Each pair starts from its own predicted state, computed in the same bench run. Benches share no results, so the bench first finds these in short runs of its own:

1. Band. The ring with its loads runs alone for 16 ns at vcp = vcn = vdd/2, first in bands 0 and 15, then in the band that a linear period model predicts and its neighbours, until the band nearest 400 MHz is found.
2. Held loop. The whole deck runs 24 ns at that band and code 0 with hold high. Its second half gives the pump's common mode, the phase of the pad crossings, the receiver delay and the ring frequency with the detectors on its phases.
3. Control voltage. The ring alone runs 20 ns with vcp and vcn held by bench sources at the pump's common mode, first at vcp = vcn and then in secant steps on vcp - vcn. The detectors slow the ring, so the target is 400 MHz scaled by the ratio of the ring-alone frequency to the held frequency at vcp = vcn. The search stops within 0.2% of that target.
4. Pair 0-1. Code 0 is placed 10 ps after the point where ph0 is a quarter period before the receiver output (the quadrature point of detector 0). Code 0 locks about 110 ps after that point, but a ring state taken from the ring-alone run starts about 100 ps later than placed, because the detectors change the shape of the loaded ring's waveforms. The ring phases are taken from the last control-voltage run and the filter is set to the tuned voltage. When code 0 does not settle, the pair is run once more with 40 ns more of code 0, and the bench stops if code 0 still does not settle.
5. Other pairs. The first code c of a pair is predicted at the lock phase of code 0 less c times 39.06 ps, plus a correction. The ring phases are set by `.ic` from the locked ring of code 0 in pair 0-1 at the point whose next ph0 crossing falls at that delay after the pads, and vcp, vcn and the filter's zero nodes to their means over the last 20 ns of code 0.

Every pair run holds vcp and vcn at their start levels through 0.1 S for its first 10 ns, then lets the loop go within 0.5 ns. The detector outputs start from the operating point of one instant of the cycle, and without the clamp they pumped about 7 mV into the filter before reaching their cycle mean, which the loop took most of a 90 ns segment to ring out (see the failure notes).

The start error of a pair is the mean ring phase of the edges 2 to 8 ns into the run, while the filter is still clamped, less the phase at which its first code settled. The first wave starts with no correction. Every later wave adds the mean of (correction used less start error) over the first codes already settled, which is the placement that would have started them at their settled phase.

## Settling rule

A phase is read only when it has settled within 2 ps over 20 ns. Every clock edge in the last 20 ns of a segment must lie within 2 ps of the mean of those edges, and that mean is the lock phase of the code. A segment that does not meet this gives no figure. When it still does not after its pair has been run once more, the bench names the code, the segment lengths and the movement in ps, and exits non-zero. The settle time of a code is the time from the start of its segment to the first edge after which the phase stays within 2 ps of its final value. The overshoot of a step is the furthest the phase passes its final value after the step, as a fraction of the step.

Between pairs the lock phases come from separate runs. They are unwrapped to the turn nearest the nominal travel, while the step inside a pair is taken from one continuous trace.

## Figures

| Figure | Meaning |
|---|---|
| span_ps | forward lock phase travelled from code 0 to code 63, unwrapped |
| largest_step_ps | largest forward step of the eight pairs |
| least_step_ps | smallest forward step of the eight pairs, negative for a backward step |
| step_A_B_ps | forward step of each pair |
| lock_phase_C_ps, settle_C_ns | lock phase of each code modulo 2500 ps, and its settle time |
| spread_C_ps | largest distance of an edge from the mean in the last 20 ns of each code |
| overshoot_B_pct, largest_overshoot_pct | overshoot of each step, and the largest of them |
| latest_settle_ns | longest settle time of a second code |
| start_error_A_ps | ring phase 2 to 8 ns into the run less the settled phase of the first code A |
| prediction_error_A_ps | settled ring phase of the first code A less its predicted phase (correction included) |
| correction_A_ps | correction added to the predicted phase of the first code A |
| segments_A_B_ns, step_segment_ns | both segment lengths of a pair added up, and the second segment of the pairs after 0-1 |
| retries | pairs run a second time because a code did not settle |
| band, common_mv, receiver_delay_ps, held_mhz, vdiff_400_mv | start-state search |
| lock_vdiff_mv, lock_common_mv | vcp - vcn and the common mode at the lock of code 0 |
| runs, simulated_ns, cpu_s | ngspice runs, simulated time and CPU time summed, printed also when the bench stops |

The measurement is in hawserclock/steering.py, tested in tests/test_steering.py with synthetic traces of known steps and overshoot.

## Results

The runs below are `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/loop/C_a2` of 2026-12-21 at tt, ss_hot, ss_cold and ff_cold, on the schematic netlists of every block (the ring not yet extracted), with the detector fold at 8u/1u and the loop filter at 1.8 kohm and 272 pF. Every figure is from the transistor-level schematic simulation, and each code was read over the 20 ns that closed its segment. One corner ran at a time, with up to two ngspice runs at once.

| Figure | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|
| span_ps | 2469.1 | 2470.4 | 2456.7 | 2467.3 | 2420 to 2500 |
| largest_step_ps | 45.0 | 46.9 | 36.8 | 44.4 | at most 80 |
| least_step_ps | 42.5 | 41.6 | 33.0 | 42.8 | at least 1 |
| largest_overshoot_pct | 0.9 | 0.9 | 14.5 | 1.1 |  |
| latest_settle_ns | 42.6 | 47.7 | 67.7 | 45.0 |  |
| band | 10 | 6 | 6 | 15 |  |
| vdiff_400_mv | 77.8 | 116.7 | 34.5 | 76.9 |  |
| lock_vdiff_mv | 82.1 | 121.5 | 30.7 | 79.6 |  |
| step_segment_ns | 69.0 | 74.9 | 97.8 | 71.7 |  |
| retries | 0 | 0 | 0 | 0 |  |
| runs | 18 | 18 | 17 | 15 |  |
| simulated_ns | 1303 | 1344 | 1489 | 1274 |  |
| cpu_s | 1055 | 1300 | 1431 | 1580 | 600 in the run budget |

| Pair at tt | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 44.2 | 60.1, 42.6 | 0.76, 0.24 | 0.5 | -26.9 |
| 6-7 | 45.0 | 29.9, 37.3 | 0.53, 0.42 | 0.4 | 6.2 |
| 16-17 | 42.7 | 29.5, 36.9 | 0.60, 0.25 | 0.6 | 6.5 |
| 22-23 | 45.0 | 6.8, 36.7 | 0.74, 0.32 | 0.5 | 1.9 |
| 32-33 | 42.9 | 6.4, 38.8 | 0.64, 0.38 | 0.6 | 1.3 |
| 38-39 | 45.0 | 3.6, 36.1 | 0.62, 0.44 | 0.9 | 0.6 |
| 56-57 | 42.5 | 27.9, 35.4 | 0.46, 0.30 | 0.7 | -4.9 |
| 62-63 | 44.9 | 15.2, 37.6 | 0.59, 0.42 | 0.7 | -2.7 |

| Pair at ss_hot | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 43.9 | 70.3, 47.7 | 0.67, 0.41 | 0.9 | -37.7 |
| 6-7 | 46.5 | 27.5, 42.5 | 0.47, 0.25 | 0.3 | 4.7 |
| 16-17 | 42.5 | 32.1, 44.6 | 0.54, 0.14 | 0.2 | 6.5 |
| 22-23 | 46.9 | 4.4, 44.4 | 0.16, 0.24 | 0.4 | 1.1 |
| 32-33 | 43.0 | 9.0, 44.0 | 0.23, 0.13 | 0.2 | 2.2 |
| 38-39 | 46.9 | 3.8, 43.7 | 0.13, 0.24 | 0.4 | 0.5 |
| 56-57 | 41.6 | 30.6, 43.0 | 0.52, 0.16 | 0.2 | -3.4 |
| 62-63 | 45.8 | 30.3, 42.8 | 0.51, 0.27 | 0.4 | -3.3 |

| Pair at ss_cold | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 33.0 | 62.7, 67.7 | 0.66, 0.65 | 14.5 | 20.2 |
| 6-7 | 36.0 | 27.5, 64.9 | 0.57, 0.65 | 11.5 | 4.9 |
| 16-17 | 34.0 | 19.6, 62.1 | 0.67, 0.67 | 10.7 | 4.4 |
| 22-23 | 36.8 | 14.4, 64.3 | 0.70, 0.64 | 11.0 | 3.2 |
| 32-33 | 34.4 | 4.0, 63.9 | 0.76, 0.73 | 10.4 | 0.8 |
| 38-39 | 36.7 | 6.2, 66.2 | 0.67, 0.71 | 11.0 | 1.0 |
| 56-57 | 33.2 | 35.5, 63.0 | 1.38, 0.76 | 10.7 | -6.6 |
| 62-63 | 35.6 | 25.3, 65.3 | 1.02, 0.74 | 11.8 | -2.9 |

| Pair at ff_cold | Step (ps) | Settle, first and second code (ns) | Spread, first and second code (ps) | Overshoot (%) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 44.4 | 52.5, 45.0 | 0.65, 0.48 | 1.1 | -16.2 |
| 6-7 | 43.0 | 19.8, 37.2 | 0.59, 0.38 | 0.9 | 2.4 |
| 16-17 | 42.8 | 4.4, 36.8 | 0.55, 0.48 | 0.8 | -0.5 |
| 22-23 | 43.0 | 4.1, 36.6 | 0.59, 0.51 | 0.9 | 0.4 |
| 32-33 | 42.9 | 3.7, 36.2 | 0.52, 0.43 | 0.6 | -1.0 |
| 38-39 | 43.2 | 13.5, 36.0 | 0.53, 0.47 | 1.1 | 1.7 |
| 56-57 | 42.8 | 2.8, 37.8 | 0.41, 0.40 | 0.8 | -1.0 |
| 62-63 | 43.1 | 2.6, 37.5 | 0.35, 0.35 | 0.8 | 0.7 |

Every step is forward and between 33.0 and 46.9 ps, and the span lies within 10 ps of nominal at every corner. At tt, ss_hot and ff_cold the sampled steps (42.5 to 46.9 ps) are longer than nominal, so the steps inside the sectors that are not sampled must be shorter, and at ss_cold they are shorter (33.0 to 36.8 ps). With the 2 um fold and the former filter the same pairs read 35.2 to 42.2 ps. The first step of a sector (8k to 8k+1) is shorter than its last (8k+6 to 8k+7), by up to 2.4 ps at tt, 4.4 ps at ss_hot and 3.0 ps at ss_cold. At ff_cold it is shorter by under 0.4 ps in three sectors and longer by 1.4 ps in sector 0. Every pair settled in its first run.

A one-code step overshoots by at most 1.1% at tt, ss_hot and ff_cold and settles within 2 ps 35 to 48 ns after the step. At ss_cold the loop answers faster, passes its final phase by 10% to 15% about 40 ns after the step and settles 62 to 68 ns after it. In the pairs after 0-1 the reading window of the latest second code opened 10.2 ns after it settled at tt, 10.3 ns at ss_hot, 11.6 ns at ss_cold and 13.9 ns at ff_cold.

## Cost

A corner cost 1055 to 1580 CPU seconds in 1274 to 1489 ns of simulation, against 1801 to 2250 CPU seconds and 1986 to 2792 ns with the former loop, and still about twice the 600 CPU seconds a corner in the run budget. The runs averaged 0.81 CPU seconds a simulated ns at tt, which ran first, and 0.96 to 1.24 at the later corners, which ran while the load average of the machine stood near ten on eight cores. The start state simulates about 180 ns, mostly of the ring alone, and pair 0-1 220 ns. Each other pair takes 60 ns of its first code and 69 to 98 ns of its second, which is the settle time of code 1 with 15% margin plus the 20 ns window. Within 600 CPU seconds the seven later pairs would have about 50 ns each, which the settle time of 35 to 68 ns and the two 20 ns windows do not allow.

With one corner at a time and two pairs side by side a corner took 13.0 minutes of wall time at tt, 15.8 at ss_hot, 19.1 at ss_cold and 18.6 at ff_cold. A ceiling of 50 ps on the time step instead of 20 ps cut the cost by only a fifth in an earlier deck and moved the phase of a fast transient by up to 24 ps, so the step stays at 20 ps.
