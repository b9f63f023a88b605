# Singular matrix at the lane's first operating point

With the KLU solver the first operating point of the lane reports "singular matrix" at the tail node of a driver segment, whose devices are all off before the predriver settles. ngspice then completes dynamic gmin stepping and the transient runs to its end (data run at tt, 4387 points). The lane bench had treated every singular-matrix line as a failure, so it stopped at every corner. It was changed to fail on a failed stepping, an iteration limit, a time step that is too small or an aborted run, and it still checks that every transient reaches its stop time.

A 131 ns lane deck at ff_cold started from a locked clock-path state (band 15, 2026-12-21) then failed both gmin steppings, after which ngspice's source stepping completed and the transient reached its stop time. The bench stopped on the first "gmin stepping failed" line although the operating point was found. Source stepping is ngspice's last fallback, so the bench now fails only on a failed source stepping, together with the other conditions above.
