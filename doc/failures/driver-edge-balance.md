# Ones narrower than zeros at the driver pads

The pads cross where gp and gn are equal, and that moment follows the gate that falls. A rising pad follows gp, which comes from the data node through a pass gate and an inverter. A falling pad follows gn, which comes through two inverters. The two paths did not match, and driver_skew gave ck_to_pad_rise_ps 22.5 ps above ck_to_pad_fall_ps at tt and 32.9 ps above at ss_cold, against 20 ps of duty-cycle error budgeted for the whole transmitter.

The PMOS of the split inverter (xsplitp), which pulls datab up and so sets the falling pad, was narrowed from 2 um to 0.7 um. The narrower device also takes load off the data node, which speeds the rising path. After the output-stage change for the gate crossing the difference is within 1.2 ps at every corner, from driver_skew at tt, ss_hot, ss_cold and ff_cold (schematic, 12 ns, 2026-12-21). The figures are in the driver reference manual.
