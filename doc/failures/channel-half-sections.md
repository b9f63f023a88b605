# Channel ladder built from L sections

The first channel ladder cascaded series-first L sections. With every loss set to zero, the analytic model passed only 0.93 of the signal at 1 GHz and 0.75 at 2 GHz. The lossy model showed the same ripple in an ngspice AC run, where the loss fell from 14.73 dB at 1.9 GHz to 14.14 dB at 2 GHz. The Bloch impedance of such a cascade is sqrt(L/C - w^2 L^2/4) + jwL/2, so each ladder end reflects about 0.22 of the wave at 2 GHz against the 50 ohm T lines. The ladder now uses symmetric pi sections with halved shunts at both ends, and the lossless model passes 0.983 or more up to 2 GHz.
