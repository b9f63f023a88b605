# rx_preamp gain short of 3

The first rx_preamp, with a 12 um input pair and 1.5 kohm loads, gave a differential gain of 1.98 at tt in the preamp AC bench (`signoff sim build/dev/rx.toml preamp_ac --corner tt`). The pair ran in strong inversion at about 190 uA a side, so gm/Id was near 7, and the load cannot grow much because the output common mode (half the tail current times the load) eats the pair's drain-source headroom. The pair was widened to 48 um (ng=16) to bring gm/Id near 10, and the loads set to about 1.8 kohm. Gain is now 3.24 to 3.91 over the four corners with the output common mode at 0.33 to 0.36 V.
