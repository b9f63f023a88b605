# Steering bench

The steering bench measures how far the PLL lock phase moves for each steer code. It holds the clock path of the lane alone: the bench transmit clock into clk_driver, the channel with its data and neighbour lines idle, term50 and pad_esd on every pad at both ends, and the pll parent (clk_receiver, four pll_xorpd, pll_chargepump, pll_loopfilter and pll_ring). Every ring phase carries the lane's load, which is the shared `ring_wire` element (100 fF a phase) and sixteen cml2cmos inputs grouped by phase pair with `m`, each converter output loaded with 53 fF. The bias block feeds every bias input from the bench reference, and the data replica biases clk_driver.

The lock phase is the delay of the rising crossing of a slicer clock copy (the cml2cmos on ph0 and ph4, as the slicers see it) after the rising zero crossing of the forwarded clock at the receive clock pads (v(crxp) - v(crxn)). The lock phase of ph0 falls as the code rises, because each step hands one detector unit to a later ring phase. A forward step is therefore a fall of this delay, and every step and the span are printed with that sign, so nominal steering reads +39.06 ps a code and +2460.9 ps from code 0 to code 63.

## Code pairs

Eight one-code steps are measured: 0-1, 6-7, 16-17, 22-23, 32-33, 38-39, 56-57 and 62-63. They include the first and the last step of four sectors (8k to 8k+1 and 8k+6 to 8k+7), where a detector starts or stops taking units, and codes 0 and 63 give the span. Each pair is one run that holds its first code for 110 ns and then its second code for 120 ns. The steer lines change with 50 ps edges.

## Start state

Each pair starts from its own predicted state, computed in the same bench run. Benches share no results, so the bench first finds these in short runs of its own:

1. Band. The ring with its loads runs free for 16 ns at vcp = vcn, first in bands 0 and 15, then in the band that a linear period model predicts and its neighbours, until the band nearest 400 MHz is found.
2. Control voltage. The ring runs 24 ns at that band with vcp and vcn held by bench sources, beside the forwarded clock path and the clock receiver loaded by the four detectors. The pump and loop filter run there too, with hold high. Secant steps on vcp - vcn continue until the ring is within 0.2% of 400 MHz at the common mode that the held pump settles to (within 5 mV). The last of these runs gives the ring waveform, the pad crossing times and the receiver delay.
3. Code 0. A 120 ns run at code 0 starts with ph0 a quarter period before the receiver output, which is the quadrature point of detector 0. The ring phase it reaches over its last 20 ns is the lock phase of code 0.
4. Pairs. The first code c of a pair is predicted at the lock phase of code 0 less c times 39.06 ps. The ring phases are set by `.ic` to the free-running waveform at the point whose next ph0 crossing falls at that delay after the pads, and vcp, vcn and the filter's zero nodes to the tuned control voltage at the pump's common mode.

## Settling rule

A phase is read only when it has settled within 2 ps over 20 ns. Every clock edge in the last 20 ns of a segment must lie within 2 ps of the mean of those edges, and that mean is the lock phase of the code. A segment that does not meet this gives no figure, the bench names the code and the movement it saw, and it exits non-zero. The settle time of a code is the time from the start of its segment to the first edge after which the phase stays within 2 ps of its final value.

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
| start_error_A_ps | lock phase reached by the first code of a pair less its predicted phase |
| band, vdiff_400_mv, common_mv, receiver_delay_ps | start-state search |
| runs, cpu_s | ngspice runs and their CPU time summed |

The measurement is in hawserclock/steering.py, tested in tests/test_steering.py with synthetic traces of known steps.

## Results

The run below is `signoff sim signoff/hawserclock.toml steering --corner tt` of 2026-12-21, on the schematic netlists of every block (the ring not yet extracted) with the detector that keeps a constant tail and weights its folded output. It simulated 2128 ns in 18 ngspice runs: six band runs of 16 ns, three tuning runs of 24 ns, the 120 ns run at code 0 and eight pairs of 230 ns.

| Figure | tt | Limit |
|---|---|---|
| span_ps | 2462.3 | 2420 to 2500 |
| largest_step_ps | 40.1 | at most 80 |
| least_step_ps | 37.8 | at least 1 |
| cpu_s | 2517 | |

| Pair | Step (ps) | Lock phase, first and second code (ps) | Settle time, first and second code (ns) | Spread, first and second code (ps) | Start error (ps) |
|---|---|---|---|---|---|
| 0-1 | 37.9 | 100.5, 62.5 | 71.2, 98.7 | 0.11, 0.99 | -4.4 |
| 6-7 | 39.8 | 2365.6, 2325.8 | 68.5, 98.4 | 0.61, 1.22 | -4.8 |
| 16-17 | 37.8 | 1974.6, 1936.8 | 70.6, 98.0 | 0.31, 1.02 | -4.8 |
| 22-23 | 40.1 | 1740.4, 1700.3 | 67.8, 100.3 | 0.72, 1.37 | -4.9 |
| 32-33 | 38.1 | 1350.6, 1312.5 | 69.9, 97.4 | 0.18, 0.96 | -4.2 |
| 38-39 | 39.7 | 1115.4, 1075.7 | 62.2, 99.7 | 0.22, 1.14 | -5.0 |
| 56-57 | 37.8 | 412.5, 374.7 | 71.5, 99.0 | 0.33, 0.88 | -4.3 |
| 62-63 | 39.8 | 177.9, 138.2 | 66.3, 98.7 | 0.49, 1.09 | -4.9 |

Every step is forward. The first step of a sector (8k to 8k+1) reads 37.8 to 38.1 ps and the last (8k+6 to 8k+7) 39.7 to 40.1 ps. The search found band 10 (394.5 MHz at vcp = vcn), 82.1 mV of vcp - vcn for 400.07 MHz, a pump common mode of 621.7 mV and a receiver delay of 250.4 ps. Code 0 locked 139.5 ps after its quadrature estimate, and every pair started from the prediction built on that lock within 5 ps of where its first code settled.

The second code of every pair settled 97 to 100 ns after its step, close to the 100 ns at which its reading window opens. The loop overshoots a step by about half (pair 0-1: the lock phase moves 38.2 ps and passes its final value by 20.9 ps about 38 ns after the step, then rings back by 5.4 ps), which is more than the 65 degrees of phase margin computed for the loop would give. A corner with a slower or less damped loop can therefore leave a pair unread, which the bench reports as a failure with the code and its spread.

At ss_hot (`signoff sim signoff/hawserclock.toml steering --corner ss_hot`, 2026-12-21, schematic, same circuits) the search found band 6 (389.9 MHz), 122.3 mV of vcp - vcn, a pump common mode of 585.1 mV and a receiver delay of 271.4 ps. The 120 ns run at code 0 still moved by 5.9 ps at its end, so the pairs started 14.8 to 17.3 ps from where their first code locked. The second code of every pair still moved by 2.08 to 2.64 ps in its last 20 ns, and five of the first codes by 2.03 to 3.50 ps, so the rule gave no step and the bench fails at ss_hot after 2362 CPU seconds. Codes 16 and 56 settled 625.3 ps and 2188.3 ps of forward phase from code 0, against 625.0 ps and 2187.5 ps nominal. The loop is slower at ss_hot than at tt, and its segments would need to be longer, at further cost, or the loop better damped. ss_cold and ff_cold have not been run.

The clean-clone CI run of 2026-12-21 (commit c7912c6, `signoff run signoff/hawserclock.toml`, schematic) ran the bench at all four corners. tt repeated the figures above, ss_hot stopped on the settling rule at code 1 of pair 0-1 (2.43 ps of movement in the last 20 ns), and the other two corners gave these figures:

| Figure | ss_cold | ff_cold |
|---|---|---|
| span_ps | 2460.2 | 2461.2 |
| largest_step_ps | 38.1 | 38.5 |
| least_step_ps | 34.0 | 37.7 |
| cpu_s | 2499 | 2969 |

A development run of the same pair deck at tt on the earlier detector, which switched units of its own tail, saw code 1 lock about 40 ps later than code 0 (a backward step), while code 0 still moved by 3 ps in its last 20 ns. That detector has been replaced.

## Cost

The bench costs 2517 CPU seconds at tt against the 10 CPU minutes a corner in the run budget. A pair costs about 1.1 CPU seconds a simulated ns, and each of the eight pairs needs 230 ns to meet the settling rule after a step. The pairs after the run at code 0 depend on it only for their start state, so they can run side by side when cores are free, but that does not reduce the CPU time.
