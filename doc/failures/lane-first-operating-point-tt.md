# Lane operating point at tt with the extracted ring

In the clean-clone CI run of 2026-12-21 on commit 7aa0cbb the lane bench failed at tt with "Transient op failed, timestep too small". Training on the model (band 8, steer 32, de-emphasis 4) and the clock settling run (one run) had passed. The first operating point of the lane deck, with the pll and the ring loads set by `.ic` from the settling run, failed in dynamic gmin stepping, true gmin stepping and source stepping, each after singular matrices at the noise nodes of PSP devices in the predrivers and the clock driver. The other three corners passed with the same bench.

Cause: the lane carried `.option rshunt=1e12`, which had been enough for the same trap at ss_cold on the schematic ring. With the extracted ring at tt it was not.

Fix: `.option rshunt=1e10`, 100 pA a volt from every node to ground. The first 0.1 ns of the failed tt deck, run with ngspice alone, then reached its operating point through dynamic gmin stepping, and the same deck with 1e12 failed again as in CI. The whole lane was not run again with it in this session.
