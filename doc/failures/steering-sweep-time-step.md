# Steering sweep stopped on a collapsed time step at code 42

The first run of the 64-code sweep (`make steering-sweep STEERING_RUN=/tmp/hc/sweep`, 2026-12-22, commit 6294f6f, tt, extracted ring, schematic blocks, 300 ns a code) stopped 12.6 us into its closed-loop run, exactly where the steer lines change from code 41 to code 42. ngspice reported "Timestep too small; time = 1.26e-05, timestep = 2.5e-23: trouble with node vb3#branch" and aborted the transient, so the bench printed no code and exited non-zero. The run had cost 5445 CPU s of its 19.2 us before it stopped.

Cause: the time step collapsed on a 50 ps edge of the steer lines, the same kind of collapse that the pair runs meet at their stop time (failure note on the step collapse at the stop time). The node that ngspice names is a band source that does not move, so it shows where the error estimate failed, not what caused it. Why the edge at code 42 and no earlier one failed was not found.

The written trace up to 12.6 us was read with the bench's own functions (Reading, lock_delays and the slope fit on code 1) by a one-off script. Codes 0 to 41 all met the reading rule, and their 41 steps are in the steering page, Sweep results.

Fix: open. Candidates are a rerun that starts again from the node voltages at the failed edge (as the pair runs do at their stop time), the steer edges moved off the clock's period grid, or a shorter run per group of codes started from a released state. The sweep has not been run again.
