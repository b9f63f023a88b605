# pll_chargepump headroom at 110 C

The pump DC bench sweeps vcp - vcn from -0.2 to +0.2 V and prints the least margin of each stacked device over its VDSAT. Every device keeps at least 0.1 V at ss_cold, X1, X4 and ff_cold, but not at 110 C. Runs are schematic, `signoff sim signoff/hawserclock.toml pump_dc` at each corner and crossing (X4 and X5 from copied decks), on 2026-12-21 after 04:00 UTC, on the pump as it stood in the work tree then.

| Least margin over VDSAT (V) | ss_cold | ss_hot | X5 | ff_cold | X2 | X3 |
|---|---|---|---|---|---|---|
| detector output unit | 0.113 | 0.054 | 0.040 | 0.129 | 0.054 | 0.062 |
| NMOS cascode | 0.108 | 0.071 | 0.076 | 0.155 | 0.065 | 0.123 |
| PMOS source | 0.109 | 0.076 | 0.071 | 0.113 | 0.074 | 0.078 |
| PMOS cascode | 0.123 | 0.055 | 0.053 | 0.128 | 0.023 | 0.064 |

Every device is still in saturation and the differential error current stays at 0.12 to 0.17 uA, so the pump works at every run. The shortfall is against the rule of 0.1 V over VDSAT that the pump was sized to at ss_cold, and the PLL page already notes it at the locked corner ss_hot. The worst case is the PMOS cascode at X2 (ff, 1.14 V, 110 C), 23 mV from triode with the upper output at 0.694 V. VDSAT grows with temperature in every device of the stack, while 1.14 V leaves the stack no more room than at ss_cold.

## Proposed fix

The PMOS source and cascode should be sized at ss_hot and X2 rather than at ss_cold, with a lower current density (wider devices, or the pump current cut to what the tuning range needs) so that their VDSAT at 110 C falls by about 0.08 V, and the cascode gate should come from a bias that tracks VDSAT over temperature instead of a fixed drop. The detector output units need the same check. The fix is covered by pump_dc at ss_hot, X2 and X5 with every margin at least 0.1 V.
