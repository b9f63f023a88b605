# ngspice time step collapsing at the stop time

A steering pair run at ss_hot (pair 6-7, 180 ns) stopped with "Timestep too small; time = 1.8e-07, timestep = 2.5e-23" on a band-bit source, exactly at its stop time, so ngspice wrote no data and the bench failed (`signoff sim signoff/hawserclock.toml steering --corner ss_hot`, 2026-12-22, commit c0098de). The same message ended a run of pair 6-7 at its 200 ns stop time in a loop-damping run on the same day. The whole trace up to the stop time had been computed.

Cause: ngspice's last step is cut to land on the stop time, and when what is left is a few zeptoseconds the step is taken as too small.

Fix: when the notes of a run report the collapse within 1 ps of its stop time, the bench runs the deck once more 50 ps longer and counts it in the figure `reruns`. Any other failure still stops the bench.
