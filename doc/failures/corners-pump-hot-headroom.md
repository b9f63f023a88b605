# pll_chargepump headroom at 110 C

The pump DC bench sweeps vcp - vcn from -0.2 to +0.2 V and prints the least margin of each stacked device over its VDSAT (vdss of the PSP model). The pump was sized to keep 0.1 V at ss_cold, and at 110 C it fell short. The worst case was the PMOS cascode at X2 (ff, 1.14 V, 110 C) with 23 mV, at an upper output of 0.694 V.

## Cause

There were two causes. The first is that VDSAT grows with temperature in every device of the stack (for example 0.127 V at ss_cold against 0.183 V at X2 for a PMOS source), while 1.14 V leaves the stack no more room than at ss_cold. The second is that the PMOS cascode gate came from a diode (32u/1u) at about five times the current density of the cascodes. The difference of their gate voltages grows with temperature, so the source VSD rose from 0.238 V at ss_cold to 0.26 V at X2 and took the extra room from the cascode, which needed it more.

## Fix

The NMOS cascodes (128u/2u) and the PMOS cascodes (256u/0.5u) were doubled in width. The PMOS sources went from 64u/0.5u to 128u/0.25u a side, which gives four times the W/L in the same gate area, so the common-mode loop is not slowed (the cmfb diode follows at one eighth). The PMOS cascode diode is now at the density of the cascodes (80u/0.5u), which holds the source VSD at about 0.22 V at both ss_cold and ss_hot. Both rppd drops were then set so that the two devices of each side have about equal margins at X2. The detector units were left at 16u/2u, because shorter units raised the differential error (see pll_chargepump sizing for 110 C).

## Results

Schematic runs of `signoff sim signoff/hawserclock.toml pump_dc` at each corner and crossing, X5 from a copied deck as the page on crossed corners describes. The first value of each cell is the pump before the fix, the second after it.

| Least margin over VDSAT (V) | ss_cold | ss_hot | X5 | ff_cold | X2 | X3 |
|---|---|---|---|---|---|---|
| detector output unit | 0.113, 0.120 | 0.054, 0.071 | 0.040, 0.059 | 0.129, 0.139 | 0.054, 0.074 | 0.062, 0.083 |
| NMOS cascode | 0.108, 0.115 | 0.071, 0.079 | 0.076, 0.083 | 0.155, 0.168 | 0.065, 0.080 | 0.123, 0.140 |
| PMOS source | 0.109, 0.108 | 0.076, 0.067 | 0.071, 0.061 | 0.113, 0.116 | 0.074, 0.066 | 0.078, 0.071 |
| PMOS cascode | 0.123, 0.151 | 0.055, 0.093 | 0.053, 0.097 | 0.128, 0.157 | 0.023, 0.060 | 0.064, 0.101 |
| least of the four | 0.108, 0.108 | 0.054, 0.067 | 0.040, 0.059 | 0.113, 0.116 | 0.023, 0.060 | 0.062, 0.071 |

The differential error current stays at 0.12 to 0.17 uA, and the common-mode decay per cycle falls from between 0.16 and 0.25 to between 0.09 and 0.16 at these runs.

## Still short

The rule of 0.1 V over VDSAT cannot be met at 1.14 V and 110 C with this stack. In weak inversion the model's VDSAT does not fall below about four thermal voltages, 0.132 V (PMOS) to 0.135 V (NMOS) at 110 C. Each side of the pump stacks two devices between its rail and the output nearer that rail, and the sweep puts the outputs 0.1 V either side of the common mode, so the four devices share vdd - 0.2 V, which is 0.94 V. Four devices at that floor with 0.1 V each, plus the 11 mV of the detector's unit and sign switches, need 0.945 V. At practical densities VDSAT is 0.145 to 0.17 V, and the best even split gives about 0.06 to 0.08 V a device, which is where the pump now is. The rule is met at ss_cold and ff_cold, and at X3 for the cascodes but not for the units and the PMOS sources. At X3 the NMOS side could keep 0.1 V with a cascode bias that follows vdd, because its best split moves by about a quarter of the supply, while the fixed drop leaves the extra 0.12 V to the cascodes. The PMOS side at X3 has 0.48 V for two devices whose VDSAT add up to 0.31 V, because the common mode sits 0.05 V above vdd/2 at ff, so it stays short with any split. Meeting the rule at 110 C needs a pump with one device less on each side of the outputs, or a lower VDSAT than this stack can reach.

## Later fix

The pump was redesigned with one device fewer on each side: the PMOS cascodes went, the common-mode reference rose to 0.56 vdd, and a copy of each output's own sense current cancels the output conductance of the uncascoded sources. pump_dc then kept at least 0.104 V over VDSAT at every corner and crossing run, with an error of at most 0.139 uA (the PLL document, pll_chargepump, and the attempt notes of pll_pump_hot_headroom).
