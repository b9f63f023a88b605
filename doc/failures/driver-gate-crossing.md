# Driver tail starved while the switch gates crossed

The predriver's output stages had strong pull-downs and weak pull-ups, so gp and gn crossed at 0.23 to 0.36 V. A switch barely conducts there, because the tail node sits only about 0.67 V above ground at tt. The tail went into triode at ss_cold, the supply current dipped, and the pads kicked the wrong way before each edge and overshot after it.

Tail decoupling was tried first, with 200 fF of cap_cmim from each segment tail to vdd. It kept the tail in saturation (least margin 209.5 mV in the driver testbench at tt), but it did not restore the current path. In a 12 ns cut of the testbench at tt the two switches of the 17-segment group together still carried almost nothing for about 30 ps of every edge, and the charge stored in the caps returned after the edge as an overshoot of about 25 mV. The wrong-way kick was 46.1 mV (11.4% of the swing) in the full testbench at tt. In a 12 ns cut at ss_cold with the gated output stage described below, the caps also held the transition bits 5% above the repeated bits at mid-UI while they settled, which reads as about 0.5 dB of de-emphasis at code 0. The caps were removed.

The fix is in the predriver. Each output-stage pull-up now has a PMOS in series whose gate is the other switch gate, so a gate can rise only once the other one has fallen, and both switches conduct when they cross. With the old 1.5 um pull-downs (and the tail caps still in place) the gates crossed at 0.03 V, but the fast gate fall pushed the wrong-way kick to about 85 mV. The pull-downs are now 0.75 um. Without tail caps the gates then cross at 0.08 to 0.11 V at tt and 0.06 to 0.08 V at ss_cold, and the kick at tt is 18.3 mV. These crossings come from 12 ns cuts of the driver testbench (schematic, 2026-12-21). clk_driver has the same output stage. The driver testbench prints the least tail margin over every edge and the worst wrong-way kick, and both are given per corner in the driver reference manual.
