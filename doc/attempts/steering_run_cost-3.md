# steering_run_cost, attempt 3

Change: the bench gives ngspice the extracted ring's parallel fingers (same nets, W and L) as one device with `m`, which brings the ring from 680 MOS lines to about 100 and leaves its waveforms as they were (ring page, Simulating the extracted ring). Segments, pairs and the settling rule are unchanged.

Figure: 1748 CPU s at tt (1958 ns simulated, 0.89 s a ns) and 1925 CPU s at ff_cold (2122 ns), with no retry, against 2276 to 4372 s with the fingers apart and 600 s budgeted. The span, steps and overshoot at tt equal those of the CI run on commit 7aa0cbb to the printed digit. The pairs after 0-1 still need 206 to 232 ns each, because a one-code step takes 68 to 97 ns to settle within 2 ps and each code is read over 20 ns, so the budget would need a loop that settles within about 25 ns (pll_loop_damping).

Run: `signoff sim signoff/hawserclock.toml steering --corner C --out /tmp/hc/s5/steer_C`, 2026-12-21, extracted ring, on 8 cores shared with other jobs.
