# Ring band switch conducting when off

The first band bank switched cap_cmim to ground through a bare NMOS switch. In a transient run at tt with band 7 (b3 off), the bottom node of the b3 capacitor swung from -0.38 V to +0.16 V, so the off switch saw 0.38 V of gate-source voltage and conducted for part of every cycle. The step from band 7 to band 8 came out at 12 % where about 8 % was expected, and the off capacitors added loss.

The bottom node floats when the switch is off, and the drain junction clamps it only near -0.4 V. Each bottom node now has a PMOS keeper (w=0.3u, l=2u, gate on the same band bit) that holds it at vdd while the switch is off. The node then swings between 0.57 V and 1.19 V and the switch stays off. The keeper is weak to avoid loading the capacitor, so the bank nodes take about 15 ns to settle after start-up or a band change. Until then the phases are skewed by up to 10 ps, which is why the phase bench measures only after 28 ns.
