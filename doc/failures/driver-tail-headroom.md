# Driver tail short of headroom at ss_cold

The first segment had a 16 um by 0.5 um tail and 8 um switches. The operating point of the driver bench at ss_cold (`signoff sim build/dev/driver/short_ss_cold.toml short --corner ss_cold`, the driver deck cut to 0.1 ns) gave the replica tail 358 mV of source-drain voltage against a PSP vdss of 333 mV, a margin of 26 mV where 100 mV is required. The switches needed about 0.78 V of source-gate voltage for 250 uA, which lifted the tail node, and the narrow tail had a large overdrive. The tail was changed to 24 um by 0.35 um and the switches to 12 um, in the segment, the replica and clk_driver alike. The margin at ss_cold is now 157 mV (406 mV against 249 mV).
