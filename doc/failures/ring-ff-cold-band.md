# Ring band range at ff_cold

In the lane bench at ff_cold (`signoff sim signoff/hawserclock.toml lane --corner ff_cold`, loop filter held at mid-scale), band 0 ran at 960 MHz and band 15, the slowest, at 438 MHz. The clock-path run that followed never settled its lock phase, so the lane gave no figures at that corner.

The cause was a missing load, not the capacitor bank. The ring benches placed 100 fF of estimated clock wire on every ring phase, while the lane and the clock decks of its bench placed none, so the lane's ring ran about 12% fast. The wire is now one subcircuit (`ring_wire`, 100 fF a phase) that the lane, the lane bench's clock decks, the ring benches and the lock bench all place. The ring benches also carry exactly the lane's converter load, sixteen cml2cmos inputs a phase.

With those loads the band table at ff_cold (ring_band, schematic, run 2026-12-21) gives 405.2 MHz in band 14 and 391.2 MHz in band 15, so the slowest band reaches below 400 MHz and band 14 is within 1.3% of it. The lane bench's own band search was run alone at ff_cold with its clock deck (pll, bias, replica, the sixteen converter loads and the wire, loop filter held at mid-scale, schematic, 12 ns a band, 2026-12-21). It gave 779.7 MHz in band 0, 407.3 MHz in band 14 and 393.0 MHz in band 15, and chose band 15. The bench's probe lock step (clock deck with driver and channel, band 15, steer code 0, loop filter from mid-scale, 300 ns, 477 s of CPU time) was then run alone at ff_cold. Its lock phase stayed within 5 ps of its final value from 190.7 ns on, where the run without the wire never settled. The bank is unchanged. The margin at the slow end is one band, and the whole lane at ff_cold has not yet been run with the wire.
