# Channel too costly for the lane

The first channel put half of every segment's delay in ladder sections of 50 ps, which gave 33 sections on each of the eight conductors and about 4500 elements. A 12 ns transient took 17.8 s of CPU time for 6020 time points, so a 450-bit lane would have spent more time in the board model than in its transistors. The ladder share was cut to 30% of the delay in sections of at most 75 ps. This leaves 15 sections a conductor and 2300 elements, and the same transient now takes 5.3 s on a lightly loaded machine.
