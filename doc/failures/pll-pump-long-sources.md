# Long uncascoded pump sources

The first pump with one device less on each side dropped the PMOS cascodes and used long PMOS sources (512u/4u a side, with the cmfb diode at 64u/4u) to keep the output conductance low. The common-mode reference was raised to 0.55 vdd and the NMOS cascode drop lengthened to 50 um, so that the room freed above the outputs went to the detector units and the NMOS cascodes. Every output device then kept 0.1 V over VDSAT at 110 C, but the pump failed in two other ways.

The differential error current was 0.41 uA at X2 and 0.47 uA at ff_cold against 0.2 uA allowed. In a test deck of one PMOS mirror at 60 to 85 uA and 110 C, a single PMOS has an output conductance of about 1.9 to 2.8 uS at 512u/4u, and still 1.6 uS at 768u/12u, so no practical length meets the rule on its own, and the NMOS cascode side adds its share on top.

The common-mode decay per cycle rose to 0.88 at ff_cold and 0.90 at X2. The sources and their diode put about 4,350 um2 of gate on cmfb, 64 times as much as before, which moved the pole at cmfb far below the common-mode loop's crossover.

## Fix

The sources went back to the gate area of the earlier 128u/0.25u sources (64u/0.5u, W/L of 128), which restores the cmfb pole. Their output conductance, and that of the cascode side, is cancelled by a copy of each output's own sense current fed back into that output (see pll_chargepump on the PLL page). The error is then at most 0.139 uA over the corners and crossings run, and the decay at most 0.129.

A step between the two, with the sources at 128u/1u and the cancellation in place, still gave a decay of 0.26 at X2 and 0.24 at ss_cold, because the sources had four times the gate area.

The runs were schematic runs of copies of the pump_dc deck that the sign-off command wrote for ss_hot, with the pump and the corner sections replaced, run with `ngspice -b` on 2026-12-21.
