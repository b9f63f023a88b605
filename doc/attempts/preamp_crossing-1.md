# preamp_crossing, attempt 1

Change: rx_preamp's outputs got NMOS sinks set by a replica of the input pair, and the loads went from 2 um / 14 um to 2 um / 18.5 um, so the pair keeps its saturation at ff and 110 C.

Figure: at ff, 110 C, 1.26 V the preamp gain rose from 2.05 to 3.25 and the pair margin over VDSAT to 0.114 V. The offset bench there failed in 1 of 20 samples (sample 4, slicer s6 beyond -19.3 mV at the pins), against 4 of 20 before. The other 19 samples gave 4.77 to 14.50 mV. The four locked corners stayed within 18 mV (worst 17.66 mV at ff_cold).

Run: `signoff sim signoff/hawserclock.toml offset --corner ff_cold --at temp=110 --samples 20`, 2026-12-21, schematic (the failure note "rx_preamp input pair in triode at ff and 110 C").
