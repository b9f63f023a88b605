# Lane run cost

The first complete transistor lane at tt spent 4442 s of CPU time on 431 ns, about 10 s a simulated ns or 13 s a bit, against the run budget's 1 s a bit. Its DC operating point alone took 50 to 100 s, and a Newton iteration about 22 ms. A 450-bit lane cannot fit 13 CPU minutes at this rate. The cost is device evaluation of about 1400 PSP transistors and 109 rppd resistors, led by the 32 predrivers of tx_driver, the two rx_demux24 and the kit flops. The eight 4:8 stage load flops on the demux outputs were replaced by one kit inverter each (240 transistors fewer), the eye-centre and probe-lock runs were placed side by side, and the run at the chosen code starts from the probe run's orbit and lasts 150 ns instead of a full lock. The lane still costs roughly ten times its budget, which is left open.
