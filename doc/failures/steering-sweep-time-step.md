# Steering sweep stopped on a collapsed time step at code 42

The first run of the 64-code sweep (`make steering-sweep STEERING_RUN=/tmp/hc/sweep`, 2026-12-22, commit 6294f6f, tt, extracted ring, schematic blocks, 300 ns a code) stopped 12.6 us into its closed-loop run, exactly where the steer lines change from code 41 to code 42. ngspice reported "Timestep too small; time = 1.26e-05, timestep = 2.5e-23: trouble with node vb3#branch" and aborted the transient, so the bench printed no code and exited non-zero. The run had cost about 5400 CPU s, read from the ngspice process, before it stopped 12.6 us into its 19.2 us.

Cause: the time step collapsed on a 50 ps edge of the steer lines, the same kind of collapse that the pair runs meet at their stop time (failure note on the step collapse at the stop time). The node that ngspice names is a band source that does not move, so it shows where the error estimate failed, not what caused it. Why the edge at code 42 and no earlier one failed was not found.

Fix: the bench can now read the codes of a written sweep trace (`--trace`), as far as it goes, and start a sweep from a later code released once from code 0's lock (`--first-code`, or `STEERING_FIRST_CODE` under `signoff sim`). Codes 0 to 41 were read from the trace of the stopped run and codes 41 to 63 from a second run started at code 41, which went through its 22 steps without a collapse (steering page, Sweep results). Why the edge at code 42 failed was not found, and a full sweep in one run may meet the same collapse again.
