# bias mirror outputs 6 to 8 % low

The first bias block used 24 um by 3 um PMOS mirror devices, and the DC bench (`signoff sim build/dev/rx.toml bias_dc --corner tt`) gave 94.2 uA at 0.2 V and 92.3 uA at 0.7 V for a 100.1 uA reference. The PMOS diode needed 0.88 V of gate drive, so the NMOS copy feeding it sat at 0.32 V drain voltage against 0.61 V on the reference diode, and the outputs had no headroom left at 0.7 V. The PMOS devices were made 96 um by 2 um and the NMOS pair 4 um long, which brings the diode to about 0.6 V and matches the two NMOS drains. The worst output error is now 3.6 % of the reference (ss_hot, 0.7 V).
