# Trained code off the eye centre

The first lane started from the codes that training found on the model (tt, band 9, steer 24, deemph 4, loop voltage -0.0341 V) compared 280 bits without an error, and its eye agreed with the model's within 1%. Its data slicer clocks, however, sampled 500 ps after the middle of the open span at the slicer inputs and only 92 ps before that span closed (`signoff sim signoff/hawserclock.toml lane --corner tt`, 2026-12-21, schematic). Training centres steer in the error-free window that the model sees, so the model placed the data against the sampling clock about 0.4 UI away from where the transistors placed it.

## Cause

The instants of that lane run, read from its traces (lane.txt) after 150 ns and taken after the rising transmit clock edge, were set beside the model's instants from the parameter file of the same run. Two errors of about equal size and opposite sign in time added up to the 500 ps.

| Instant after the rising transmit clock (ps) | Model before | Transistor lane | Model after |
|---|---|---|---|
| data bit boundary at the transmit pads, modulo one UI | 150.0 | 468 to 483 (block runs) | 482.9 |
| eye centre at the receive pins, modulo one UI | 347.3 | 689.0 | 680.2 |
| eye centre at the slicer inputs, modulo one UI | not printed | 917.2 | 897.6 |
| forwarded clock at the receive pads | 1013.0 | about 1005 (inferred from the steering bench) | 1053.3 |
| rising ph0 - ph4 crossing, steer 24 | 189.3 | 2340.1 | 2343.5 |
| data slicer clock (sc0), steer 24 | 529.2 | 165.4 | 183.4 |
| slicer clock less the eye centre at the slicer inputs, steer 24 | about 0 (trained there) | 498.2 | 535.8 |

The data path was 342 ps early in the model because serializer_latency_ps was the nominal 2650 ps, which puts a bit boundary 150 ps after a clock edge, while the transmit mux and driver take 468 ps (driver skew bench) to 483 ps (the model bench's transmit run). The clock path was 349 ps late because the lock lags came from detector curves taken while the ring phases slid later by 100 ps a ns. The detector's folded output follows its phase through a pole of about 3.7 ns, so the swept curve crossed zero 367 ps later than the static one. The same sweep reversed crossed zero 372 ps earlier (detector deck of that run with the ramp reversed, 8 units). The pole also rounded the curve's corners, which made the derived steer steps range from 17 to 54 ps against the 38 to 40 ps of the closed loop.

## Fix

The model bench now times the transmit mux, driver and clock driver from the bench transmit clock (`transmit` run) and writes serializer_latency_ps as two whole UIs plus the simulated delay, and clock_driver_delay_ps. Half its detectors sweep later and half earlier. The output lag is fitted as one pole to both sweeps and undone, which gives the static curve, and the steer table is the zero of the unit-weighted sum of the whole-detector curves of each code's two detectors. The other unit counts no longer enter the table, because the detector's units share one tail and weight its output.

The "after" column is the model with the parameters of `signoff sim signoff/hawserclock.toml model --corner tt` of 2026-12-21 (schematic, no lane run). The lane's traces have no probe on the clock pads, so that row is the lane's sc0 less the steering bench's closed-loop delay from the pads to sc0 at steer 24 (about 1660 ps). The lane's converter is 14.6 ps faster than the ring run's (325.3 ps against 339.9 ps), which is most of the remaining 18 ps at sc0.

## Open

With the new parameters training chose band 9, steer 38 and deemph 4. From the lane's traces and the closed-loop steps of the steering bench (39.06 ps a code), steer 38 would sample about 49 ps before the middle of the open span at the slicer inputs, while the model puts steer 38 53 ps after it. The difference is the steer table's steps, which still range from 24.5 to 53.1 ps. The mean of the two sweeps keeps the rounding of the curve's corners by the output lag, and the steps need a static curve, not only its zero, before the model's steps match the closed loop. The transistor lane at the new codes has not been run.
