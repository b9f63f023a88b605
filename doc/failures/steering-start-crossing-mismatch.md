# Reference crossing at the start of a mismatch sample

Three of the five mismatch samples of the steering bench at tt (seeds 3, 4 and 5) stopped in their first released run of code 0 with "reference edges lie up to 5.9 to 6.2 ps from a fixed period of 2500 ps". The forwarded clock source crosses zero at time 0, and the pads start at their operating point there. At nominal the pad differential starts at exactly 0 V and only rises, so no crossing is found until the next period. In these samples the mismatch of the pad, termination and receiver devices left the pads -0.06 to -0.20 mV apart at time 0, so a rising crossing was found 0.2 to 0.5 ps into the run. The periodic crossings trail the source by about 6.9 ps, and that first crossing was 6 ps off their fit.

The lock delay now drops reference crossings in the first half period of a run. A nominal run has none there, so its figures do not change. The unit tests hold a reference that starts just below zero and a later edge 10 ps off the period, which must still fail.

Run again with the same seeds after the fix, all three samples read every pair in their first runs (results in the steering document, Mismatch results).
