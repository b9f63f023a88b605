# model_bench_cpu, attempt 2

Change: on top of attempt 1, the transmit run takes 10 ps steps at most in place of 5 ps, which halves its time points (792 against 1542). The data bit boundary moved from 482.89 to 483.37 ps after the clock edge (482.78 ps with 2.5 ps steps) and the clock driver delay from 190.35 to 190.42 ps.

Figure: at tt the bench took 213.2 CPU s (block runs 140.0 s, build 55.4 s, model runs 17.8 s) with the machine at a load average of 8 to 9, and the transmit run 9.2 s of it. The same decks, run by the bench's own `model` function one ngspice at a time beside a lane run at a load average of 10 to 11, took 186.9 s (118.2, 55.8 and 12.9 s). Training chose band 9, steer 38 and de-emphasis 4 in 106.26 us with a loop voltage of -0.0342 V, an eye of 225.51 mVppd and 0.9766 UI and a wake time of 0.32 us, as before either attempt. The fault rerun with the preamp outputs swapped took 197.9 CPU s (block runs 125.9 s) and left training_time and wake_time unmeasured, so the fault still fails training_time. The build, which no setting of the model bench reaches, is a quarter to a third of the total, and it took 43.6 to 71.2 s for the same sources in the runs of the day.

Run: `signoff sim signoff/hawserclock.toml model --corner tt --out /tmp/hc/cost/model_after2` and, with tests/faults/preamp_outputs_swapped.patch applied to a copy of the tree, `--out /tmp/hc/cost/model_fault2`, 2026-12-21, schematic, on the project's 8-core machine shared with other jobs.
