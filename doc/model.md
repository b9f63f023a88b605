# Lane model

`lane_model` is the real-number model of the whole slice: eight data lanes from the transmit serializer through drivers, board, pads and receivers to the demux outputs, and one forwarded clock path through the clock receiver, the four XOR detectors, charge pump, loop filter and ring. It is SystemVerilog for Verilator 5 with `--timing`, one block a file under `model/`, and it connects to the lane-side ports of `hawserclock_logic` by name. Every number it uses is read at time 0 from a parameter file, so that a bench can write the file from block simulations at any corner.

The data path is not simulated as a waveform. Each launched bit adds its pulse response to the line, and a slicer evaluates the sum of the responses of the bits still ringing at its own clock edge. The clock path is a discrete-time loop that is updated once a ring cycle. All phases are kept as absolute times, so the ring slides against the data exactly as far as its frequency error and the steer code move it, and the word boundary moves with the sampling phase and never with the code itself. A run of 150 us of eight lanes with the loop locked took 4.7 s of one core (model alone, nominal parameters, run on 2026-12-21).

## Ports

The logic's ports come first, in the order of the port table in Logic, Ports, followed by the model's own.

| Port | Width | Direction | Description |
|---|---|---|---|
| clk_core | 1 | out | core clock, transmit clock divided by 4 |
| tx_clk200 | 1 | out | transmit word clock, transmit clock divided by 2 |
| tx_data | 32 | in | lane b in bits 4b+3..4b, bit 4b first on the line, captured on the rising edge of tx_clk200 |
| rx_clk200 | 1 | out | ring phase 1 divided by 2 |
| rx_data | 32 | out | lane b in bits 4b+3..4b, q0 to q3 of its data demux, q0 earliest, changing on the rising edge of rx_clk200 |
| rx_edge | 32 | out | lane b in bits 4b+3..4b, e0 to e3, e(k) sampled between q(k) and q(k+1) |
| ring_div16 | 1 | out | ring divided by 16 |
| band | 4 | in | ring band, band 0 fastest |
| hold | 1 | in | high shorts the loop filter, which sets the ring to its band centre |
| pd_weight | 32 | in | thermometer of detector j in bits 8j+7..8j |
| pd_sign | 4 | in | high swaps the outputs of detector j |
| deemph | 4 | in | k segments of 32 send the inverted previous bit |
| data_enable | 1 | in | the data path runs, checked only by the eye measurement |
| open_line | 8 | in | high opens the data line of lane b, so its receiver sees no signal |
| drift_ps_per_us | real | in | rate at which the forwarded clock's arrival drifts later |
| eye_start | 1 | in | a rising edge starts an eye measurement at the receive pins |
| ring_mhz | real | out | ring frequency of the present cycle |
| phase_error_ps | real | out | sampling instant of ring phase 0 less the eye centre, unwrapped |
| loop_voltage | real | out | vcp minus vcn |
| lock | 1 | out | the lock phase has stayed within lock_window_ps of its target for lock_cycles ring cycles |
| eye_height_mv, eye_width_ui | real | out | worst lane of the last eye measurement |
| eye_done | 1 | out | high once the last eye measurement has finished |

The transmit clock rises at time 0. tx_clk200 toggles tx_divider_delay_ps after each falling edge of it, as tx_div2 does in the transistor lane, and clk_core toggles core_clock_delay_ps after each rising edge of tx_clk200. With the nominal values tx_clk200 first rises at 1350 ps and clk_core at 1450 ps, so a clk_core edge falls 100 ps after every other tx_clk200 edge. The model captures tx_data and drives rx_data and rx_edge like flops, so logic clocked on the same edges sees the usual one-cycle transfer.

## Transmitter

The word captured on a rising edge of tx_clk200 leaves the pads one bit a UI, starting serializer_latency_ps after the falling transmit clock edge that made that tx_clk200 edge. Bits of all lanes therefore lie on one grid of period UI = tx_clock_period_ps / 2, which the channel checks for every word. The driver sends a level for each bit n of a lane

c(n) = (S / 2) ((1 - w) b(n) - w b(n - 1)),

where b is +1 for a one and -1 for a zero, S is driver_swing_mvppd and w is driver_post_tap[deemph]. The nominal taps are k / 32, so a transition carries the full swing and a run (32 - 2k) / 32 of it. The level is the incident wave on a matched line, which is the pad voltage of a driver into 50 ohm at both ends. The forwarded clock's rising edges leave clock_driver_delay_ps after each rising edge of the transmit clock.

## Channel and pads

The voltage of lane b at time t is a superposition over the bits that are still ringing,

v(t) = sum over n of [ c_b(n) p(t - t_n) + c_(b-1)(n) x_L(t - t_n) + c_(b+1)(n) x_R(t - t_n) ],

where t_n is the start of bit n, p is the differential far-end response of the data pair to a one-UI pulse of unit incident amplitude, and x_L and x_R are the far-end crosstalk of the left and right neighbour into it. Lanes 0 and 7 have one neighbour each. The responses are held as samples every pulse_step_ps from pulse_start_ps after the bit start, read with linear interpolation and zero outside. An open line gives zero at its receiver. The forwarded clock reaches the far end clock_line_delay_ps after it leaves, plus the integral of drift_ps_per_us, which is updated every nanosecond.

The pads are folded into the responses at time 0. Each end is one pole with a time constant of (termination_ohm parallel line_impedance_ohm) times the pad capacitance, and the receive end adds preamp_input_ff. The filter is exact for a response that is linear between its samples. The result is the response at the receive pins, which the eye measurement uses.

The nominal responses are written by `scripts/model_params.py` from the board model of Channel model. The script evaluates the chain matrices of the eight conductors with 50 ohm at every end, takes the pulse of one UI with 30 ps edges by inverse FFT over a record of 164 ns, and keeps 64 UI of the data response and 4 UI of each crosstalk response from 2.89 ns on. The pulse peaks at 0.724 V per volt of incident wave, as in Channel model, Results. The response that is dropped after 64 UI is about 0.2 mV per volt. The clock's phase delay at 400 MHz, 3363 ps, is taken from the same matrices. The crosstalk of the clock pair into the data pair is left out, because its largest far-end pulse is 1.2 mV per volt of incident wave (0.23 mV at the full swing).

## Receiver

The preamp multiplies the pin response by preamp_gain and filters it with one pole at preamp_bandwidth_mhz. Its offset (preamp_offset_mv, one a lane) and a fresh Gaussian noise draw of preamp_noise_mv rms are referred to the pins and added at every decision. Each slicer averages its input over slicer_aperture_ps centred on its clock edge, which is also folded into the response at time 0, and adds its own offset (slicer_offset_mv, at the latch input). A slicer decides one when the sum is above zero.

| Slicer of a lane | Ring phase | Samples | Index in slicer_offset_mv |
|---|---|---|---|
| 0 | 0 | data | 4b |
| 1 | 2 | edge | 4b + 1 |
| 2 | 4 | data | 4b + 2 |
| 3 | 6 | edge | 4b + 3 |

A slicer clock edge comes cml2cmos_delay_ps after its ring phase, with a Gaussian jitter of sampling_jitter_ps rms drawn once a ring phase and a cycle and shared by all lanes. The demux clock rx_clk200 toggles rx_divider_delay_ps after the converter edge of ring phase 1 in every ring cycle and starts at rx_div2_start. On each rising edge of rx_clk200, in ring cycle A, the demux loads the samples of cycles A - 2 and A - 1:

| Output | Sample |
|---|---|
| q0, q1 | phases 0 and 4 of cycle A - 2 |
| q2, q3 | phases 0 and 4 of cycle A - 1 |
| e0, e1 | phases 2 and 6 of cycle A - 2 |
| e2, e3 | phases 2 and 6 of cycle A - 1 |

This is the order of the transistor demux, whose d0 flops take the phase 0 slicer through a delay cell, and of the edge demux clocked midway between phases 2 and 6.

## Clock path

The clock receiver adds clock_receiver_delay_ps to the far-end clock, which gives the reference at the detector inputs. The ring is updated at each rising edge of its phase 0. At that instant the lag of phase 0 behind the last rising reference edge, lag, is taken modulo the period T of the transmit clock. Detector j sees ring phase j, which lags phase 0 by j P / 8 for a ring period P, and gives the average XOR current

I_j = s_j u_j I_u (4 |phi_j| - 1), with phi_j = (lag + j P / 8 - d) / T wrapped to plus or minus one half,

where u_j is the count of units of its thermometer, I_u is detector_unit_ua and s_j is -1 when pd_sign(j) is high. The current is zero at quadrature and its full value in phase. With only detector 0 on, the loop settles where phase 0 lags the reference by T / 4, and each unit that moves to the next virtual detector moves that point T / 64 earlier. The term d is the difference between steer_lock_ps of the present code and that ideal lag, so the loop settles exactly at the lag in steer_lock_ps. A bench can therefore write measured lock phases into the table and keep the detector law.

The charge pump passes the sum of the four currents to the filter at a gain of one. The filter is the series resistor R and capacitor C of pll_loopfilter. Over the ring cycle of length dt that has just ended,

V_C = V_C + I dt / C, V = V_C + I R,

and both are held within plus or minus pump_limit_v, the swing of the charge pump. While hold is high, V is zero and V_C decays through R with the time constant R C. The ring then runs at

f = f_band + K V, within f_band (1 - ring_tune_low_pct / 100) to f_band (1 + ring_tune_high_pct / 100),

where f_band is ring_band_mhz of the present band and K is ring_kvco_mhz_per_v, and the next phase 0 edge comes 1 / f later. ring_div16 toggles every 8 ring cycles. With the nominal values the detector gain is 25.5 uA/rad, and the continuous-time loop gain crosses unity at 10.3 MHz with its zero at 2.9 MHz and 74 degrees of phase margin. The discrete update delays the loop by up to one ring cycle, which takes up to 9 degrees of that margin.

The steer code is decoded from pd_weight and pd_sign. Every thermometer must be contiguous from bit 0, the units must add up to 8, and they may sit on one virtual detector v (code 8v) or on two adjacent ones, v with 8 - f units and v + 1 with f (code 8v + f). Virtual detector v is detector v mod 4 with its sign high when v is 4 or more.

## Monitors

phase_error_ps is the nominal sampling instant of ring phase 0 (its converter delay included, its jitter left out) less the eye centre of the bit nearest to it. The eye centre is found at time 0 for each de-emphasis code from the response at the latch input: for each offset over two UIs the main cursor less the sum of the magnitudes of all other cursors gives the worst-case opening, and the centre is the middle of the widest offset span where that opening is positive. The error is unwrapped from cycle to cycle, so it also counts the whole UIs that the ring has slipped against the data, for example during a band search.

lock rises after the lag of phase 0 has stayed within lock_window_ps of steer_lock_ps for lock_cycles ring cycles in a row with hold low, and falls on the first cycle outside.

## Eye measurement

A rising edge of eye_start records the next eye_bits bits of every lane. Once they and the bits that follow them have been launched, the model scans the sampling offset over two UIs around the peak of the pin response in eye_steps steps a UI, with no noise, jitter or offset. At each offset it takes, for each lane, the lowest voltage of a one and the highest of a zero over the recorded bits. The eye height is the largest opening over the offsets, the lowest one less the highest zero, in mVppd. The eye width is the widest span of offsets in which every one lies above zero and every zero below it, and a lane with no such span has a width of 0. Both are read as the transistor lane reads its own eye, so that the two can be compared. The model prints each lane's figures and the worst lane's as `eye_height_mv`, `eye_width_ui` and `eye_bits`, and drives the worst lane's figures on its outputs.

## Parameter file

The file is named by `+params=FILE`. Each line is a name followed by one or more numbers, and lines starting with `#` are comments. A missing name, a value that does not parse, a name given twice, a name with no value, a count that differs from the one listed here and a name that no block reads all stop the run at time 0. `+seed=N` overrides seed. tests/cases/model_nominal.params is generated by `python3 scripts/model_params.py`, which says in its comments where each group comes from. Its values are design targets or assumptions, except the three that it names as schematic results.

| Name | Count | Unit | Nominal | Meaning |
|---|---|---|---|---|
| seed | 1 | | 1 | seed of the noise and jitter streams |
| preamp_noise_mv | 1 | mV rms | 1.0 | input-referred noise at the pins, assumed |
| sampling_jitter_ps | 1 | ps rms | 2.0 | random jitter of each slicer clock edge, assumed |
| tx_clock_period_ps | 1 | ps | 2500 | transmit clock, T, and twice the UI |
| tx_divider_delay_ps | 1 | ps | 100 | falling transmit clock to tx_clk200 |
| core_clock_delay_ps | 1 | ps | 100 | rising tx_clk200 to clk_core |
| serializer_latency_ps | 1 | ps | 2650 | launching clock edge to the first bit at the pads |
| clock_driver_delay_ps | 1 | ps | 150 | rising transmit clock to the forwarded clock at the pads |
| driver_swing_mvppd | 1 | mVppd | 400 | transition swing |
| driver_post_tap | 16 | | k / 32 | share of the swing on the inverted previous bit, by deemph code |
| pulse_step_ps | 1 | ps | 10 | sample step of the responses |
| pulse_start_ps | 1 | ps | 2890 | first sample after the bit start |
| pulse_response | 2 to 8192 | V/V | 8000 samples | data pair, pads excluded |
| crosstalk_left, crosstalk_right | 2 up to the pulse count, equal | V/V | 400 samples | neighbour into the data pair, pads excluded |
| clock_line_delay_ps | 1 | ps | 3363.0 | clock pair phase delay at 400 MHz |
| pad_capacitance_ff | 1 | fF | 200 | pad and ESD at each end |
| termination_ohm | 1 | ohm | 50 | term50 |
| line_impedance_ohm | 1 | ohm | 50 | line seen from each pad |
| preamp_gain | 1 | | 3 | differential gain |
| preamp_bandwidth_mhz | 1 | MHz | 600 | one pole, assumed |
| preamp_input_ff | 1 | fF | 115 | input capacitance a pin |
| preamp_offset_mv | 8 | mV | 0 | offset referred to the pins, by lane |
| slicer_offset_mv | 32 | mV | 0 | offset at the latch input, by lane and slicer |
| slicer_aperture_ps | 1 | ps | 30 | averaging window, assumed |
| cml2cmos_delay_ps | 1 | ps | 313 | ring phase to slicer clock |
| rx_divider_delay_ps | 1 | ps | 100 | converter edge to rx_clk200 |
| rx_div2_start | 1 | | 0 | start state of rx_clk200, 0 or 1 |
| clock_receiver_delay_ps | 1 | ps | 250 | clock pins to detector reference, assumed |
| detector_unit_ua | 1 | uA | 5 | current of one unit |
| steer_lock_ps | 64 | ps | 625 - 39.0625 c, modulo T | lag of ring phase 0 behind the reference at lock, by steer code, each within one period |
| pump_limit_v | 1 | V | 0.3 | largest magnitude of vcp minus vcn |
| filter_resistance_ohm | 1 | ohm | 2400 | R |
| filter_capacitance_pf | 1 | pF | 22.7 | C |
| ring_band_mhz | 16 | MHz | 416 x 1.08^(8 - band) | band centre at vcp = vcn, assumed |
| ring_kvco_mhz_per_v | 1 | MHz/V | 162 | K |
| ring_tune_low_pct, ring_tune_high_pct | 1 each | % | 15 | tuning range below and above the band centre |
| ring_start_ps | 1 | ps | 0 | first ring update, 1 ps later than this |
| filter_start_v | 1 | V | 0 | V_C at the start |
| lock_window_ps | 1 | ps | 10 | lock detector window |
| lock_cycles | 1 | | 64 | ring cycles within the window for lock |
| lock_timeout_ns | 1 | ns | 5000 | longest time to lock in a band that can reach the reference |
| eye_bits | 1 | | 1024 | bits a lane in an eye measurement, 16 to 2048 |
| eye_steps | 1 | | 128 | scan steps a UI, 8 to 512 |

Because nominal band 8 runs at 416 MHz, a band search that keeps the slowest band at or above 400 MHz ends on band 8, and band 9 (385 MHz) can also lock.

## Assertions

Each check stops the run with `$fatal` and a message that starts with `model:`.

| Check | When |
|---|---|
| steer weights form a legal code | every ring cycle with hold low, from the first clk_core edge |
| band, hold and deemph are known | every ring cycle and every word, from the first clk_core edge for band and hold |
| a word lies on the bit grid | every word |
| a sample needs only launched bits, and those are still in the history of 4096 bits | every slicer decision and eye point |
| the demux clock edge falls within its ring cycle, and every computed delay is positive | every ring cycle |
| data_enable is high at the start and end of an eye measurement, which ends within twice its own length | every eye measurement |

The logic must therefore keep hold high whenever its weights are not a legal code, for example in reset.

The lock monitor does not stop the run. When the loop has not locked lock_timeout_ns after hold falls, or after the band or the code changed before lock, in a band that reaches the reference with a tenth of its tuning and of the pump's range to spare, the model prints a line that starts with `model: no lock` once and runs on. The logic's own lock time-out then decides the outcome, and a weak loop ends as a failed training rather than a stopped simulation.

## Building and running

The files are listed in model/files.f with paths from the project root, the package model_params first. A bench builds with

    verilator --binary --timing --no-sched-zero-delay -f model/files.f BENCH.sv --top-module BENCH

and runs the binary with `+params=FILE`. The model files carry `timescale 1ps/1fs`. `verilator --lint-only -Wall --timing -f model/files.f --top-module lane_model` reports no warning.

## Self-check

tests/cases/model_selfcheck.sv drives the model alone. Its PRBS7 generators (x^7 + x^6 + 1, lane b seeded with b + 1) feed tx_data, its own decoder turns steer codes into weights and signs, and it compares the received bits with the sent ones at the lag with the fewest mismatches. tests/test_model.py builds it in a temporary folder, fails when Verilator fails, and runs these cases:

| Case | Checks |
|---|---|
| lock, band 8, each rx_div2 start state | With hold high the ring runs at the band centre and ring_div16 at a sixteenth of it. The loop locks after hold falls. The steps 0 to 1, 7 to 8, 31 to 32 and 63 to 0 each move the sampling phase by the table's step within 2 ps. At the centred code no lane shows an error or an edge sample off its run over 4000 bits. A four-code step settles within 500 ns, and 2 us of 50 ps/us clock drift moves the sampling phase by 100 ps. |
| wrong band, band 5 | With hold high the ring runs at the band centre. With hold low it does not lock and stays at its lowest reachable frequency. |
| faults, 1000 bits a lane | An open line 5, a preamp offset of -500 mV on lane 6 and a slicer offset of 2 V on the phase 0 slicer of lane 3 give errors on that lane only. The same offset on the phase 2 slicer of lane 3 leaves the data clean and puts edge samples off their runs on lane 3 only. Noise of 300 mV rms or jitter of 600 ps rms gives errors on every lane. |
| eye, ideal channel | A trapezoid pulse of one UI gives 400 mVppd and a width of one UI, half the swing gives 200 mVppd, a post cursor of 0.25 gives 300 mVppd, and the same cursor at deemph 8 gives 250 mVppd. A ramp pulse across one UI, rising to its peak or falling from it, gives 400 mVppd, where the opening at the middle of its span is about 200 mVppd. An open lane 0 or lane 7 is reported as the worst lane. |
| release, band 8 | With nominal detectors the loop locks within 10 us after hold falls and the model reports nothing. With a detector unit of 1e-6 uA the model reports no lock exactly once, runs on to the end, and the self-check fails its own lock check. |
| broken runs | No parameter file, a missing file, a missing, garbled, repeated, empty, miscounted or unknown parameter, illegal weights with hold low, and an eye measurement with data_enable low each stop the run with their own message. |

The test also requires the model to be lint-clean and the nominal file to match its script.

## Results

The figures below are from the model with the nominal parameters, made on 2026-12-21 with the self-check binary. They rest on design targets and assumptions, not on block simulations. The eye figures carry no noise, jitter or offset, and no error rate is claimed from any run.

| Run | Figure |
|---|---|
| lock, band 8, 4000 bits a lane at steer 8 | lock 349 ns after hold falls, 0 errors in 32,000 bits, a four-code step settled within 5 ps after 142 ns |
| lock, band 8, 120,000 bits a lane, 164 us simulated | 0 errors in 960,000 bits, 19.9 s of CPU for model and self-check |

| deemph | 0 | 2 | 4 | 6 | 8 |
|---|---|---|---|---|---|
| eye height at the pins, worst lane (mVppd) | 231.1 | 237.8 | 224.7 | 194.3 | 160.7 |
| eye width at the pins, worst lane (UI) | 0.945 | 0.961 | 0.977 | 0.961 | 0.961 |

Each eye is taken over 1024 bits a lane, after 2 us of PRBS7, with hold high (`+case=eye +band=8 +deemph=K`, self-check binary of 2026-12-21). The heights are the largest opening. Read at the middle of the open span, as the model did before, the same runs gave 198.3, 206.2, 214.3, 193.3 and 159.3 mVppd.

## Limits

The transmit clock and the forwarded clock carry no jitter, so the jitter they share is not modelled and the sampling jitter stands for the rest. All lanes share one pulse response. The pads are single poles, which leaves out their reflections. The XOR ripple, the charge pump's common mode and its error current, the settling of the band keepers and the ring's duty and phase-spacing errors are not modelled, and a band change takes effect at the next ring cycle.

## Model bench

The model bench (configuration entry `model`, `benches/model_bench.py`) sets the model's parameters at one corner from short transistor runs and then trains the logic on the model with them. It includes the corner's `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` in decks of its own, so every leaf it simulates is the sign-off netlist of that corner, and it shares no result with any other bench. The measurements are product code in `hawserclock/model_blocks.py`, tested by `tests/test_model_blocks.py`. The lane bench runs the same block runs and training through the function `model` of this bench in its own run folder, with every figure prefixed `model_`, and starts the transistor lane from the wrong-band case's codes and loop voltage (see Lane, Bench).

The bench writes `model.params` in its run folder. The file is the nominal file with the simulated values put in, and two comment lines at its top list the simulated names and the nominal ones. A simulation that fails, a file or figure that is missing, and a parameter count that differs from the nominal file all stop the bench with a non-zero exit.

### Block runs

| Run | Circuit | Parameters set |
|---|---|---|
| ring | `pll_ring` with the lane's loads (64 converter inputs, four detector inputs and the estimated clock wire, as in the ring benches), vcp = vcn, one 12 ns transient a band | ring_band_mhz, cml2cmos_delay_ps |
| tuning | the same ring in the band nearest 400 MHz at vcp - vcn of -0.1 V and 0.1 V | ring_kvco_mhz_per_v |
| driver | `tx_driver` fed by `bias`, term50 and pad_esd twice on each pad (both ends), a DC sweep through 64 static input states | driver_swing_mvppd, driver_post_tap |
| receiver | `rx_preamp` driven from 50 ohm at 100 mV common mode through term50 and pad_esd, loaded by four slicers and 20 fF of wire, AC from 1 MHz to 20 GHz | preamp_gain, preamp_bandwidth_mhz, preamp_input_ff |
| loop filter | the devices of the series branch of `pll_loopfilter`, found in the netlist and each simulated alone at 1 MHz | filter_resistance_ohm, filter_capacitance_pf |
| transmit | `tx_mux21` twice on alternating data, `tx_driver` at code 0 and `clk_driver`, each pad with term50, pad_esd and a second term50 for the line, 7.5 ns from the bench transmit clock | serializer_latency_ps, clock_driver_delay_ps |
| detector | `clk_receiver`, four `pll_xorpd` and `pll_chargepump` with the filter held at vcp = vcn, ring phases from bench sources sliding one period later on two detectors and earlier on the other two | steer_lock_ps, detector_unit_ua, clock_receiver_delay_ps |

Bands 0 and 15 are run first. The band nearest 400 MHz is guessed with the period taken as linear in the band code, and that band and its neighbours are run, repeated until the nearest band and both its neighbours are measured. The other bands are interpolated in period between measured bands. The first guess missed its measured band by 0.2 to 1.3 %. A ring started from a forced initial condition leaves the band keepers settling for about 15 ns and still read 0.45 % slow 7 ns into a run at tt, so each run starts from the balanced operating point with a 100 ps current kick and times the periods after 5 ns.

The driver's swing is twice the differential pad level of a transition at code 0, and the post tap of code k is w = (1 - L_run / L_transition) / 2, each level averaged over both polarities. The levels are static, so the driver bench's transient swing remains the row's figure. Taps are rounded to 1e-6 so that solver noise at code 0 cannot give the model a negative tap.

The transmit run times every zero crossing of the data pads from the latest transmit clock edge and every rising crossing of the clock pads from the latest rising edge, after 2.5 ns. The mux selects on the clock level, so a bit boundary follows every clock edge by the same delay. serializer_latency_ps is that delay plus two whole UIs. The whole UIs are assumed and only move the word boundary, which training finds.

In the detector run each detector has its own copy of ring phases 0 and 4 and its own sense sources into the pump inputs, with the sign low. Detectors 0 and 1 have 8 units and detectors 2 and 3 have 4. The copies of detectors 0 and 2 slide later over one period and those of detectors 1 and 3 slide earlier. Each curve is the mean of its current over one reference period, taken every 25 ps, against the lag of its phase 0 behind the reference at the detector inputs. The phases are held for 14 ns before they slide, because the AC-coupled reference inside the detector settles with a time constant of about 4 ns. The folded output of the detector lags its phase by about 3.7 ns, so at 100 ps a ns a swept curve crosses zero about 370 ps away from the static curve, later for a phase sliding later and earlier for one sliding earlier. The bench takes the mean of the two sweeps of each unit count as the detector curve, and prints the zeros of both sweeps at 8 units and half their distance (sweep_lag_ps).

The units of a detector share one tail and weight its output, so a detector with u units gives u eighths of the whole detector's current. The lock lag of each code is the rising zero of the unit-weighted sum of the 8-unit curve at the phases of its two virtual detectors, with a high sign taken as the negated curve. The 4-unit curve is used only for unit_zero_shift_ps_u4, the distance of its zero from that of the 8-unit curve, which checks the weighting. detector_unit_ua matches the model's slope at the code 0 lock point, referred to the filter through the measured share of the detector current that the pump passes. The clock receiver delay is timed from the pin crossing to the detector reference crossing.

The divider delays, tuning range, pump limit, offsets, noise and jitter are the nominal values.

### Training

The bench then builds the logic bench's harness once (`benches/logic_bench.py`) and runs its `wrong_band` and `idle_wake` cases with the new parameter file. The wrong band is band 0, where the logic leaves the ring out of reset. It is the band farthest from the right one at tt and ff_cold, while at ss_hot and ss_cold band 15 is farther, and the harness has no way to start from it. In the wrong-band case the harness reads loop_voltage after 16,384 clean bits a lane of tracking and then raises eye_start, so the eye at the receive pins is taken at the band, steer and de-emphasis that training found, with the loop running.

A case that does not end in error-free tracking prints its row as `train_time_us = failed` or `wake_time_us = failed`, which is read as an unmet row, and the bench still exits 0. A wrong-band case that trains but prints no lock time prints `lock_time_us = failed`. A model run that stops before its end is a failed simulation and stops the bench. The model accepts a Kvco of either sign. With the ring's control inputs exchanged (Kvco of -159.5 MHz/V at tt, run on a patched copy on 2026-12-21) every XOR detector locks on its other zero, the lock phase moves by half a period, and training on the model still reached tracking in 105.72 us, so that slip moves no row and is not used as a planted fault.

| Figure | Meaning |
|---|---|
| train_time_us | reset release to tracking after a clean check on all eight lanes, from band 0 |
| lock_time_us | loop release to lock in the wrong-band case, read from the logic's LOCK_TIME register |
| wake_time_us | wake command to the first received word with pattern on every lane that starts 16 error-free cycles, after 1,003 cycles of idle under 10 ps/us of drift |
| trained_band, trained_steer, trained_deemph | codes that training wrote |
| loop_voltage_v | vcp - vcn of the model after 20 us of tracking |
| eye_height_mv, eye_width_ui | worst lane at the receive pins over 1024 bits a lane while tracking, no noise, jitter or offset |
| blocks_cpu_s | ngspice CPU time of the block runs |
| logic_build_cpu_s | CPU time of the Verilator build |
| model_cpu_s | CPU time of the build and the two model runs |
| cpu_s | CPU time of the whole bench, blocks_cpu_s and model_cpu_s together |

The build keeps loops of more than eight passes rolled and compiles at -O1. Fully unrolled, the model's parameter reads made 15 MB of C++, and at -O2 the build took about 200 CPU s.

### Results

Schematic block runs and the model, `signoff sim signoff/hawserclock.toml model --corner C`, one corner at a time, on 2026-12-21. At tt, training simulates 126.9 us of the model in the wrong-band case and 129.7 us in the idle and wake case. These runs took the eye from the model's self-check bench, with hold high, and the loop voltage from the tuning law. The tt run with the eye taken while tracking gave the same codes and times, a loop voltage of -0.0341 V and an eye of 215.02 mVppd and 0.977 UI.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band nearest 400 MHz | 9 | 5 | 6 | 14 |
| its frequency (MHz) | 405.4 | 405.9 | 395.9 | 401.0 |
| band 0 / band 15 (MHz) | 646.9 / 319.0 | 540.8 / 263.9 | 566.9 / 267.8 | 762.1 / 387.2 |
| Kvco (MHz/V) | 159.5 | 144.3 | 171.0 | 150.7 |
| cml2cmos delay (ps) | 339.9 | 437.1 | 469.2 | 261.0 |
| driver swing, static (mVppd) | 401.3 | 391.9 | 394.5 | 409.1 |
| de-emphasis at codes 4 / 8 (dB) | 2.50 / 6.02 | 2.50 / 6.02 | 2.50 / 6.02 | 2.50 / 6.02 |
| preamp gain | 3.46 | 3.21 | 3.88 | 3.35 |
| preamp bandwidth (MHz) | 1123 | 974 | 1017 | 1318 |
| preamp input (fF a pin) | 117.2 | 104.4 | 119.0 | 124.0 |
| filter R (ohm) / C (pF) | 2396 / 22.71 | 2666 / 24.99 | 2616 / 24.98 | 2154 / 20.44 |
| lock lag at steer 0 (ps) | 2356 | 2435 | 2371 | 2283 |
| least / largest steer step (ps) | 17.1 / 54.4 | 9.3 / 74.1 | 17.0 / 54.8 | 20.1 / 57.0 |
| zero shift of 1 / 4 / 7 units against 8 (ps) | 70.0 / 20.2 / 4.6 | 28.6 / 5.0 / 0.9 | 62.4 / 22.1 / 4.8 | 71.6 / 24.3 / 5.5 |
| detector unit, referred to the filter (uA) | 5.20 | 5.55 | 4.14 | 5.99 |
| clock receiver delay (ps) | 257.8 | 289.8 | 281.4 | 230.4 |
| train_time_us | 105.72 | 105.72 | 105.72 | 103.38 |
| wake_time_us | 0.32 | 0.32 | 0.32 | 0.32 |
| trained band, steer, deemph | 9, 32, 4 | 5, 32, 4 | 6, 32, 4 | 14, 22, 2 |
| loop voltage at lock (V) | -0.034 | -0.041 | 0.024 | -0.007 |
| model eye height (mVppd) / width (UI) | 214.9 / 0.977 | 210.0 / 0.977 | 211.3 / 0.977 | 210.8 / 0.961 |
| blocks_cpu_s | 110 | 81 | 130 | 92 |
| model_cpu_s | 277 | 264 | 279 | 296 |

The tt column above predates the transmit run and the two-way sweep. The model bench of 2026-12-21 at tt with both (schematic) gave a serializer latency of 2982.9 ps (482.9 ps after the clock edge), a clock driver delay of 190.4 ps, a code 0 lock lag of 1969.8 ps against 2356 ps from the one-way sweep, sweep zeros at 8 units of 2358.5 ps (later) and 1624.4 ps (earlier), a 4-unit zero 14.6 ps before the 8-unit zero, steps of 24.5 to 53.1 ps, a detector unit of 3.43 uA and a pump share of 0.498. Training chose band 9, steer 38 and deemph 4 in 106.26 us. The block runs took 154.1 CPU s and the build and model runs 78.6 s.

The model prints, at the end of each eye measurement, the eye centres at the pins and at the latch inputs of lane 0, ring phase 0 and the slicer clock of phase 0, each after a rising transmit clock edge (pin_centre_ps, latch_centre_ps, ring_phase_ps, slicer_clock_ps). Against the lane run at steer 24 (lane bench at tt, 2026-12-21, schematic, 280 bits) the model places the pin eye centre 8.8 ps early, the latch eye centre 19.6 ps early, ring phase 0 3.4 ps late and the data slicer clock 18 ps late, so its slicer clock falls 535.8 ps after the latch eye centre where the lane's falls 498.2 ps after it.

The clean-clone CI run of 2026-12-21 on commit f754505 (`signoff run signoff/hawserclock.toml`, schematic block runs, the preamp with its output sinks and the pump and detector as resized for headroom) ran the bench at four corners with the transmit run and the two-way sweep:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| band nearest 400 MHz | 9 | 5 | 6 | 14 |
| Kvco (MHz/V) | 159.5 | 144.3 | 171.0 | 150.7 |
| preamp gain / bandwidth (MHz) | 4.05 / 705 | 3.72 / 603 | 4.40 / 651 | 4.12 / 805 |
| serializer latency (ps) | 2982.9 | 3173.8 | 3157.4 | 2857.2 |
| clock driver delay (ps) | 190.4 | 259.1 | 254.2 | 141.2 |
| lock lag at steer 0 (ps) | 1969.8 | 1944.7 | 2004.1 | 1961.1 |
| least / largest steer step (ps) | 24.5 / 53.1 | 13.4 / 77.2 | 27.2 / 51.0 | 27.4 / 48.7 |
| detector unit, referred to the filter (uA) | 3.43 | 1.75 | 2.24 | 5.60 |
| train_time_us | 106.26 | 106.26 | 106.80 | 103.38 |
| trained band, steer, deemph | 9, 38, 4 | 5, 36, 2 | 6, 40, 4 | 14, 38, 4 |
| loop voltage at lock (V) | -0.034 | -0.041 | 0.024 | -0.007 |
| model eye height (mVppd) / width (UI) | 225.5 / 0.977 | 233.1 / 0.961 | 221.7 / 0.977 | 229.9 / 0.977 |
| blocks_cpu_s / model_cpu_s | 152 / 77 | 155 / 81 | 161 / 78 | 156 / 82 |

At these codes the transistor lane sampled within 88 ps of the middle of the open span at the slicer inputs at every corner (lane page, Results). The derived steer steps are still uneven, and at ss_hot the detector unit reads half of its tt value, because the mean of the two sweeps is flatter at its zero than the static curve. The loop voltage that training leaves lies 6 mV (tt) to 16 mV (ss_hot) from the one that the transistor loop settles to.

The steer steps are those of the derived table, not of a closed loop, and the steering rows are judged by their own bench. The shift of a detector's zero with its unit count is what makes the steps unequal within a sector.

The block runs take 81 to 130 CPU s a corner. With a build of the logic harness and one of the model's self-check at every corner, the model part took 264 to 296 CPU s, so the bench used about 6 CPU minutes a corner, twice the 3 minutes that the run budget gives it. With one build, two runs at tt on 2026-12-21 took 146.5 and 187.3 CPU s in all: 96.3 and 125.3 s of block runs, 39.5 and 48.9 s of build, and 50.2 and 62.0 s for the build and both model runs. Both ran the same decks, so the spread is that of the shared machine, and the bench stays near the 3 minutes rather than safely under them.

The model bench at tt on commit 966ebc3 (`signoff sim signoff/hawserclock.toml model --corner tt`, 2026-12-22, block runs on the ring's extracted netlist and every other block's schematic), with lock wait judged on steer, trained from band 0 to band 8, steer 32 and de-emphasis 4 in 105.34 us. Lock came 12.19 us after release. The loop voltage was -0.0471 V and the eye 225.51 mVppd and 0.977 UI. After idle under drift the first error-free word came 85 ns after the wake, and steer read 40 before idle and at the wake and 42 after the wake count. The block runs took 43.3 CPU s and the build and both model runs 32.5 s.

In the clean-clone CI run of 2026-12-22 on commit 754775d the model bench gave these figures (model, parameters from block runs of the corner's schematic with the extracted ring):

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lock_time_us | 12.19 | 12.19 | 12.19 | 11.23 |
| train_time_us | 105.34 | 105.88 | 109.30 | 107.26 |
| wake_time_us | 0.085 | 0.085 | 0.085 | 0.085 |
| trained band, steer, deemph | 8, 32, 4 | 4, 38, 4 | 5, 40, 2 | 13, 38, 2 |
| cpu_s | 79.7 | 77.0 | 81.0 | 78.5 |

### Lock time against detector gain

The logic judges lock on the steer code that its digital filter moves, so the loop's own gain shows in the lock time. The logic bench ran the nominal parameter file with detector_unit_ua scaled down (`signoff sim signoff/hawserclock.toml logic`, commit 3a55e13, 2026-12-22, model with nominal parameters, not block runs). Lock time is counted from loop release to lock and read from the logic's LOCK_TIME register.

| detector_unit_ua | lock_time_us | train_us | Outcome |
|---|---|---|---|
| 5 (nominal) | 13.15 | 107.38 | tracking, error-free |
| 1.25 (a quarter) | 14.75 | 108.96 | tracking, error-free |
| 0.625 (an eighth) | 22.11 | 116.32 | tracking, error-free |
| 0.3125 (a sixteenth) | none | 41.74 | fail with cause 2 at the lock time-out |

A weaker loop pulls the ring in from its band's centre more slowly, and steer wanders until the ring is on frequency. The same cases on commit bd1c80f, where lock wait waited on the frequency count alone (its logic bench build run directly on a copy, 2026-12-22, model with nominal parameters), gave train_us 103.92 at the nominal gain and 103.90 at a quarter of it, so the gain moved no figure. At an eighth and at a sixteenth the model stopped with its then fatal no-lock assertion 5 us after release. The model now reports that case once and runs on.

### Run cost

The ring runs set the band lines and control voltages of each run with `alter`, so each ring deck is parsed once and not once a run, and they give the same band frequencies, Kvco and converter delay to eight digits. The detector run takes 20 ps steps at most and the transmit run 10 ps, which halves their time points. Against 10 ps and 5 ps steps this moves the steer table by at most 0.21 ps, the clock receiver delay by 0.7 ps and the serializer latency by 0.5 ps, and training at tt chose the same codes in the same 106.26 us, with the same loop voltage, eye and wake time. The bench then took 213.2 CPU s at tt (140.0 s of block runs, 55.4 s of build and 17.8 s of model runs) on a machine at a load average of 8 to 9, against 254.2 s (162.1, 71.2 and 20.8 s) before the change at a load average below 1 (`signoff sim signoff/hawserclock.toml model --corner tt`, 2026-12-21, schematic). The two are not a paired comparison, and the build alone took 43.6 to 71.2 s in the runs of that day. The fault rerun with the preamp outputs swapped took 197.9 s and still left training_time unmeasured.
