# Ring layout: metal2 spacing at the generated gate contacts

The first DRC run of the drawn ring (`signoff run signoff/ring.toml --only drc,lvs`, 2026-12-21) found 878 Metal2 spacing errors (M2.b) and, after the first change, 642 Via1 enclosure errors (V1.c) and 107 endcap errors (V1.c1).

## Cause

With `conn_gates 1` the kit's Magic MOS generator joins the gate contacts of a multi-finger device with a Metal2 bar as well as a Metal1 bar. The Metal2 bar lies 0.15 um from the Metal2 over the source and drain contacts, against 0.21 um in the rules. With `viagate 0` the bar goes away, but the poly contacts then carry only 0.16 um of Metal1, which cannot enclose a Via1.

## Fix

Every device is drawn with `viagate 0`, and the layout script adds the gate via with its own 0.3 um Metal1 pad. Devices with a gate length of 0.5 um or more take it over the middle finger. The pairs and switches (0.2 and 0.13 um) take it 0.5 um past the end of the gate bar, because their contacts are too close for a pad between them. The b3 switch uses the right end, since its left end met the riser of the b0 keeper, which LVS reported as b0 shorted to b3.
