# Long logic paths against the 100 MHz core clock

The digital filter adds its Alexander votes as a running sum over the 64 bits of a word, so synthesis builds a chain of 64 conditional increments and decrements. The window update follows on the same path: the threshold of the sum, the integrator and its clamp, the phase and its step, and the excursion record. In the first trial of the stock flow (21 December 2026, ABC in area mode, placement parasitics, no derate) the path from filter.last_data to filter.highest had -36.5 ns of setup slack at the slow corner. With ABC in speed mode and the 5% derate, the flow's clock tree repair still ended at -10.7 ns on filter.lowest.

A rewrite of the filter that keeps its function cycle for cycle was tried in a copy of the RTL. The votes are added as a balanced tree (eight bits a lane, then eight lanes), the window update is worked out for each value of p (-1, 0 and +1) and picked by p at the end, and the excursion record compares both moves of the offset before the step is known. Yosys proved the rewritten module equivalent to the present one (equiv_make, equiv_simple -seq 2, equiv_induct). The same copy registered the sequencer's spread verdict. A delay is written only as its lane is found, and the lane counts as clean only 128 words later, so the registered verdict belongs to the present delays whenever the sequencer reads it. On that copy the filter, sequencer and reset unit benches, Verilator lint, the Yosys synthesis test and the logic bench passed (14 cases, no failure, training in 103.92 us as before).

In the flow the copy still missed timing. After placement (placement parasitics, derate, slow corner) its worst paths were -4.8 ns into filter.lowest, -3.8 ns into control.monitor_tripped (from the word aligner's history select through the mismatch counts and the lane sum into the tracking monitor) and -1.5 ns into the registered spread verdict. The clock tree repair had reached -0.93 ns when the run was stopped. Registering the vote sum as well made the filter unit bench fail its check of the discarded votes, because the counted words move by one cycle.

The fix keeps the filter's timing cycle for cycle and adds latency only where the sequencer can afford it.

| Path | Change | Latency |
|---|---|---|
| filter vote sum | the votes of the first seven bits of every lane are summed one cycle early, from the word on its way into last_data, and only the last bit of each lane waits for the next word. The early sum is added to the window sum while the late votes settle | none |
| word aligner history select | the select starts at the fixed base of the history, so that no adder sits in front of the shifter | none |
| tracking monitor | the lane error sum is registered before the window sum | the monitor trips one cycle later |
| median of the delays | the median and the spread verdict are registered in turn | the verdict follows the delays by two cycles |

Yosys proved the changed word aligner equivalent to the previous one (equiv_make, equiv_simple -seq 2, equiv_induct). The filter holds a different register set, so it was compared in simulation instead. Verilator ran the previous and the changed filter side by side for 400,000 cycles of random words and edges (seed 11, phases of balanced, late, early and slow data, with random enable, steer loads and excursion clears), and steer, integrator and excursion agreed in every cycle over 8,352 steer changes. The same comparison counted 377,237 differing cycles when the late vote of each lane was given the wrong neighbour bit. The unit benches, Verilator lint and the logic bench pass without a change of an expected value.

In the flow run of 21 December 2026 on the changed RTL (`signoff sim signoff/hawserclock.toml flow --corner tt --out /tmp/hc/flow2/run1`), the clock tree stage's repair started at -2.84 ns (filter.highest) and ended at +0.038 ns with estimated placement parasitics. The run was stopped by the time-out in detailed routing, so the slack of the routed and extracted design is not known.
