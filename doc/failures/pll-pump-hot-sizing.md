# pll_chargepump sizing for 110 C

Two steps of the resizing for headroom at 110 C failed and were taken back. Both are schematic runs of the pump_dc deck, the first through the sign-off command and the second as its DC sweep alone.

Doubling the PMOS sources to 128u/0.5u a side, with the cmfb diode doubled to keep the ratio of eight, doubled the gate capacitance on cmfb. The common-mode decay per cycle rose from 0.205 to 0.237 at ff_cold and from 0.216 to 0.249 at X2. The sources are now 128u/0.25u, which gives four times the original W/L in the original gate area, and the decay is 0.112 at ff_cold and 0.124 at X2.

Doubling the W/L of the detector's weighted units and fold diodes at the same area (32u/1u instead of 16u/2u) lowered their VDSAT by about 20 mV at 110 C, but the differential error current rose to 0.21 to 0.26 uA at ss_hot, ff_cold, X2 and X3, above the 0.2 uA allowed. The units' VDS follows ip and in, which the NMOS cascodes hold only to within about 6 mV over the sweep, and at l=1u the units' output conductance turns that into error current. The units stay at 16u/2u.
