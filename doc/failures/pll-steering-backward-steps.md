# Steering stepped backwards at every sector start

The first detector weighted each detector by switching units of its own tail, so a code changed the tail current and with it the detector's own zero crossing. The open-loop detector-curve bench (pll_detector, tt, schematic) measured a step of -24.8 ps from code 0 to 1 and -26.5 ps from code 8 to 9, while 6 to 7, 7 to 8 and 63 to 0 stepped +70.0, +83.6 and +82.1 ps. The detector now keeps a constant 40 uA tail at every code and folds its own outputs into NMOS diodes near ground. The code only turns on weighted mirror units of those diodes, so the detector curves stay fixed and the lock phase moves the same way at every code.
