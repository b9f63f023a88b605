# ring_phase does not lock at the fast, hot crossings

The locked-ring bench (ring_phase) failed at three crossings on commit ad65f5a, 2026-12-23, with the extracted ring and every other block as schematic (`signoff sim benches/crossings.toml ring_phase --corner xN --at bsel=N`), while it passed at the four locked corners and at the other five crossings.

| Run | Band | Held frequency (MHz) | Start (mV) | Settled (mV) | Result |
|---|---|---|---|---|---|
| x2 (ff, bcs, 1.14 V, 110 C) | 13 | 402.0 | -15.6 | -30.4 | locked run moved 2.61 ps over its last 20 ns, 2 ps allowed |
| x3 (ff, bcs, 1.26 V, 110 C) | 13 | 414.4 | -110.6 | -176.2 | settle run moved 35.4 ps, 20 ps allowed |
| x6 (ff, wcs, 1.26 V, 110 C) | 6 | 413.9 | -106.8 | -179.6 | settle run moved 33.8 ps, 20 ps allowed |

## Cause

The bench starts its settle run at the vcp - vcn that a Kvco of 130 MHz/V gives from the held frequency, and starts the judged run once from the settle run's mean. At the fast, hot crossings the tuning gain is about half of that guess, so the filter starts 15 to 70 mV from where it settles. One 70 ns settle run takes the frequency error out but leaves the integrating capacitor's slow tail (about 490 ns, see the PLL page) in the judged window. The ring itself locks in each case.

The bands of x3 and x6 were taken from the band deck, which holds vcp and vcn at vdd/2, while the locked ring sits at the pump's common mode (0.77 V), which runs it 3.5% faster. With the loop held at the pump's common mode, as in the logic's band search, the nearest bands are 14 at x3 (402.8 MHz, +0.7%) and 7 at x6 (395.4 MHz, -1.2%).

## Fix

A settle or judged run that moves more than its limit is made again from its own mean vcp - vcn and lock phase, up to three runs of each kind (benches/ring_phase.py, with tests). The runs of 2026-12-23 after the change (the change as committed in b95940f, run from its work tree before the commit):

| Run | Band | Settle runs | Judged runs | Movement (ps) | Worst spacing error (ps) |
|---|---|---|---|---|---|
| tt | 8 | 1 | 1 | 0.03 | 0.68 |
| x2 | 13 | 1 | 2 | 1.30 | 0.47 |
| x3 | 14 | 1 | 2 | 1.84 | 0.47 |
| x3 | 13 | 3 | 3 (fails) | 8.48 | |
| x6 | 6 | 3 | 3 (fails) | 6.42 | |

At tt every printed figure is unchanged. At x3 in band 13 and x6 in band 6 the loop settles near -183 mV, where the pump outputs lie near the ends of their range, and the lock phase still wanders by 8 to 14 ps over 20 ns after three restarts. Those bands are not the ones that the band search picks, but they show that a band 3.5% from 400 MHz at the fast, hot crossings leaves little tuning. The crossed-corner page lists it.
