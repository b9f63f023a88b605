# steering_run_cost, attempt 1

Change: a lean deck for the steering bench. The receive clock pads are driven through 50 ohm with the lane's level and edges in place of the clock driver, replica and channel, every pair starts from its own predicted state with the start transient clamped, and one retry is allowed a pair. Two pairs run side by side.

Figure: 2253 to 2779 CPU seconds a corner in CI (1801 to 2250 s in development runs) against 600 budgeted. The deck's cost a simulated ns fell, but each pair still needs 82 to 164 ns after its step to settle within 2 ps, which the loop's damping sets.

Run: the clean-clone CI run of 2026-12-21 on commit f754505, steering bench at four corners, schematic.
