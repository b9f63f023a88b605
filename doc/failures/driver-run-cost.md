# Driver testbench too slow for the run budget

The driver testbench cost 588 to 636 s of one core a corner, and the planted fault reruns it at every corner, against 3 CPU minutes for each. The 16 selectable segments were separate predriver and segment instances, about 500 device evaluations a time point in the driver alone, and four kit reset flops fed the serializer although two of them held constant data.

The selectable segments are now grouped by binary weight. Groups of 1, 2, 4 and 8 segments and the fixed group of 17 are each one predriver and one segment instance with m, so the driver holds five of each and 169 devices with its replica. Two of the serializer inputs are tied to the rails, and one kit flop toggling on its own inverted output makes the other two. The full run now costs 123 to 155 s of ngspice analysis time a corner, and the planted fault's rerun 136 s at tt (schematic, 192.5 ns, 2026-12-21), on a machine whose eight cores were all busy, where the same deck varied by about 15% between runs. A longer largest step (50 ps instead of 20 ps) cut the time points by a fifth but cost more in rejected steps and iterations, and was not kept. The loop gain is measured on the product replica by two ac probes rather than on a copy of it, which would have added about 7% of device evaluations to every time point.
