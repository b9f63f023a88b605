# preamp_crossing, attempt 3

Change: on top of the slicer of attempt 2, the rx_preamp sinks went from 64 um / 1 um to 48 um / 0.5 um (ng=12) with their diode at 12 um / 0.5 um, the loads from 2 um / 18.5 um to 2 um / 21 um, and the replica resistor from 1 um / 128 um to 1 um / 150 um, so that the sinks come out of triode at ff and 110 C and the larger loads spend the bandwidth that the shorter sinks free. The device count and order are unchanged.

Figure: the preamp AC bench gave a gain of 3.41 at X3 (3.25 before) and 3.37 at X2 (3.21), with the sinks 2 mV over VDSAT at X3 (15 mV under before) and the pair 0.108 V over VDSAT. At the locked corners the gain was 4.17, 3.87, 4.57 and 4.20 at tt, ss_hot, ss_cold and ff_cold, and the bandwidth 798, 689, 734 and 909 MHz. With the sinks alone shortened the gain at X3 did not rise (3.22), because the output conductance at X3 is set mostly by the pair, so the loads give only 5% of gain for 13.5% of resistance. At X3 the offset bench still failed in sample 4 (s6 does not flip inside the ramp). Its deck run with a ramp of plus and minus 40 mV, 5 mV between decisions, puts s6 in the same gaps as with attempt 2 (-20.9 mV rising, -22.5 mV falling). The other 19 samples gave at most 12.11 mV, and the standard deviation over their 76 slicer offsets was 4.84 mV, against 13.70 and 5.05 mV with attempt 2. The locked corners were not run, because X3 still fails and the added gain is small, and the change was not kept.

Run: `signoff sim signoff/hawserclock.toml preamp_ac --corner C` at tt, ss_hot, ss_cold, ff_cold, X3 (`--corner ff_cold --at temp=110`) and X2 (with `--at vdd=1.14`), and `signoff sim signoff/hawserclock.toml offset --corner ff_cold --at temp=110 --samples 20 -j 2`, 2026-12-21, schematic.
