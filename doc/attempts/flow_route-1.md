# flow_route, attempt 1

Change: the first complete run of the flow script (flow/, `make flow`) on the logic, with a core utilisation of 50%, a placement density of 0.60, clock-tree clusters of up to 8 sinks with a buffer every 100 um, repair margins of 0.05 ns, both corners repaired, and at most 30 detailed-route iterations.

Figure: the synthesised logic has 31,045 cells and 4455 flops. Timing was met with estimated parasitics after clock-tree repair (+0.038 ns at the slow and fast corners, 5% derate). Detailed route ended its first iteration with 22,147 violations, Metal2 spacing and shorts above all, and the run did not end, so no routed slack, violation count or core area was printed. CPU time is not known, because the killed tools were never waited for.

Run: `python3 benches/flow.py`, stopped by the bench's own time-out of 3000 s in detailed route, 2026-12-21, on the project's 8-core machine with NUM_CORES=4.
