# lane_run_cost, attempt 2

Change: the model part with the model bench's cuts (attempts 1 and 2 of model_bench_cpu), an allowance of 15 ns in place of 40 ns before the two words of alignment, so the lane lasts 350 ns in place of 375 ns, and settling continuations of 40 ns (up to three) in place of 60 ns (up to two). The allowance is the latest instant at which words could be compared in the CI run, 14.14 ns at ss_hot, set by the first bit's arrival at every corner, plus 0.86 ns. The continuations come from cutting the CI run's settling traces at earlier stop times (the document "Lane transient cost", Settling runs).

Figure: at tt the bench cost 1943 CPU s (model part 185 s, settling 196 s in one run, lane 1561 s for 350 ns), against 2350 s in the CI run, with every row met, 260 bits compared and every other figure within 0.1% of the CI run. At ss_hot it cost 2458 s (180, 466 and 1812 s) and missed prbs_bits with 248 bits. Its settling met the 3 ps rule after 174.6 ns of 200 ns, but the lane's own lock phase then took 27.1 ns to settle, against 4.6 ns after the CI run's 240 ns, so comparing began at 37.1 ns. The continuations went back to 60 ns (up to two), and the allowance was then set to 25 ns, which keeps 10 ns of margin over what the CI run needed for a lane whose lock settles late, as at ss_hot here. The tt run needed one settling run, so it is also the bench as it stands. The bench as it stands has not been run at ss_hot, ss_cold or ff_cold, and at tt the 15 ns version was 143 s over the 1800 s budget, to which the 25 ns allowance adds about 45 s.

Run: `signoff sim signoff/hawserclock.toml lane --corner tt --out /tmp/hc/cost/lane_tt1` (load average 8.9 at its start, 7 to 10 during it) and `--corner ss_hot --out /tmp/hc/cost/lane_sshot1` (load average 6.6 at its start, up to 13 during it), 2026-12-21, schematic, on the project's 8-core machine shared with other jobs.
