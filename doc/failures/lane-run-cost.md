# Lane run cost

The first complete transistor lane at tt spent 4442 s of CPU time on 431 ns, about 10 s a simulated ns or 13 s a bit, against the run budget's 1 s a bit. Its DC operating point alone took 50 to 100 s, and a Newton iteration about 22 ms. A 450-bit lane cannot fit 13 CPU minutes at this rate. The cost is device evaluation of about 1400 PSP transistors and 109 rppd resistors, led by the 32 predrivers of tx_driver, the two rx_demux24 and the kit flops. The eight 4:8 stage load flops on the demux outputs were replaced by one kit inverter each (240 transistors fewer), the eye-centre and probe-lock runs were placed side by side, and the run at the chosen code starts from the probe run's orbit and lasts 150 ns instead of a full lock.

Each term50 is now one rppd with `m=8` in place of eight parallel rppd, which leaves the resistance unchanged (50.0 ohm at tt and 45.4 ohm at ff_cold in the term50 bench) and removes 112 resistor evaluations from the lane. The other bits' converters and the dummies were already grouped by phase pair with `m`. The effect was measured on a 6 ns slice of the whole lane deck at tt (band 12, steer 5, 20 ps largest step, KLU), built by the lane bench from the committed netlist before and after the change with the same tx_driver and rx_demux24, and run twice side by side with one thread each.

| Slice at tt, 6 ns | Before, run 1 | After, run 1 | Before, run 2 | After, run 2 |
|---|---|---|---|---|
| circuit equations | 9554 | 8994 | 9554 | 8994 |
| time points | 569 | 558 | 569 | 558 |
| Newton iterations | 2108 | 2055 | 2108 | 2055 |
| transient CPU time (s) | 35.5 | 32.5 | 39.1 | 33.3 |
| CPU per time point (ms) | 62.4 | 58.3 | 68.8 | 59.7 |
| device evaluation per iteration (ms) | 15.1 | 14.3 | 16.7 | 14.6 |

Device evaluation per iteration fell 5% in the first pair and 13% in the second, and the spread between the two runs of the same deck (10%) is of the same size, so the saving is about 9% with that uncertainty. The lane still costs several times its budget. The searches for band, eye centre and steer code remain in the bench until the real-number model supplies the codes and start state.
