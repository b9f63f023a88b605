# Ring layout: the drawn ring runs in faster bands

With the fixed band capacitor at 236 fF, the extracted ring ran 11.4 to 16.4 % slower than the schematic in the same band (runs of 2026-12-21, `signoff run signoff/ring.toml`). At tt in band 10 it ran at 342.8 MHz against 391.3 MHz, 14.3 % below 400 MHz. The bands nearest 400 MHz moved from 10, 5, 6 and 14 to 6, 2, 3 and 11 at tt, ss_hot, ss_cold and ff_cold, which left ss_hot only two faster bands.

## Cause

Each phase gains 87.6 to 90.0 fF of wiring inside the ring, and the extracted devices carry the drain areas of their layout. At tt in band 10 the frequency ratio corresponds to about 14 % more capacitance a phase than the schematic holds. The fixed capacitor had been sized to put 400 MHz near the middle band on the schematic.

## Fix

The fixed capacitor was cut to 152 fF (cap_cmim, 10 um by 10 um) in the schematic and in the layout script. The size was estimated from the runs above, as the shift of about 2.2 bands (85 fF at the 37 fF band step) that puts 400 MHz near band 8 at tt and leaves faster bands at ss_hot and slower ones at ff_cold. Each new capacitor keeps the lower right corner of the old one, where the TopMetal1 strip of its phase lands, and the Metal5 strap that joins its bottom plate to that of the lower b0 capacitor was lengthened by 2 um.

The extracted band table at tt (`signoff sim` on the hawserclock configuration with the drawn ring added as a `[[cell]]` of parasitics "c", bench ring_band, run 2026-12-21) now has 400 MHz between band 8 (406.9 MHz) and band 9 (390.1 MHz), with band 8 the nearest. The `ring` bench of `signoff/ring.toml`, the Makefile's BAND_* values and the default `bsel` of the tuning, phase and start-up decks were set to bands 8, 4, 5 and 13 at tt, ss_hot, ss_cold and ff_cold. The bands at ss_hot, ss_cold and ff_cold were taken from their offsets to tt in the earlier runs, and only their frequencies in the `ring` bench were measured. In the sign-off run of 2026-12-21 (`make layout`, then `signoff run signoff/ring.toml -j 1`, verdict pass) DRC and LVS passed and the four corners ran at 407.1, 407.2, 401.8 and 405.0 MHz, within 1.8 % of 400 MHz, with a worst spacing error of 2.81 ps at ss_hot. The extracted band table was run at tt only, and the schematic figures of the ring document still hold the 236 fF capacitor.
