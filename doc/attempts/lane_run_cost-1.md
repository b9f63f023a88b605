# lane_run_cost, attempt 1

Change: the lane bench takes its codes and start state from training on the model (no searches of its own), each term50 is one rppd with m = 8, the grouped selects and 11-transistor flops are in the demuxes, `.option reltol=2e-3` (21% less transient CPU on a lane slice, the document "Lane transient cost"), one clock settling run from the trained state, and 40 ns of allowance plus 67 words.

Figure: 2350 to 2509 CPU seconds a corner in CI on a loaded machine (model part 237 to 256 s, clock settling 235 to 522 s, lane transient 1743 to 1962 s), and 1915 s at tt on a quieter one, against 1800 budgeted.

Run: the clean-clone CI run of 2026-12-21 on commit f754505, lane bench at four corners, schematic.
