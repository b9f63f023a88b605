# Lane start state from the nominal steer step

The first complete lane run at tt started the ring from the probe run's locked orbit (code 0) moved by six nominal steps of 39 ps, the code that the eye centre called for. The loop then carried the lock phase from 455 ps to 545 ps against the transmit clock, with a 567 ps overshoot, and it stayed within 5 ps only after 108 ns. Only 248 bits were left to compare, short of the 254 that the specification's row asks. The steer steps between codes 0 and 6 average about 27 ps in that run, so the nominal step puts the start 70 to 90 ps from the true lock point. The bench now runs 150 ns of the clock path at the chosen code, starting from the moved orbit, and starts the lane from the end of that run. In a standalone run of that step the lock phase settled after 96 ns and stayed within 5 ps to its end at 150 ns (344 s of CPU time). A complete lane with this start has not been run yet.
