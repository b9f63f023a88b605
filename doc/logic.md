# Logic

`hawserclock_logic` is the digital part of the slice. It runs eight data lanes on the 100 MHz core clock, makes and checks PRBS7 on each of them, finds the ring's band, steers the receive clock from Alexander votes, and sequences training and tracking. The C training code reaches it only through the register block. The logic is synthesisable SystemVerilog under `rtl/`, one module a file.

| Module | Contents |
|---|---|
| hawserclock_logic | top, lane controls, FIFO occupancy record |
| register_block | register map, write strobes, TIMER |
| sequencer | states, time-outs, lock rule, check and tracking monitors |
| frequency_acquisition | ring_div16 counter, band search, frequency lock |
| prbs7_generator | one lane's pattern, eight bits a core cycle |
| stage_8to4, stage_4to8 | transmit split and receive pairing |
| receive_fifo | 4-entry FIFO with a Gray write pointer |
| scan_checker | self-seeded checker of one lane |
| word_aligner | delay search and aligned checker of one lane |
| digital_filter | Alexander votes, second-order loop, steer code |
| steer_decoder | steer code to detector weights and signs |
| reset_sync | reset synchroniser of one clock domain |

## Clocks and resets

| Clock | Rate | Source | Logic on it |
|---|---|---|---|
| clk_core | 100 MHz | tx_clk200 divided by 2, rising edges together | registers, generators, checkers, aligners, frequency acquisition, filter, sequencer, FIFO read side |
| tx_clk200 | 200 MHz | transmit clock divided by 2 (tx_div2) | 8:4 stage |
| rx_clk200 | 200 MHz | ring phase 1 divided by 2 (rx_div2) | 4:8 stage, FIFO write side |
| ring_div16 | 25 MHz | ring divided by 16 | counted in the core domain through a two-flop synchroniser |

The 8:4 stage samples every core word together with a core-domain toggle on each tx_clk200 edge. A change of the toggle marks the first sample of a new word, so the edge that coincides with the core edge only repeats the word. The core to tx_clk200 path is timed against the tx_clk200 edge 5 ns after the core edge. rx_clk200 is mesochronous to clk_core with any phase, so receive words cross through the FIFO. rst_n is asserted asynchronously and released in each domain by its own two-flop synchroniser. Every output is defined as soon as reset is asserted.

## Ports

| Port | Width | Direction | Description |
|---|---|---|---|
| clk_core | 1 | in | core clock |
| rst_n | 1 | in | reset, low asserted |
| reg_addr | 6 | in | word address |
| reg_wdata | 32 | in | write data |
| reg_write | 1 | in | write strobe, one core cycle |
| reg_read | 1 | in | read strobe, one core cycle |
| reg_rdata | 32 | out | read data, valid on the core cycle after reg_read and held until the next read |
| tx_clk200 | 1 | in | transmit word clock |
| tx_data | 32 | out | lane b in bits 4b+3..4b, bit 4b first on the line (d0 of tx_ser42) |
| rx_clk200 | 1 | in | receive word clock |
| rx_data | 32 | in | lane b in bits 4b+3..4b, q0 to q3 of its data demux, q0 earliest |
| rx_edge | 32 | in | lane b in bits 4b+3..4b, e0 to e3 of its edge demux, e(k) sampled between q(k) and q(k+1), e3 between q3 and the next word's q0 |
| ring_div16 | 1 | in | ring clock divided by 16 |
| band | 4 | out | ring capacitor bank |
| hold | 1 | out | loop filter hold, high shorts vcp to vcn |
| pd_weight | 32 | out | detector j in bits 8j+7..8j, a thermometer of its units |
| pd_sign | 4 | out | detector j in bit j, high swaps its outputs |
| deemph | 4 | out | segment selects, bit k switches 2^k segments to the inverted previous bit |
| data_enable | 1 | out | high in band search, lock wait, scan, check and tracking |

The parameter DELAY_MIN (default 40) sets the lowest bit delay that the word aligner tries.

## Codes

steer (6 bits) is decoded as in the clock path: bits 5..3 give the sector s and bits 2..0 the weight f. Virtual detector s gets 8 - f units and virtual detector s + 1 (modulo 8) gets f units. Virtual detector v is detector v mod 4 with sign v div 4. Detectors outside the sector get no units and a low sign. A higher code moves the receive clock earlier against the forwarded clock, by about 39 ps a code, and code 63 plus one is code 0. Codes c and c + 32 sample the same point of neighbouring bits, because a 32-code step moves the clock by one UI. The decoded weights and signs leave from flops.

deemph (4 bits) is passed to the driver as it is, because the driver's selectable segments are grouped by binary weight.

## Register map

Registers are 32 bits wide at word addresses. Unused bits and unmapped addresses read as zero, and writes to read-only registers are ignored.

| Address | Name | Access | Bits | Description |
|---|---|---|---|---|
| 0x00 | ID | read | 31..0 | 0x48430001 |
| 0x01 | COMMAND | write | 3..0 | 1 band search, 2 track, 3 idle, 4 wake, 5 fail, 6 restart |
| 0x02 | STATUS | read | 3..0 | state: 0 reset, 1 band search, 2 lock wait, 3 scan, 4 check, 5 tracking, 6 idle, 7 fail |
| | | | 4 | locked (lock wait passed) |
| | | | 5 | aligned (check passed) |
| | | | 6 | count done |
| | | | 10..8 | fail cause, as in the table under Sequencer |
| 0x03 | BAND | read | 3..0 | band in use |
| 0x04 | STEER | read, write | 5..0 | steer code. A write is taken only in scan, and re-centres the FIFO |
| 0x05 | DEEMPH | read, write | 3..0 | de-emphasis code. A write is taken only in scan |
| 0x06 | COUNT | write | 15..0 | starts a count of N bits a lane, see Checkers |
| 0x07 | TIMER | read | 31..0 | core cycles since reset release |
| 0x08 | FREQUENCY | read | 15..0 | ring_div16 edges in the last 256-cycle window (64 at 400 MHz) |
| 0x09 | FILTER | read | 15..0 | integrator of the digital filter, signed, in 1/16 of a code |
| 0x0A | EXCURSION | read, write | 5..0 | peak-to-peak of the filter's steps since the last write, saturating at 63 (any write clears it) |
| 0x0B | FIFO | read, write | 2..0 | FIFO level, the synchronised write pointer minus the read pointer |
| | | | 6..4 | lowest level since the last write |
| | | | 10..8 | highest level since the last write (any write clears both) |
| 0x0C | LOCK_TIME | read | 15..0 | core cycles from loop release to lock, 0 until lock wait has passed |
| 0x10 to 0x17 | ERRORS0 to ERRORS7 | read | 15..0 | errors of lane 0 to 7, saturating, see Checkers |
| 0x18 to 0x1F | DELAY0 to DELAY7 | read | 7..0 | bit delay found by the word aligner for lane 0 to 7 |

The lowest and highest FIFO levels leave out the four cycles after each re-centring. They read 7 and 0 until a level has been recorded.

## Data path

Each lane has a PRBS7 generator (x^7 + x^6 + 1, next bit b(n-6) xor b(n-7)) that gives eight bits a core cycle, bit 0 first. The seeds are the pattern's states 16 bits apart, starting from 0x7F: 0x7F, 0x0C, 0x72, 0x6A, 0x0E, 0x5A, 0x46 and 0x73 for lanes 0 to 7. Odd lanes send the complement. No 16-bit window of PRBS7 is a window of its complement, and lanes of one polarity are at least 31 bits apart, so a lane can never align to another lane's pattern at a plausible delay. A stopped generator keeps its state and sends zeros.

The 8:4 stage sends bits 3..0 of each lane's word first and bits 7..4 on the next tx_clk200 cycle. On the receive side the 4:8 stage pairs two 4-bit words of data and edges into 16 bits a lane, the earlier word in the low half, and writes them into the FIFO every second rx_clk200 cycle. Which two words pair up depends on reset release, and the word aligner removes it together with the rx_div2 start state.

The FIFO has 4 entries of 128 bits. Its pointers are one bit wider than the entry address, so a full FIFO reads level 4. The write pointer crosses to the core domain in Gray code through two flops, and the FIFO is read every core cycle. On a STEER write, at loop release and throughout the reset state, the read pointer is set to the synchronised write pointer. That pointer lags the writes by two core cycles, so each entry is read 20 to 30 ns after it was written and 10 to 20 ns before it is written again (fifo_test under Icarus, at eight phases and over 80 moves of 156 ps). The level then reads 1, or 0 at some phases of the receive clock. The words around a re-centring drop or repeat, so the software waits 500 ns after each steer write before it counts. Steps of the digital filter, a wrap from 63 to 0 included, move the ring by one code and never touch the pointers or the words. Each steer write moves the ring by 2 to 4 codes (at most 160 ps) and re-centres the FIFO, so the level stays where the last re-centring put it.

## Checkers

The scan checker of each lane is used in scan, where the word boundary moves with each pass. When a count starts it takes the seven newest bits of the next word as its state and then predicts every following bit, so a single error after the seed counts once. A seed of seven zeros (seven ones on an odd lane) cannot occur in the lane's pattern, and such a count reads 0xFFFF, so a lane stuck at either level never reads clean. An error among the seed bits makes the count read many errors.

COUNT with N starts a count on every lane. In reset, band search, lock wait, scan and fail it reseeds the scan checkers, and count done falls until N bits after the seed word are counted, the last word masked to N. In check, tracking and idle it clears the aligned counters, which then count N bits rounded up to whole words. STATUS and ERRORS show the scan checkers in the first group of states and the aligned checkers in check, tracking and idle. Outside a count the aligned counters run from the entry to check.

## Word alignment

DELAY is the number of bit times from bit 0 of a generator word to the same bit leaving the FIFO. Each lane keeps a reference PRBS7 state of 7 bits and a flag for each of the last 23 sent words that tells whether it held pattern or the zeros of idle. The reference is the pattern state just before the previous received word at the candidate delay, so the 16 bits that it predicts are the previous and the present received word (complemented on odd lanes). It is seeded from the present sent word, taken back to the uncomplemented pattern and rewound by DELAY_MIN + 8 bits, once the last seven sent words all held pattern. Every cycle it then advances by the number of pattern bits in the previous received word at the candidate delay. That is 8 while pattern flows and fewer at the edges of an idle gap, so the reference stays in place over a gap of any length.

For each candidate delay from DELAY_MIN to DELAY_MIN + 126, one a cycle, the aligner compares the last two received words with the 16 predicted bits and keeps the first delay that matches. A failed candidate advances the reference by 7 bits instead of 8, which moves it on to the next delay. After the last candidate the reference is seeded again rather than stepped back, because an idle gap may lie between the two ends of the window, so a full pass takes 128 cycles. Any 16-bit window of PRBS7 occurs once a period, so exactly one delay in the window matches an error-free stream. After alignment the aligned checker compares every received word with the predicted bits at DELAY. Received words are compared only when the three sent words that they span all held pattern.

DELAY_MIN must lie below the least latency of the lane, no lower than the greatest latency less 126, and at most 129 so that DELAY fits 8 bits. The logic bench found delays of 56 to 60 bits on the nominal model over both rx_div2 start states and several re-centrings, so DELAY_MIN = 40 leaves 16 bits below the least of them and 106 bits above the greatest. A latency below the window aliases to 127 bits more and still checks clean. Either rx_div2 start state and either pairing of the 4:8 stage only shift the received stream by whole bits (2 bits for the start state, 4 for the pairing), which the delay absorbs.

The aligner runs in check only. It is held for 64 cycles after entry, so that the PLL settles after the last steer write, and then searches. While check lasts, an aligned lane that counts an error searches again from DELAY_MIN, so a search that started inside a settling or met a single error is repeated. In idle and tracking the delay is kept and no search runs. Errors are never counted against the zeros sent in idle, so the first words after a wake are compared exactly.

## Frequency acquisition

In reset and in band search, hold is high, which sets the ring to the middle of its tuning range. The band is found by successive approximation from the most significant bit. Each trial waits 32 core cycles and then counts ring_div16 edges over 256 cycles, 288 cycles in all. A higher band is slower, so a trial bit stays set while the count is at least 64. The search then also counts the band next to the result (band b + 1 after a successful last trial, band 0 when no trial passed), keeps the band whose count is nearer 64, and fails with cause 1 when that count lies outside 54 to 74. The search takes at most five trials, 1,440 cycles.

After the search hold falls (loop release) and the counter runs in 256-cycle windows without gaps. The ring is frequency locked when the count over the last four windows (1,024 cycles) is 256 plus or minus 1, which rejects a ring more than 0.4% off frequency. Lock wait needs this together with the phase rule under Sequencer. The same sum is watched in scan, check and tracking, and a sum outside that range moves the sequencer to fail with cause 2.

## Digital filter

The filter runs in lock wait, check and tracking. It is frozen in scan, where the training code writes steer, and in idle. It sums Alexander votes of all eight lanes over windows of 32 core cycles and discards the votes of the first 16 cycles of each window, which fall within the loop delay of a step (PLL settling, slicers, demux, FIFO). Only transitions that follow a run vote, d(i-1) = d(i) and d(i+1) different, because crossings after other patterns sit elsewhere and would make the loop wander between them. For such a transition an edge sample equal to d(i+1) means the clock is late and votes +1, and one equal to d(i) means the clock is early and votes -1. Once a window, with V the vote sum:

| Quantity | Update | Range | Unit |
|---|---|---|---|
| p | sign of V, or 0 when the absolute value of V is below 4 | -1 to 1 | |
| integrator I | I + p | -8 to 8 | 1/16 code |
| phase A | A + 16 p + I, with the updated I | -31 to 31 after the step | 1/16 code |
| steer | plus 1 when A reaches 16 (A falls by 16), minus 1 when A reaches -16 (A rises by 16) | modulo 64 | code |

steer moves by at most one code a window, so the loop slews at most 39 ps in 320 ns (122 ps/us), and the integrator's gain is 1/16 of the proportional gain. Because A saturates, a long push leaves at most one step pending when it reverses. A STEER write loads the code, clears A and restarts the window.

## Sequencer

| State | Entered | Left | Time-out (core cycles), cause |
|---|---|---|---|
| reset | reset, restart command | band search command | none |
| band search | band search command | search done, to lock wait | 2,048, cause 1 |
| lock wait | search done | lock, to scan | 3,000, cause 2 |
| scan | lock | track command, to check | 40,000, cause 3 |
| check | track command | every lane aligned and clean, to tracking | 1,000, cause 4 or 6 |
| tracking | check passed, wake command | idle command, to idle | none |
| idle | idle command | wake command, to tracking | none |
| fail | any time-out or failure, fail command | restart command, to reset | none |

Lock wait starts at loop release, when the sequencer re-centres the FIFO and starts the digital filter from the code that steer holds (0 after reset). The loop is locked when three conditions hold together:

- steer has stayed within a span of three adjacent codes (it moved at most two codes) for the last 1,024 cycles,
- at least 260 cycles (2.6 us) have passed since release,
- the ring is frequency locked (Frequency acquisition).

The steer span restarts from the present code whenever steer leaves it, so a loop that still relaxes after release, or a phase that slips faster than the filter can follow (122 ps/us), never passes. The frequency count is kept because the votes of a ring far off frequency can cancel over a window and leave steer standing. A steer walk from the reset code to the edge of the eye takes up to 16 windows (5.1 us), so a healthy loop locks 10 to 16 us after release. LOCK_TIME holds the cycles from release to lock. A loop that has not locked after 3,000 cycles fails with cause 2, which leaves training from a wrong band within the specification's 150 us even when lock comes at the end of the time-out.

Check passes when at least 512 cycles (16 filter windows) have passed since entry and every lane has since counted 1,024 error-free aligned bits. Because the filter runs during those windows, a loop that walks away from the eye centre fails check. The delays of the lanes must also lie within 8 bits of their lower median (the fourth smallest, ties broken by lane number), because every lane shares the clock and the pipelines. The rule is evaluated serially with one comparison a cycle. The rank of each delay is counted in turn until the delay of rank 3 is met, and then the distance of every delay from it is checked, 72 cycles at most. A delay is written only in the cycle in which its lane is found, so the evaluation starts again in every cycle in which a lane is not found, and check decides only on a finished evaluation. A lane is clean only 128 words after it was found, so the evaluation has always finished when the lanes are clean, and check reads the verdict of the present delays. A healthy check therefore takes at least 640 cycles.

In tracking a monitor sums the aligned errors of all lanes over 32-cycle windows and moves to fail with cause 7 when four windows in a row each hold more than 64. The lane error sum is registered before it enters the window, so the monitor counts the errors of the tracking cycles one cycle late and trips one cycle after the fourth bad window. Idle stops the generators (they send zeros) and freezes the filter. The FIFO, the 4:8 stage, the sent-word flags and the aligned comparison keep running and the PLL keeps its lock. The aligners' reference states do not advance over the idle words, so wake goes straight into tracking with the kept alignment.

| Command | reset | band search | lock wait | scan | check | tracking | idle | fail |
|---|---|---|---|---|---|---|---|---|
| 1 band search | band search | | | | | | | |
| 2 track | | | | check | | | | |
| 3 idle | | | | | | idle | | |
| 4 wake | | | | | | | tracking | |
| 5 fail | fail | fail | fail | fail | fail | fail | fail | |
| 6 restart | reset | reset | reset | reset | reset | reset | reset | reset |

An empty cell means the command is ignored. Restart clears the fail cause and the locked and aligned flags.

| Cause | Meaning |
|---|---|
| 1 | band search timed out, or the chosen band's count lies outside 54 to 74 |
| 2 | lock wait timed out (steer never held its span for 1,024 cycles, or the ring never came within the frequency count), or lock was lost in scan, check or tracking |
| 3 | scan timed out |
| 4 | check timed out with every lane aligned |
| 5 | fail command |
| 6 | check timed out with a lane not aligned, or a lane's delay lies more than 8 bits from the lower median |
| 7 | tracking lost, four successive windows of more than 64 aligned errors |

## Training

The C training code in `training/` reaches the logic only through a register read and a register write function that each harness provides. Every wait polls a register a bounded number of times.

1. Write the band search command, and wait for scan (state 3) or fail.
2. For de-emphasis 0, 2, 4, 6 and 8, write DEEMPH, then for steer 0, 2, 4 to 30 (from 30 down to 0 at the second and fourth setting, so every write is a 2-code step): write STEER, wait 50 core cycles on TIMER (500 ns), write COUNT with 128, wait 4 cycles on TIMER, wait for count done, and read the eight error counters. A point is good when every lane counted no error. Codes 32 to 62 are not scanned, because they sample like codes 0 to 30.
3. For each setting, find the widest run of adjacent good points, taken around the circle of the 16 codes. A setting qualifies with at least three, and an all-good setting qualifies with width 16 and centre 0. The centre is taken modulo 64 from the run's first point. Within a setting a tie goes to the run that starts at the lowest code, and across settings the lower de-emphasis wins a tie.
4. With no qualifying setting, write the fail command. Otherwise write DEEMPH, then walk STEER from the last scan point to whichever of the centre c and c + 32 is nearer, in steps of at most 4 codes with 50 cycles after each write, then write the track command and wait for tracking or fail.

A scan point costs about 90 core cycles with a register access of one cycle for a write and two for a read, so the 80 points take about 72 us. With 20 core cycles an access a point costs about 340 cycles and the scan about 285 us, and the scan time-out of 400 us is sized for that host.

## Verification

The unit benches under `tests/cases/rtl/` are self-checking SystemVerilog, run under Icarus by `tests/test_rtl.py`, which also runs Verilator's lint with every warning on and a Yosys synthesis through read_slang. Each bench prints its count of checks and failures.

| Bench | Module group | Checks |
|---|---|---|
| prbs7_test | generator | first words from seeds 0x7F and 0x01, period of exactly 127 bits, zeros when stopped, complement on odd lanes |
| checker_test | scan checker | clean at all eight boundaries, single and triple errors counted exactly, counts of 13 and 14 bits, an error in each seed bit, stuck lanes |
| stages_test | 8:4 and 4:8 | PRBS7 order on the line, round trip at both 4-bit boundaries and both pairings |
| fifo_test | FIFO | no drop or repeat at eight phases, level 0 to 1 and every entry read 15 to 35 ns after its write, re-centring through 80 moves of 156 ps, a slip without re-centring |
| aligner_test | word aligner | DELAY at all eight rotations at both ends of the window, aliasing below it, a noisy search, retry after an error, exact aligned count, idle of 300 cycles, idle of 1,003 cycles followed by an error-free count of 2,048 bits, the delays of both rx_div2 start states and both pairings, a complemented lane, an odd lane's aligner in step with an even lane's in every cycle |
| frequency_test | frequency acquisition | bands 0, 4, 7, 11 and 15, the nearer of two bands, bands all slow or fast, lock and its loss on a synthetic ring |
| filter_test | digital filter | sign (a late clock raises steer), one code a window, wrap from 63 to 0, discarded cycles, vote class, wind-up, hunting and drift in a closed loop, and a phase slipping at 500 ps/us that moves steer more than two codes in each of three spans of 1,024 cycles |
| steer_test | steer decoder | worked codes and all 64 codes |
| register_test | register block, reset synchroniser | map, read timing, scan-only writes, strobes, reset assertion and release |
| sequencer_test | sequencer | every command in every state, each time-out and cause, one FIFO re-centring at release, lock after 1,024 cycles of still steer and of steer dithering over three codes, a three-code move that restarts the span and a two-code move that does not, no lock for a steer walking one code a window or without the frequency count, no lock before 260 cycles with a 128-cycle span, the check hold and settle, the median rule at 8 and 9 bits on either side and with tied delays, a lane found again with another delay during check and just before its settle ends, the tracking monitor, a second training |
| reset_test | top | no output unknown during and after reset in Icarus (`unknown_outputs`) |

The logic bench (`benches/logic_bench.py`, configuration entry `logic`) builds under Verilator the logic, the lane model and the C training code, with a C++ harness that drives the register strobes half a core cycle away from the capturing edge. Each case starts from reset with the ring in band 0, which is the wrong band on the nominal model. Every training prints `train_us`, and `lock_time_us` from LOCK_TIME when lock wait passed. The bench prints `failures`, `cases` and `cpu_s`, lists the cases that failed, and then runs the Icarus reset test and prints `unknown_outputs`. A case that ends with a simulator stop counts as failed.

| Case | Passes when |
|---|---|
| wrong_band | training reaches tracking from band 0 within 150 us, and 131,072 aligned bits are error-free |
| open_line | with lane 0 open, lane 0 fails at all 80 scan points, training reports that no setting qualified, and the logic ends in fail with cause 5 within 200 us |
| idle_wake | 1,003 cycles of idle under 10 ps/us of late drift (about 100 ps) leave BAND, STEER and DEEMPH unchanged, pattern on every lane followed by 16 error-free cycles is seen within 10 us of the wake, 2,048 bits a lane are then error-free, DELAY, BAND and DEEMPH are unchanged, and steer has risen 0 to 4 codes, which covers the drift of 2.6 codes and one code of hunting |
| drift | under 10 ps/us of late drift for 40 us steer rises 6 to 14 codes with no error, and at lock EXCURSION reads 2 or less over 40 us |
| noisy_drift | as drift, with 5 mV rms of preamp noise and 10 ps rms of sampling jitter in place of 1 mV and 2 ps |
| start_state_0, start_state_1 | training reaches tracking at each rx_div2 start state, error-free |
| scan_fifo | all 80 scan points are measured and the FIFO level stays within 0 to 1 from the first steer write to the track command |
| wrap_hunt | drift brings the tracking centre to code 0, a forced hunt visits 62, 63, 0 and 1, and no error is counted |
| track_early | a steer write in the cycle before the track command still gives an error-free tracking |
| long_walk | with the steering table rotated by 4 codes the walk after the scan is 16 codes, and tracking is error-free |
| bands_slow, bands_fast | every band 20% slow, or the slowest band 20% fast, ends in fail with cause 1 |
| lane_swap | receive lanes 0 and 2 exchanged end in fail with cause 6 |
| detector_quarter, detector_eighth | detector_unit_ua divided by 4 or 8, training reaches tracking error-free and the lock time exceeds that of wrong_band |
| detector_sixteenth | detector_unit_ua divided by 16, training reports failure and the logic ends in fail with cause 2 |
| phase_slip | the forwarded clock drifts 500 ps/us (a frequency offset of 5e-4) while the sequencer is in lock wait, training reports failure and the logic ends in fail with cause 2 |
| host_bus_20 | every register access of the training code takes 20 core cycles, training reaches tracking error-free |

The planted fault `tests/faults/vote_sign.patch` reverses the vote sign in the digital filter. Check then fails, because the loop walks off the eye centre during its 16 windows, and the logic bench counts failed cases.

## Results

The logic bench was run on 22 December 2026 on commit 3a55e13 (`signoff sim signoff/hawserclock.toml logic`) with the lane model's nominal parameters (model, not transistors), seed 1, each case from reset. Training from band 0 took 107.4 us of simulated time, of which lock wait took 13.15 us, and every case simulated 12 to 321 us.

| Case | Result | Figures |
|---|---|---|
| wrong_band | pass | band 8 found from band 0, lock 13.15 us after release, de-emphasis 4, steer 42, DELAY 56 on every lane, tracking at 107.38 us, 131,072 aligned bits error-free |
| open_line | pass | lane 0 failed at all 80 scan points, no setting qualified, fail with cause 5 at 99.24 us |
| idle_wake | pass | BAND 8, DEEMPH 4 and STEER 41 unchanged over idle, first error-free word 85 ns after the wake command, steer 44 after 2,048 bits a lane error-free, DELAY 58 unchanged |
| drift | pass | 10 steps up for 400 ps of late drift with no error, EXCURSION 1 code and sampling phase within 50.7 ps peak to peak at lock |
| noisy_drift | pass | de-emphasis 4 chosen, 10 steps, EXCURSION 1 code |
| start_state_0, start_state_1 | pass | DELAY 58 and 60, error-free |
| scan_fifo | pass | 80 points, FIFO level 1 throughout |
| wrap_hunt | pass | 7 codes visited across 63 and 0, no error |
| track_early | pass | DELAY 58, error-free |
| long_walk | pass | lock 14.11 us after release, walk from 30 to 14, DELAY 57, error-free |
| bands_slow, bands_fast | pass | fail with cause 1 at 14.6 and 11.7 us |
| lane_swap | pass | fail with cause 6 |
| detector_quarter | pass | lock 14.75 us after release, tracking at 108.96 us, error-free |
| detector_eighth | pass | lock 22.11 us after release, tracking at 116.32 us, error-free |
| detector_sixteenth | pass | no lock, fail with cause 2 at 41.74 us |
| phase_slip | pass | no lock, fail with cause 2 at 41.74 us |
| host_bus_20 | pass | lock 13.15 us after release, tracking at 310.52 us, error-free |

The bench printed failures = 0, cases = 19 and cpu_s = 62.9 for the case runs, and unknown_outputs = 0 from the Icarus reset test.

Before lock wait was judged on steer, the same bench on commit bd1c80f (8-entry FIFO, the bench run directly on an exported copy on the same day) reached tracking at 103.92 us in wrong_band. The filter now walks steer from code 0 to code 9 in the first 3 us after release and lock follows 10.24 us after the walk ends, which adds 3.5 us to training. The drift case took 10 steps, against 9 on commit 4d3e823 with the old lock wait and the same 4-entry FIFO. The wake time is now read at the first error-free word, where it was read before as the length of a 2,048-bit count less the count itself (320 ns on commit bd1c80f and 280 ns with the 4-entry FIFO).

The detector gain moves the lock time, 13.15, 14.75 and 22.11 us at the nominal gain and at a quarter and an eighth of it, because a weaker loop pulls the ring in from its band's centre more slowly. At an eighth of the gain the ring stayed about 3% fast for 7 us after release (under 0.5 us at the nominal gain), and steer wandered down to code 58 before it walked back up to code 8 once the ring was on frequency. At a sixteenth the loop did not hold steer within three codes for 1,024 cycles inside the time-out. On commit a7d9910 with the 8-entry FIFO it locked 38.43 us after release when the time-out was briefly 4,000 cycles, and at 3,000 it fails. The slip of 500 ps/us outruns the filter's 122 ps/us, so steer never settles, while the frequency count (an offset of 5e-4) stays within its tolerance.

With the vote sign reversed by the planted fault (commit 3a55e13, the bench run directly on a patched copy), 13 of the 19 cases failed. Lock wait still passed at 13.15 us, because the reversed loop also comes to rest, and each training then ended in fail with cause 6 in check. The cases that expect fail (bands_slow, bands_fast, lane_swap, detector_sixteenth, phase_slip) and open_line still passed.

## Area

The table comes from `make logic-area` (`scripts/logic_area.py`), which runs Yosys 0.69 on `rtl/*.sv` with read_slang and its hierarchy kept, synth -top hawserclock_logic, dfflibmap and abc with the PDK's typical standard cell Liberty (1.20 V, 25 C), and stat -liberty for every module. It was run on 22 December 2026 on the RTL of commit 4d3e823. The figures are those of the synthesised netlist, before placement, buffering and clock tree.

| Module | Instances | Cells | Flops | Area (um2) | Share of area |
|---|---|---|---|---|---|
| word_aligner | 8 | 5,010 | 768 | 81,142 | 31.0% |
| receive_fifo | 1 | 1,330 | 654 | 46,567 | 17.8% |
| scan_checker | 8 | 2,284 | 328 | 36,036 | 13.8% |
| digital_filter | 1 | 1,824 | 87 | 22,406 | 8.6% |
| frequency_acquisition | 1 | 1,027 | 178 | 17,149 | 6.6% |
| stage_4to8 | 1 | 451 | 258 | 16,128 | 6.2% |
| register_block | 1 | 544 | 99 | 9,439 | 3.6% |
| sequencer | 1 | 624 | 72 | 9,295 | 3.6% |
| prbs7_generator | 8 | 356 | 120 | 8,161 | 3.1% |
| stage_8to4 | 1 | 195 | 130 | 7,544 | 2.9% |
| hawserclock_logic | 1 | 317 | 16 | 4,899 | 1.9% |
| steer_decoder | 1 | 118 | 36 | 2,458 | 0.9% |
| reset_sync | 3 | 6 | 6 | 294 | 0.1% |
| total | | 14,086 | 2,752 | 261,519 | |

With the same command the RTL of commit bd1c80f, whose aligners kept 256 bits of sent history, with an 8-entry FIFO and a rank network for the check rule, gave 21,682 cells, 4,668 flops and 444,731 um2. Of these the aligners took 216,694 um2 and 2,184 flops, the FIFO 86,928 um2 and 1,166 flops, and the sequencer 17,028 um2.

The lock rule and LOCK_TIME add 47 flops to the sequencer. On commit 966ebc3 the same command gave the sequencer 901 cells, 119 flops and 13,629 um2, the register block 9,599 um2, and the whole logic 14,174 cells, 2,799 flops and 265,000 um2. The other modules moved by at most 1.1% against the table.

## Flow

`flow/run_flow.sh` takes the RTL through the PDK's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, platform ihp-sg13g2) with `flow/config.mk` as the design configuration. A run has four steps:

1. synthesis by Yosys with read_slang (`make synth`),
2. the core size, from the synthesised netlist without its ABC buffers (`flow/core_size.tcl`, through the flow's `make run`),
3. the flow from floorplan to the final report with that core, which writes the routed database 6_final.odb,
4. extraction of the routed design at the slow and at the fast corner (`flow/extract.tcl`), and the timing session (`flow/timing.tcl`).

Every output is written under `build/flow/`. A run starts by clearing that folder and holds a lock on `build/flow.lock`, so a second run started meanwhile stops at once. Every step ends its log with the flow's time line, from which the bench reads the CPU time of each stage. The flow's `make lvs` fails as installed and is not run.

### Constraints

`flow/hawserclock_logic.sdc` is read by the flow and by the timing session.

| Clock | Period | Timing against clk_core |
|---|---|---|
| clk_core | 10 ns | |
| tx_clk200 | 5 ns | synchronous with rising edges together. Core words are captured on the tx_clk200 edge 5 ns after the core edge, and hold is checked against the coinciding edge |
| rx_clk200 | 5 ns | mesochronous. Paths into clk_core are bounded to 5 ns by set_max_delay -ignore_clock_latency and have no hold check |
| ring_div16 | 40 ns | asynchronous, into its two-flop synchroniser, bounded as rx_clk200 |

The rx_clk200 bound is one write clock period, which keeps the Gray pointer's bits within one write of each other, and every FIFO entry is read at least two core cycles after its pointer moved. rst_n is a false path, because each domain releases its reset through its own synchroniser. Clock uncertainty is 0.2 ns for setup and 0.05 ns for hold. A derate of 0.95 early and 1.05 late applies to every cell and net, in the SDC, so that the flow repairs against the same derate that the timing session uses.

| Ports | Clock | Max delay (ns) | Min delay (ns) |
|---|---|---|---|
| reg_addr, reg_wdata, reg_write, reg_read | clk_core | 2.0 | 0.0 |
| reg_rdata, band, hold, pd_weight, pd_sign, deemph, data_enable | clk_core | 2.0 | 0.0 |
| tx_data | tx_clk200 | 1.0 | 0.0 |
| rx_data, rx_edge | rx_clk200 | 1.0 | 0.0 |

Inputs are driven by sg13g2_buf_4 and every output is loaded with 10 fF.

### Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog sources |
| ABC | speed script (the flow's default) | area mapping made the filter's longest path 2.5 times slower |
| DIE_AREA, CORE_AREA | a square core at 50% of the synthesised area without ABC buffers (UNBUFFERED_UTILIZATION), in whole sites, inside the platform's margin of 17.5 um | CORE_UTILIZATION counts the ABC buffers that global placement removes, and REMOVE_ABC_BUFFERS is deprecated in this flow |
| GPL_TIMING_DRIVEN | 1 (the flow's default) | removes the ABC buffers before global placement and places for timing |
| MAKE_TRACKS | flow/tracks.tcl | tracks at the technology LEF's pitches, on the cell grid |
| PLACE_DENSITY | 0.65 (the platform's) | lower density or utilisation made routing no cheaper in trial runs |
| FASTROUTE_TCL | the platform's script, 95% of the tracks of Metal2 to Metal5 to global route | no run has needed layer capacities of the project's own |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | Liberty's fanout limit of 8 holds on the clock tree too, and the flow's default clusters drove up to 28 sinks (doc/attempts/flow_route-5) |
| CORNERS | slow fast | repair at both Liberty corners that are timed |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | |
| SKIP_INCREMENTAL_REPAIR, SKIP_LAST_GASP | 0 (the flow's defaults) | repair after global route, on global-route parasitics |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | fill without decap cells |
| SKIP_REPORT_METRICS | 1 | shorter run |
| PWR_NETS_VOLTAGES, GND_NETS_VOLTAGES | empty | no IR drop analysis |
| DETAILED_ROUTE_END_ITERATION | 30 | bounds a run that does not converge |
| OR_SEED | 7 | |
| NUM_CORES | 4, or fewer on a smaller machine | set by the bench and the script |

The cell site is 0.48 um by 3.78 um (9 times 0.42 um). The platform's track script puts Metal2 at 0.42 um and Metal3 at 0.48 um, the technology LEF the other way round, and tracks off the site grid make every placed cell a pin-access pattern of its own. `flow/tracks.tcl` makes the tracks of the technology LEF, in both directions on every layer. The flow's maintainers made the same change upstream after the installed flow was released.

| Layer | Direction | Pitch (um) | Offset (um) |
|---|---|---|---|
| Metal1, Metal3, Metal5 | horizontal | 0.42 | 0 |
| Metal2, Metal4 | vertical | 0.48 | 0 |
| TopMetal1 | vertical | 2.28 | 1.64 |
| TopMetal2 | horizontal | 4 | 2 |

The floorplan puts the core's lower left corner on the site grid (17.76 um, 18.90 um), so the site columns lie on the Metal2 tracks.

On the flow's gcd example (`make -C $FLOW_HOME DESIGN_CONFIG=./designs/ihp-sg13g2/gcd/config.mk MAKE_TRACKS=$PWD/flow/tracks.tcl` from the project root, 22 December 2026) the script gave 41 unique instances and 0 violations after four detailed-route iterations, which took 35 CPU s.

`flow/core_size.tcl` loads the synthesised database, removes the buffers as global placement does (remove_buffers), and sizes a square core of the remaining cell area divided by UNBUFFERED_UTILIZATION, rounded up to whole sites. It writes `core_size.rpt` (synthesised cells and area, ABC buffers, area without them, core and die boxes), and the script passes the boxes to the flow as CORE_AREA and DIE_AREA.

### Extraction and timing

The kit ships one set of OpenRCX rules from a reference extractor, nominal only, which the platform uses. Its open-source rules at min, nominal and max give about 2.6 times the reference capacitance on this design, so they are used only for their spread. Each corner is extracted with the reference rules and then scaled by adjust_rc:

| Corner | Liberty | Resistance factor | Capacitance factor, ground and coupling |
|---|---|---|---|
| slow | 1.08 V, 125 C | 1.016 | 1.115 |
| fast | 1.32 V, -40 C | 0.984 | 0.876 |

The factors are the open-source max and min rules against their own nominal on the flow's gcd example. On the routed logic of doc/attempts/flow_route-4 the same rules gave 1.114 and 0.877 times the nominal capacitance and 1.017 and 0.983 times the nominal resistance, and the reference rules gave 87.3 pF of net capacitance against 229.6 pF. adjust_rc compounds over the extractions of one session, so each corner runs in a session of its own and writes 6_final_slow.spef or 6_final_fast.spef.

The timing session reads the slow and fast standard cell Liberty of the platform as two corners, the routed database, the constraints and each corner's extraction, propagates the clocks and sets the derate again. It writes `timing.rpt` (report_checks for max and min paths at each corner, three paths a path group), `check_setup.rpt`, `core_area.rpt` and `cells.rpt` into the flow's report folder.

### Bench

The bench `benches/flow.py` runs the script and reads its reports and logs through `hawserclock/flow.py`. It is the first bench of `signoff/hawserclock.toml` (entry `flow`, no corners, 55 minutes), so it starts first, and its rows are judged at tt. Its guard of 3,000 s is about three times the wall time of a run on four free cores.

| Figure | Source | Specification row |
|---|---|---|
| setup_slack_ns | worst max path slack in timing.rpt over both corners | setup_slack, at least 0 |
| hold_slack_ns | worst min path slack in timing.rpt over both corners | hold_slack, at least 0 |
| route_violations | violations listed in 5_route_drc.rpt, which must equal the last count in the route log | route_violations, at most 0 |
| core_area_um2 | core box of the routed design | logic_area, stretch |
| cells | cells of the routed design, fill excluded | |
| synthesised_cells, abc_buffers, unbuffered_area_um2 | core_size.rpt | |
| unique_instances | first count of unique instances in the detailed-route log | |
| route_iterations | detailed-route iterations in its log, those after an antenna repair included | |
| cpu_synth_s to cpu_timing_s | user and system time from the time line of each stage log (synth, floorplan, place, cts, grt, route, finish, timing) | |
| cpu_s | user and system time of every child process | |
| load_start, load_end | one-minute load average at the start and at the end | |

The bench fails and prints no figure when the script exits non-zero or runs longer than its guard, when a report or log is missing, when a path lacks its type, corner or slack, when a slack's sign disagrees with MET or VIOLATED, when a corner lacks max or min paths, when the violation report is not in groups of three lines or disagrees with the route log, when a count, iteration or time line cannot be read, or when a log belongs to no stage. `tests/test_flow.py` checks the readers on the reports and logs in `tests/cases/flow/`. `make flow` runs the bench alone. The stretch row logic_area names no corners in the locked limits, so a whole `signoff run` starts the bench at all four corners at once. The tt run measures the design, and the other three stop at once on the flow's run lock and print no figure, so the row is printed as not measured while the core area is in the tt run's log (listed in signoff/pending).

### Results

The figures below are from the flow bench of the clean-clone CI run of 22 December 2026 on commit 754775d (`signoff run signoff/hawserclock.toml`, SIGNOFF PASS), which ran on four cores beside the ngspice benches of the same run. The slacks come from the routed layout with each corner's extraction. The run at commit bb64d7e with `signoff sim signoff/hawserclock.toml flow --corner tt` (doc/attempts/flow_route-6), on the logic before the LOCK_TIME register, is given beside it.

| Figure | CI run, 754775d | signoff sim, bb64d7e |
|---|---|---|
| setup_slack_ns (worst of slow and fast) | +0.595 | +0.576 |
| hold_slack_ns (worst of slow and fast) | +0.059 | +0.058 |
| route_violations | 0 | 0 |
| core_area_um2 | 524,289 | 515,380 |
| synthesised cells, ABC buffers | 16,796, 2,466 | 16,652, 2,420 |
| area without ABC buffers | 260,822 um2 | 257,333 um2 |
| cells after routing, fill excluded | 16,880 | 16,737 |
| unique instances | 91 | 82 |
| detailed-route iterations | 7 | 7 (5, then 2 after an antenna repair of 2 nets) |
| CPU: synthesis, floorplan, placement, clock tree | 33.2, 6.6, 93.1, 14.4 s | 32.0, 6.4, 78.0, 13.2 s |
| CPU: global route, detailed route | 221.6, 2,695.2 s | 214.3, 2,700.2 s |
| CPU: fill and final report, extraction and timing | 16.2, 13.0 s | 16.4, 12.5 s |
| cpu_s | 3,115.8 s (51.9 CPU minutes) | 3,096.0 s (51.6 CPU minutes) |
| wall time | 15.7 minutes | 15.2 minutes |
| load average at start and end | 9.72, 2.74 | 0.47, 2.87 |

Detailed route takes 87% of the CPU. In the run at bb64d7e its first iteration left 7,330 violations, mostly Metal2 shorts and spacing, which four more iterations cleared. In that run the worst setup path ran at the slow corner from the FIFO's read word into the digital filter's excursion record (filter.highest), and the worst hold path lay between the two flops of the tx_clk200 reset synchroniser at the fast corner. No slew or capacitance limit of the Liberty is broken, and one net exceeds its fanout limit of 8, the root buffer of the tx_clk200 tree with 16 sinks (report_check_types with the same extractions). With the flow's default clock-tree clusters the same logic met its rows in 2,996 CPU s with +0.663 ns and +0.052 ns, but 134 clock leaf buffers drove 11 to 28 sinks (doc/attempts/flow_route-4 and -5).

On the logic before the cut (31,045 synthesised cells) the flow routed clean only with placement density 0.45 and layer capacities of the project's own, in 15,619 CPU s and 73 minutes on a core of 1,098,659 um2, after two runs stopped by the bench's time-out (doc/attempts/flow_route-1 to -3). Pin access alone took about 40% of those runs, over 1,847 unique instances on the platform's tracks.
