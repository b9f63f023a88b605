# Pump common-mode loop rang near the PLL bandwidth

With the output sources at l=1u (128 um a side) and the sense mirror at l=1u, the common-mode loop rang at about 22 MHz after a 5 uA common-mode step, and each peak was 0.64 of the one before it (pump_dc, ss_cold, schematic). The slow pole was the gate capacitance of the sources on the cmfb diode. The sources and the sense mirror were shortened to l=0.5u at the same W/L, which cut the decay to 0.16 at ss_cold and 0.18 at tt without changing the output headroom, because the PMOS sources sit under cascodes.
