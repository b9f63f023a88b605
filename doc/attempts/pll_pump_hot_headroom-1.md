# pll_pump_hot_headroom, attempt 1

Change: the NMOS input cascodes (128u/2u) and PMOS cascodes (256u/0.5u) doubled in width, the PMOS sources changed from 64u/0.5u to 128u/0.25u a side, the PMOS cascode diode set to the density of the cascodes (80u/0.5u), and both rppd cascode drops set for equal margins at ff, 110 C, 1.14 V.

Figure: the least margin over VDSAT of the output stack rose from 0.023 V to 0.060 V at ff, 110 C, 1.14 V, from 0.054 to 0.067 V at ss_hot and from 0.062 to 0.071 V at ff, 110 C, 1.26 V, against the 0.1 V rule. ss_cold and ff_cold keep 0.108 and 0.116 V. Two steps on the way (doubled PMOS sources, detector units at 32u/1u) were taken back (the failure note "pll_chargepump sizing for 110 C").

Run: `signoff sim signoff/hawserclock.toml pump_dc --corner C` with the crossing settings of each column, 2026-12-21, schematic (the failure note "pll_chargepump headroom at 110 C").
