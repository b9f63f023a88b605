# Lane run cost

The first transistor lane deck ran at about 10 CPU seconds per simulated ns (98 s for a 10 ns transient at tt, 1028 accepted time points, about 22 ms a Newton iteration), and its DC operating point took another 50 to 100 s. That is about 12 s a bit against the 1 s a bit of the run budget, so a 450-bit lane cannot fit 13 CPU minutes. The cost is device evaluation of about 1400 PSP transistors and 109 rppd resistors, led by the 32 predrivers of tx_driver, the two rx_demux24 and the kit flops. The eight 4:8 stage load flops on the demux outputs were replaced by one kit inverter each (240 transistors fewer), the second lock run was dropped in favour of the probe run's orbit moved by the code's nominal step, and the eye-centre and probe-lock runs were placed side by side. The lane still costs roughly ten times its budget, which is left open.
