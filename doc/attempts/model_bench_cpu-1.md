# model_bench_cpu, attempt 1

Change: the ring runs set the band lines and the control voltage of each run with `alter`, so ngspice parses each ring deck once instead of once a run (`alterparam` and `reset`). The detector run has a 20 ps step limit in place of 10 ps, which halves its time points (2087 against 4161). The transmit, driver and receiver runs, the ring step limit and every measurement window are as before.

Figure: at tt the bench took 172.5 CPU s (block runs 114.3 s, build 43.6 s, model runs 14.6 s) against 254.2 s (162.1, 71.2 and 20.8 s) before the change. The ring decks gave the same band frequencies, Kvco and converter delay to eight digits. The steer table moved by 0.21 ps at most, the detector unit from 3.435 to 3.422 uA and the clock receiver delay from 257.9 to 258.6 ps. Training chose band 9, steer 38 and de-emphasis 4 in 106.26 us, with a loop voltage of -0.0342 V, an eye of 225.51 mVppd and 0.9766 UI and a wake time of 0.32 us, all as before. The fault rerun with the preamp outputs swapped took 183.6 CPU s (block runs 116.7 s) and printed `train_time_us = failed`. The load differed between the two runs, so their CPU times are not a paired comparison. Run side by side, the three-band ring deck took 45.2 s with `alter` against 48.1 s with `alterparam`, and the detector deck's time points halved.

Run: `signoff sim signoff/hawserclock.toml model --corner tt --out /tmp/hc/cost/model_before` (before, load average 0.3 at its start) and `--out /tmp/hc/cost/model_after1` (after, load average 4.4), the fault rerun with tests/faults/preamp_outputs_swapped.patch applied to a copy of the tree (`--out /tmp/hc/cost/model_fault1`, load average 6.8), 2026-12-21, schematic, on the project's 8-core machine shared with other jobs.
