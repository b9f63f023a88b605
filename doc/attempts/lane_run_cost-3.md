# lane_run_cost, attempt 3

Change: the bench gives ngspice the extracted ring's parallel fingers (same nets, W and L) as one device with `m` (ring page, Simulating the extracted ring). The allowance before the compare went from 25 to 35 ns at the same time, which adds 10 ns to the lane transient, because the lane at ss_cold compared 252 bits with 25 ns in the CI run on commit 74a5843.

Figure: 2049 CPU s at tt (model part 189 s, settling 183 s, lane 1677 s for 370 ns) and 2006 s at ss_cold (202, 197 and 1607 s), against 3052 to 3189 s with the fingers apart and 1800 s budgeted. The lane transient took 4.3 to 4.5 CPU s a simulated ns against 6.7 before. Both corners compared 0 errors, 276 and 260 bits.

Run: `signoff sim signoff/hawserclock.toml lane --corner C --out /tmp/hc/s5/lane_C`, 2026-12-21, extracted ring, on 8 cores shared with other jobs.
