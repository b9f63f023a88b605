# Ring band range at ff_cold

In the lane bench at ff_cold (`signoff sim signoff/hawserclock.toml lane --corner ff_cold`, with the loop filter held at mid-scale), band 0 ran at 960 MHz and band 15, the slowest, at 438 MHz. The clock-path run that followed never settled its lock phase, so the lane gave no figures at that corner. The ring's band table had been taken with fewer slicer-clock loads on each phase than the lane now carries (sixteen cml2cmos inputs a phase, balanced by dummies), and at ff_cold the fast devices leave the slowest band 9.5% above 400 MHz, near the edge of the loop's tuning range. The fix is to extend the bank at the slow end (a larger fixed capacitor or a fifth band bit) and to retake the band table with the lane's loads at every corner. Until then the lane rows stay open at ff_cold.
