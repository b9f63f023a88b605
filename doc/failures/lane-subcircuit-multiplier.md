# Merged ring loads and kit cells

The seven other bits' slicer clocks and the dummy converters were merged into one cml2cmos instance a phase pair with `m`, because converters on the same pair see the same waveforms. The first lane run with them stopped in its first band run at every corner with "Mismatch: 0 formal but 1 actual params", because ngspice hands `m` on to nested subcircuits and the kit's inv_1 and inv_2 cells inside cml2cmos take no parameters. The output buffer of cml2cmos is now drawn from kit transistors of the same sizes as those cells, and a one-converter deck against an `m=4` converter with four times the load gave the same edge time (2.7558 ns at tt).
