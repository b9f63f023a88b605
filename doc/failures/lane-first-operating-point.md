# Singular matrix at the lane's first operating point

With the KLU solver the first operating point of the lane reports "singular matrix" at the tail node of a driver segment, whose devices are all off before the predriver settles. ngspice then completes dynamic gmin stepping and the transient runs to its end (data run at tt, 4387 points). The lane bench had treated every singular-matrix line as a failure, so it stopped at every corner. It now fails on a failed gmin or source stepping, an iteration limit, a time step that is too small or an aborted run, and it still checks that every transient reaches its stop time.
