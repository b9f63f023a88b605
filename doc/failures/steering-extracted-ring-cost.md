# Steering time-out with the extracted ring

In the CI run of 2026-12-21 on commit 74a5843 the steering bench at tt had not finished after its 60-minute time-out, so steering_span, steering_step and steering_monotonic gave no value at any corner. In the run before it the same bench had cost 2276 to 4372 CPU s a corner, against about 1800 s on the schematic ring.

Cause: Magic extracts every finger of the drawn ring as a device of its own, so ngspice evaluated 680 MOS devices in the ring where the schematic has about 100 lines with `m` or `ng`. With four lanes, four steering benches of two runs each and the other benches sharing eight cores, the tt bench ran out of wall time.

Fix: the command benches give ngspice the fingers that share their nets, W and L as one device with `m` and the m-weighted mean junction areas (hawserclock/fingers.py). The band deck at tt gave the same frequency to 1e-7 and the same steering figures at tt to the printed digit, at a third of the CPU time. In the CI run on commit 59d9f49 the steering bench cost 1780 to 2165 CPU s a corner and ended in about 40 minutes of wall time.
