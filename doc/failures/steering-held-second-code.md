# Held run of a pair's second code did not settle

To cut the steering bench's cost, the second code of each pair was read from a held run of 80 ns of its own instead of waiting about 500 ns for the integrator tail after the step. The held run started where the step segment ended, with the ring at the phase that the resistor voltage predicts and the integrator at the mean of vcp - vcn, and the step segment was cut to 200 ns for code 1 and 1.15 times code 1's phase settle time for the other pairs.

In development runs at four corners (`signoff sim signoff/hawserclock.toml steering --corner C`, 2026-12-22, commits c0098de and 7a25639, schematic blocks with the extracted ring, 1.94 kohm and 272 pF) the held run of code 1 ended with 0.29 to 0.34 mV across the zero resistor at tt and ss_hot, and the held runs of codes 7 and 17 moved 0.6 to 2.2 ps between their last two 10 ns means at every corner. Every pair needed its retry, and the runs were stopped before they ended.

Cause: restarting the loop is a disturbance of its own. The detector outputs start from the operating point of one instant of the cycle and the filter is clamped for 10 ns, so each restart moves charge into the capacitor, which code 0 needs three to five released runs of 70 ns to remove. One held run cannot remove it.

Fix: the held run was taken out, and the second code is again read at the end of its step segment after its integrator tail has gone. The bench's cost stays in signoff/pending.
