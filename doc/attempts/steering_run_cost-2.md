# steering_run_cost, attempt 2

Change: the loop settles a one-code step within 2 ps in 35 to 68 ns after the detector fold and the loop filter were resized (pll_loop_damping, attempt 2), so the segments of the steering bench were shortened. Code 0 went from 150 to 100 ns, code 1 from 200 to 120 ns, the first code of the other pairs from 100 to 60 ns, and the second code is still 1.15 times the settle time of code 1 plus 20 ns, now within 50 to 140 ns (100 to 260 before). A retry adds 40 ns to a first code (60 before). The S3 rules are unchanged: each pair starts from its own predicted state, a phase is read only once every edge of the last 20 ns lies within 2 ps of their mean, and an unsettled segment fails the bench with the code, the segment lengths and the movement named. The cost figures are printed also when the bench stops.

Figure: 1055 CPU seconds at tt (1303 ns simulated), 1300 at ss_hot (1344 ns), 1431 at ss_cold (1489 ns) and 1580 at ff_cold (1274 ns), with no retry at any corner, against 1801 to 2250 s before and 600 s budgeted. tt ran at 0.81 CPU seconds a simulated ns. The later corners ran at 0.96 to 1.24 while the load average of the machine stood near ten on eight cores. Each pair after 0-1 takes 129 to 158 ns, and within 600 s it would have about 50 ns, which the settle time and the two 20 ns reading windows do not allow.

Run: `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/loop/C_a2`, 2026-12-21, schematic, four corners one at a time.

Taken back with the filter of pll_loop_damping attempt 2: the segments are at their earlier lengths again, because the 2.4 kohm and 22.7 pF filter needs them.
