# Lock bench run in a band that cannot reach the clock

`make blocks` passed a band only to the start-up bench, so the lock bench ran at its default band 8 at every corner. At ss_cold the extracted ring runs at 350.6 MHz in band 8, and the tuning curve needs about +0.3 V of vcp - vcn to reach 400 MHz. The XOR detectors give no frequency error, so the loop never pulled in. The ring phase slipped by about 3.1 ns every 25 ns over the whole 400 ns, and the post script failed because the phase still moved at the end (`signoff sim signoff/hawserclock.toml pll_lock --corner ss_cold`, 2026-12-22, commit ea4d3a7, extracted ring, 2239 CPU s). In the lane the band is chosen by the frequency-acquisition loop, so this was a bench setting and not a design fault.

The blocks recipe now passes the corner's band from BAND_* to the lock bench as `--at band=N`, as it does `bsel` for the start-up bench. At ss_cold in band 5 the loop locks (see "Ring oscillator and slicer clock converter", Block benches).
