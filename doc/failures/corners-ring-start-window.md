# ring_start fails on slow bands and late settling

The start-up bench failed at the locked corner ss_cold and at X1, X4 and X5, all at its default band 10, while X2 and X3 passed. The ring oscillated in every one of these runs. The failures come from the window in which the post script judges each case, not from a ring that stays still or latches. Runs are schematic, `signoff sim signoff/hawserclock.toml ring_start` with the corner and `--at` settings of the crossing (X4 and X5 from copied decks), on 2026-12-21.

| Run | Band | Band 10 frequency (MHz) | Post script message |
|---|---|---|---|
| ss_cold | 10 | 328 | only 2 rising crossings, the ring is not running |
| X1 | 10 | 333 | only 2 rising crossings, the ring is not running |
| X4 | 10 | 341 | only 2 rising crossings, the ring is not running |
| X5 | 10 | 435 | period not settled |
| X1 | 6 | | period not settled |
| X4 | 7 | | passed, latest settling 10.7 ns |

## Cause

The post script measures every case over the last 8 ns of a 20 ns run and needs three rising crossings of ph0 - ph4 there. At 328 to 341 MHz a period is 2.9 to 3.0 ns, so 8 ns holds two or three rising crossings depending on where the phase falls. The waveforms of the failed X1 and X4 runs hold 6 to 9 rising crossings in each case and a differential swing of about 1.06 V over the last 8 ns, so the ring was running.

The second message comes from the case that starts with every node at 0 V. At X5 it runs with periods of 1.44 to 1.6 ns (near the band 0 frequency of 692 MHz) from 9.5 to 17 ns, and its last period before the end of the run is 2.17 ns against the 2.30 ns of band 10. At X1 in band 6 the same case runs with periods of 1.34 to 1.77 ns from 6 to 12 ns and reaches its 2.49 ns band period only after about 14 ns. In both the 8 ns window still holds a period more than 20% off the others. Every other case of these runs settles to its band period inside the window. Whether the fast start is the band bank, whose keepers settle in about 15 ns at tt, or the ring's own current references starting from 0 V was not isolated, because the bench writes only the phases.

## Proposed fix

The bench should run each corner at the band nearest 400 MHz there (band 6 at ss_cold, 14 at ff_cold, 5 at ss_hot), as the ring page allows with `--at bsel`, and the judging window should hold at least four periods of the measured frequency. The runs should be lengthened to about 30 ns so that the all-zero case settles before that window at ss with bcs passives and 110 C. The message "the ring is not running" should be kept for a run with too few crossings over the whole run, with its own message for a short window. The start of the fast mode should be checked by writing the bank nodes and the reference currents at X5.

## Fix

The deck now runs every case for 30 ns. The post script measures each case's period from its last four rising crossings of ph0 - ph4 over the whole run and judges the last 5.5 of those periods, so the window holds five rising crossings and four whole periods at any band. A case with fewer than four rising crossings over the whole run still fails as a ring that is not running. A run shorter than its window, and a window that holds fewer than five rising crossings, fail with messages of their own. The post script also prints start_freq_mhz, the frequency of the slowest case, so that a run at the wrong band shows.

Schematic runs of 2026-12-21 (`signoff sim signoff/hawserclock.toml ring_start --corner C --at bsel=N`, X1 with `--at vdd=1.26`):

| Run | Band | Result | Latest settling (ns) | Frequency (MHz) | CPU (s) |
|---|---|---|---|---|---|
| tt | 10 | passes | 13.8 | 386.5 | 218 |
| ss_hot | 5 | passes | 17.3 | 403.8 | 199 |
| ss_cold | 6 | passes | 17.4 | 394.4 | 226 |
| ff_cold | 14 | passes | 11.6 | 400.7 | 219 |
| X1 | 6 | passes | 15.4 | 401.2 | 210 |
| ss_cold | 10 | period not settled in the all-zero case | | | 185 |

The CPU figures are the user time of the sign-off command. At ss_cold in band 10 the all-zero case runs with periods of 1.6 to 1.9 ns until about 17 ns and reaches its band period of 3.05 ns only after 20 ns, so the 16.8 ns window of that band still holds the fast periods. The bench passes at every corner at the band nearest 400 MHz, and it still fails at its default band 10 at ss_cold, which is what `make blocks CORNER=ss_cold` runs. The start of the fast mode was not isolated, because the bench still writes only the phases.
