# model_bench_cpu, attempt 3

Change: the bench gives ngspice the extracted ring's parallel fingers (same nets, W and L) as one device with `m` (ring page, Simulating the extracted ring), which makes its ring runs about three times cheaper. The bench's cpu_s now counts the whole bench (block runs, build and model runs); before, it printed the block runs alone, so the README's CPU table left out the build and the model runs.

Figure: in the lane bench's model part at tt the block runs took 112 CPU s and the build and model runs 77 s (build 58 s), 189 s in all, and at ss_cold 202 s in all, against 180 s budgeted and 230 to 277 s of block runs alone with the fingers apart.

Run: the model part of `signoff sim signoff/hawserclock.toml lane --corner C --out /tmp/hc/s5/lane_C`, 2026-12-21, extracted ring, on 8 cores shared with other jobs.
