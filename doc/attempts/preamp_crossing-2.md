# preamp_crossing, attempt 2

Change: the rx_slicer tail went from 32 um to 16 um and its input pair from 16 um / 0.13 um to 12 um / 0.17 um. The preamp is unchanged. Device count and order are the same, so every seed draws the same normalized mismatch values as before, and the figures compare the same slicers.

Figure: worst slicer of the worst sample, before and after.

| Run | Before (mV) | After (mV) |
|---|---|---|
| tt | 13.55 | 11.05 |
| ss_hot | 8.96 | 7.23 |
| ss_cold | 6.26 | 6.91 |
| ff_cold | 17.66 | 15.28 |
| X2 (ff, 110 C, 1.14 V) | not run | 18.34 |
| X3 (ff, 110 C, 1.26 V) | beyond -19.3 (sample 4, s6) | beyond -19.3 (sample 4, s6) |

At X3 the standard deviation over the 76 slicer offsets of the samples that flip fell from 6.53 to 5.05 mV and the worst of them from 14.50 to 13.70 mV, but sample 4 still fails. A run of that sample's deck with a ramp of plus and minus 40 mV, 5 mV between decisions, puts its s6 offset at -20.9 mV on the rising ramp and -22.5 mV on the falling one. At ss_cold the slicer offsets change by 0.04 mV on average (standard deviation 0.74 mV), and the worst moved because one slicer (sample 12, s4) went from 4.31 to 6.91 mV, one decision step of the bench. At X2 all 20 samples flip, and sample 4, s6 is 0.34 mV over the row's limit.

The slicer's decision time at 5 mV rose from 451 to 489 ps at ss_cold, and its clock pin stays at 32.92 fF at ff_cold. The preamp bandwidth rose to 649 MHz at ss_hot because the slicer gate load fell.

Run: `signoff sim signoff/hawserclock.toml offset --corner C --samples 20 -j 2` for tt, ss_hot, ss_cold and ff_cold, with `--corner ff_cold --at temp=110` for X3 and `--at vdd=1.14` added for X2, 2026-12-21, schematic. The before column of X3 and ss_cold was rerun the same day with the earlier slicer and reproduced 6.26 mV and the failure of sample 4 exactly. The other before figures are those of the receive data path page.
