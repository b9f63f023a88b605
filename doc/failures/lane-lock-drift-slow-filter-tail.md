# Lane lock drift from the slow filter tail

With the loop filter at 1.8 kohm and 272 pF, the lane bench at ss_cold (`signoff sim signoff/hawserclock.toml lane --corner ss_cold`, 2026-12-21, extracted ring) stopped with "too few demux words after the lock phase settled". Training on the model and the clock settling run both passed: the settling run met its rule of 3 ps over eight periods after 82 ns, in one run. In the lane the lock phase then moved steadily from 1892 ps to 1856 ps over the 350 ns of the run, so it came within 5 ps of its final value only after 302 ns and too few words were left to compare. The lane transient cost 2323 CPU s.

Cause: the filter's zero at 0.33 MHz gives the closed loop a slow pole near it, with a time constant of about 490 ns. A drift of 36 ps in 350 ns is a frequency error of about 1e-4, or about 0.2 mV of loop voltage, which no prediction of the trained loop voltage reaches, and the 120 ns settling run cannot let a 490 ns tail die away. The settling rule passes a drift of 0.1 ps a ns, because it looks at 20 ns only.

Fix: the filter is back at 2.4 kohm and 22.7 pF, whose tail of about 54 ns the settling run outlasts, and the steering segments are back at the lengths that loop needs. The faster detector fold is kept. A filter zero near 1 to 1.5 MHz, between the two, was not run.
