Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below came with a failing case worked through the plan. The
fix is now part of the design, and the last column names the bench or run that covers the case. A
second set of cases (S1 to S3) was found later by reading the plan and the requirements, without
simulation. S1 and S2 were checked against the design as built, and S3 is the rule of the steering
bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A half-cycle latch on main is transparent for a whole UI, so in odd UIs the post tap equals the
       current bit. At k = 8 the driver then sends 16 of 32 units on transitions and on runs alike, and
       de-emphasis reads 0 dB in those UIs.
     - serious
     - A second, matched tx_mux21 makes the post tap from the late copies of the odd and even streams on
       the same clock as main, so post is the previous bit in every UI.
     - driver bench, de-emphasis measured on transitions in even and in odd UIs at every code
   * - R2
     - With termination only at the receiver, 8 mA flows into 50 ohm alone (800 mVppd), the replica's
       800 ohm no longer matches, and echoes return from an open source.
     - serious
     - term50 on every transmit pad of data and clock, so each side sees 25 ohm as the replica assumes.
     - driver bench with both ends terminated (driver_swing), lane eye rows
   * - R3
     - rx_div2 divided the ring phase that clocks the data slicer, so the slicer output changed on its own
       demux edge. At ff_cold the hold margin is a few tens of ps and changes sign.
     - serious
     - The demux clock is taken from ring phase 1 through a fifth cml2cmos, about 310 ps from every slicer
       transition.
     - lane bench, demux_setup_ps and demux_hold_ps
   * - R3a
     - With the demux clock on ring phase 1, the even slicer output still changed only 119 ps (100 mVppd)
       and 78 ps (20 mVppd) before the demux edge at tt, because the slicer decision takes longer than the
       rx_div2 clock-to-output delay and uses up most of the 312 ps between phases 0 and 1.
     - serious
     - The two demux flops that take the even output are clocked through a kit delay cell (about 400 ps
       at tt), which moves their sampling point towards the middle of the 2.5 ns window.
     - receive path bench at four corners (worst setup 482 ps), lane bench demux_setup_ps and demux_hold_ps
   * - R4
     - 300 bits last 375 ns, and the PLL needs about 300 ns to settle from an arbitrary phase, which leaves
       about 48 settled bits, or counts the transient as errors.
     - serious
     - The ring and loop filter start at the lock state found by short runs in the same bench run, and bits
       are compared only after the lock phase settles within 5 ps. The lane simulates 421 ns and compares
       the bits after settling (268 at tt in the first lane).
     - lane bench, settle_ns and bits (rows prbs_bits_typical and prbs_bits)
   * - R5
     - Sixteen steering codes, each settled from an arbitrary phase, simulate about 5 us of PLL, and CI
       would take 28 to 36 minutes on 8 cores.
     - serious
     - Loop bandwidth 12 MHz, steering started near lock, a run budget for every bench. Not yet met: the
       lane still costs about twice its share of the budget (L14), and the steering bench about 40 CPU
       minutes a corner against 10, because each of its eight pairs needs 230 ns to settle.
     - CI wall time and the CPU time of each bench, recorded in the README
   * - R6
     - Stepping steer every core cycle against a loop delay of about ten cycles makes the bang-bang loop
       hunt by 10 codes (410 ps).
     - serious
     - Votes summed over 32-cycle windows, votes inside the loop delay discarded, one code a window at
       most, integrator gain at most 1/16 of the proportional gain.
     - logic bench, drift and noisy_drift cases (peak-to-peak steer excursion at lock, 1 code)
   * - R7
     - With a data line open every scan point errs, the empty window is still centred, and the registers
       report a trained lane that never passes a bit.
     - serious
     - A setting counts only with three adjacent error-free scan points, otherwise training ends in fail.
       The check state needs 1024 error-free bits a lane within its time-out.
     - logic bench, open_line case (ends in fail within the time-outs)
   * - R8
     - 80 scan points with settling and register time need 37 to 53 us against 32 us budgeted, so a
       time-out sized from 32 us fails a healthy lane.
     - minor
     - Scan budgeted at 56 us with a 500 ns wait after each steer write, training at 100 us, scan time-out
       12,000 core cycles.
     - model bench, train_time_us at four corners; training code unit tests, slow_bus case
   * - S1
     - No PLL block could hold the loop filter at mid-scale during the band search, so several trial bands
       lock to 400 MHz, count alike, and the search can keep a band with 1% of tuning left.
     - serious
     - pll_loopfilter has a hold input that shorts vcp to vcn through kit transmission gates, so the
       ring runs at its band centre while the band is counted.
     - lane bench, whose band search counts the ring with hold asserted and then releases the loop
   * - S2
     - Main and post muxes shared the even and odd streams, each stable for exactly two UIs, so no launch
       time gave both muxes margin, and a 200 MHz clock alone could not launch the streams one UI apart.
     - serious
     - tx_ser42 retimes even and odd on opposite edges of the 400 MHz clock, each changing only while main
       is not selecting it, and feeds the post mux through one further latch per stream, one UI later.
     - serializer bench (post against main, margin_ps at both UI parities), driver bench
   * - S3
     - The steering bench reads each code 100 ns after the step, before a 300 ps jump between code pairs
       has settled, so overshoot or lag can hide a step over 80 ps or a backward step.
     - serious
     - The steering bench starts each code pair from its own predicted phase and control voltage, found
       in the same run, and reads a phase only when every clock edge of the last 20 ns lies within 2 ps
       of their mean.
     - steering bench (doc/steering.md); at ss_hot the loop does not settle within the rule in the bench's
       segments, listed in signoff/pending

Review of the first transistor lane
-----------------------------------

The first lane was reviewed after it carried PRBS7 at tt, by reviewers who read its netlists, benches,
measurement code and documents and ran short decks of their own, one area each (transmit path, receive
path and PLL, lane bench). Figures in the failing cases are schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring and lock benches put 100 fF of wire on each ring phase, the lane and its clock decks none,
       so the lane's ring ran 12% fast and band 15 at ff_cold ran at 438 MHz, where the clock path could
       not lock.
     - serious
     - One estimated wire element (benches/ring_wire.spice, 100 fF a phase) is placed on every ring phase
       in the lane, in the lane's clock decks, in the ring benches, in pll_lock, steering and the model
       bench. The ring benches carry the lane's converter load. The band table was retaken: band 15 at
       ff_cold runs at 391.2 MHz.
     - ring_band at four corners (doc/ring.md); lane at four corners
   * - L2
     - A detector's zero crossing moved with its own tail current, so the lock phase stepped backwards at
       every sector start: open-loop at tt, code 0 to 1 -24.8 ps, 8 to 9 -26.5 ps, 7 to 8 +83.6 ps.
     - serious
     - Every detector keeps a constant 40 uA tail and folds its own outputs into NMOS diodes near ground;
       the weight is applied by eight switched quarter-size mirror units of each diode, and the sign swap
       sits after the units. A detector's operating point does not change with its weight.
     - pll_detector bench (open loop, codes 63, 0 to 9 and 14 to 16): steps 37.3 to 43.8 ps at four
       corners; steering bench (closed loop)
   * - L3
     - The delay cells that fixed the data demux's first flops also delayed the edge demux's, onto the
       transition of the phase-2 slicer: edge setup 9 ps and hold 16 ps at tt, and no bench compared e0 to
       e3.
     - serious
     - The edge demux's first rank runs on eclk, the rx200 clock passed through a kit latch that is open
       only while the phase-4 slicer clock is high, so it switches midway between the edge phases and
       follows rx_div2's state. rx_demux24 has a first-rank clock pin (sclk).
     - rx_path at four corners: 0 edge errors, edge setup at least 407.8 ps and hold at least 585.7 ps;
       lane bench edge figures
   * - L4
     - The replica amplifier's output left saturation when vbp had to rise above about 0.55 V. ff, 1.26 V,
       110 C, wcs resistors: loop gain 9 dB and 451.5 mVppd.
     - serious
     - The OTA drives a wide NMOS into a quarter-size PMOS diode on vbp, with 4.7 pF on the OTA output as
       the dominant pole. Loop gain 38.2 to 42.3 dB at the four corners and 35.2 to 42.8 dB at the
       crossings X1 to X5, the least at X3, 413.2 mVppd at the failing crossing.
     - driver bench (loop gain, swing) at four corners (doc/driver.md); driver deck at the crossings
       (doc/corners.md), X3 run again on commit 7d7f580 (35.19 dB)
   * - L5
     - gp and gn crossed at 0.23 to 0.36 V, where neither switch carried half the tail, so the tail went
       into triode on every edge and the pads kicked about 10% the wrong way.
     - serious
     - Each pull-up of the predriver's output stage has a series PMOS gated by the other switch gate, so
       the gates cross at 0.06 to 0.11 V. Tail decoupling was tried and dropped, because it raised the
       kick.
     - driver bench prints tail_margin_least_mv (at least 124 mV) and pad_kick_mv (3.7 to 6.2%) at four
       corners
   * - L6
     - The gp side went through a pass gate and the gn side through an inverter, so rising pads came 22.5
       ps late at tt and 32.9 ps at ss_cold.
     - minor
     - The split pass gate was narrowed to 0.7 um. Rise and fall agree within 1.2 ps at every corner.
     - driver_skew bench, ck_to_pad_rise_ps and ck_to_pad_fall_ps at four corners
   * - L7
     - The common-mode feedback summed the square-law currents of vcp and vcn, so with vcp - vcn at 0.3 V
       the pump added 1.65 uA of differential error per 0.1 V and the lock phase drifted with temperature.
     - serious
     - One resistor-degenerated NMOS sense device per output, no dc path between vcp and vcn, cascoded
       outputs sized for plus or minus 0.2 V.
     - pump_dc bench with the four detectors as load: error 0.12 to 0.17 uA over plus or minus 0.2 V at
       four corners
   * - L8
     - rx_div2 starts in either state and the scan moves the ring a whole period each pass, so the word
       boundary was set by chance and the lane aligned words only in its analysis.
     - serious
     - FIFO re-centred after every steer write, word alignment once after the final centring against the
       sent words, nothing done to words on a steer wrap (see A1 to A11).
     - logic bench cases start_state_0, start_state_1, scan_fifo and wrap_hunt; aligner unit bench
   * - L9
     - Seven other bits' converters and the bit's own bias legs were charged to the PLL supply.
     - minor
     - The other bits' converters sit on vdd_other, the dummies are stated as PLL load, and the replica and
       preamp bias legs are charged to the bit from their drain currents.
     - lane energy tests (known answer, swapped supplies); lane bench power_bias_legs_mw
   * - L10
     - The driver bench fed the replica from the bench reference, not through the bias block.
     - minor
     - The driver bench feeds the replica through the bias block and prints the replica reference.
     - driver bench
   * - L11
     - The steer code was picked from a mean of slicer times taken modulo a UI, so edges straddling 0 gave
       626 ps instead of 1 ps.
     - minor
     - A circular mean.
     - phase and lane analysis tests with edges straddling 0
   * - L12
     - No test imported the lane analysis, so swapped supplies, a word read one off or a flipped demux bit
       order changed a figure unseen.
     - serious
     - The analysis is product code in hawserclock/lane.py and hawserclock/lane_netlist.py.
     - tests of the lane analysis (known answer, both orders, a word one off, flipped bit order, swapped
       supplies, garbled input)
   * - L13
     - Several documents claimed what did not hold (bits compared, R5 fixed, S1 to S3 checked, stretch rows
       unlisted, stale pending reasons, a channel tolerance that passed a factor of 2, a loop table from
       runs not in the repository).
     - minor
     - Each sentence corrected where its part was rebuilt; the stretch row logic_area is listed in
       signoff/pending; the loop table in doc/pll.md is marked as coming from the first detector; the
       channel pulse test holds each cursor to 10% of its value.
     - reading
   * - L14
     - A lane time point cost about 93 ms and a corner about 85 CPU minutes with its own searches, so CI
       ran past 75 minutes.
     - serious
     - Driver segments grouped by binary weight as one instance each with m (the de-emphasis code is the
       binary select word), demux flops of 16 devices without reset in place of the kit reset flops, term50
       as one rppd with m, identical loads with m. The codes and start state from the model are not yet
       used by the lane. The lane still costs about twice its share of the run budget, because it keeps its
       own code searches until it starts from the codes that training finds on the model.
     - cpu_s printed by every bench and summed in the README; lane cost per time point in 6 ns slices at tt
       (doc/lane.md); driver bench 123 to 155 CPU s a corner (was about 600); rx_path 621 CPU s at tt (was
       1011)
   * - L15
     - The eye width counted a phase as open at whatever level separated ones from zeros, not at the
       slicer's threshold.
     - minor
     - Width measured at 0 V, where every one must lie above and every zero below.
     - eye tests with crossings offset from zero in both level orders
   * - L16
     - tx_replica held a 0 V source for the driver deck's loop-gain analysis, an ideal source inside the
       IP.
     - minor
     - The product replica holds no source. The driver deck injects ac currents on the bench side, at vbp
       and at the OTA output, and takes the loop gain from the two ratios.
     - driver bench loop gain at four corners; test that tx_replica holds no source

Review of the changes
---------------------

Each change to the architecture that followed was reviewed before it was built, by a reviewer given
only the requirements and the change, who worked concrete cases through it. C1 to C5 cover the plan's
changes after the lane review (pump, edge demux, detector splitter, FIFO). A1 to A11 cover the word
alignment and the receive FIFO, Q1 to Q15 the sequencer, digital filter and training flow, and T1 to
T10 the new steering law. B1 and B2 were found while the training code was built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A resistor-averaged common-mode sense leaks (vcp - vcn)/2R across the filter, 1.5 uA at 0.3 V for
       100 kohm.
     - serious
     - The common mode is sensed by transistor gates only.
     - pump_dc bench
   * - C2
     - Cascoded pump outputs could swing only 0.504 to 0.563 V at ss_cold with 100 mV over VDSAT on each
       device.
     - serious
     - Outputs sized for the tuning used (plus or minus 0.2 V of control), cascode gates from a diode plus
       a fixed rppd drop.
     - pump_dc margins at ss_cold: every output device at least 0.108 V; at ss_hot at least 0.067 V after
       the resizing of K3, listed in signoff/pending
   * - C3
     - A wrap in tracking moves the ring 39 ps and no word, while the scan moves it a whole period a pass,
       so the FIFO pointers crossed during the scan and words dropped or repeated on every bit.
     - serious
     - As L8.
     - as L8
   * - C4
     - With undelayed phase-1 clocks the edge hold is 276 to 293 ps at the corners, short of 300 ps.
     - serious
     - As L3.
     - rx_path at ss_hot (440.7 ps setup, 585.7 ps hold) and ff_cold (533.4 ps, 602.1 ps)
   * - C5
     - A splitter stacked on tail, reference pair and quad needs 0.90 V at ss_cold against 0.82 to 0.87 V
       available.
     - risk
     - The weighting moved into fold mirrors near ground, and the quad to l = 0.2 um.
     - detector_op bench at ss_cold: every device at least 0.103 V, the tail 0.106 V after K3

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Training wrote STEER and the track command back to back, so the aligner could search while the ring
       still moved to the final centre and keep the delay from before the move; check then timed out on a
       healthy link.
     - serious
     - Training walks steer from the last scan point to the nearer of the centre c and c + 32 in steps of
       at most 4 codes with 500 ns after each write. The sequencer holds the aligner 64 core cycles on
       entry to check, and the search is retried until the check time-out.
     - logic bench cases long_walk and track_early; aligner and sequencer unit benches
   * - A2
     - A steer write of exactly 32 codes negates every detector current, so the loop starts on its unstable
       zero and leaves it at an unbounded time in either direction.
     - serious
     - No steer write moves more than 4 codes: the scan alternates its direction between settings and the
       final move is walked.
     - training code unit tests (every write checked for its step); logic bench long_walk
   * - A3
     - One bit error in the compared bits at the true delay failed the search, and the search was never
       repeated.
     - risk
     - The search is retried until the check time-out, and the aligned flag is set only after 1024 error-
       free bits on every lane.
     - aligner unit bench, noisy search
   * - A4
     - Every lane sent a shift of the same PRBS7, so two swapped receive lanes passed check.
     - risk
     - Odd lanes send the complement of PRBS7, seeds are 16 bits apart, and a lane whose delay lies more
       than 8 bits from the lanes' median fails check with cause 6.
     - logic bench lane_swap case; aligner unit bench
   * - A5
     - The 8:4 stage's half-select was free-running, so with the core and tx200 dividers in opposite parity
       every word went out split across two core words.
     - risk
     - clk_core is tx_clk200 divided by 2, and the 8:4 stage samples a core-domain toggle on every
       tx_clk200 edge.
     - stages unit bench; not covered: the eight start combinations of the dividers in the model
   * - A6
     - e(k) between q(k) and q(k + 1) depended on a 312 ps race at the demux's capture edge.
     - risk
     - The edge demux takes its first rank from eclk (L3), so the relation holds by construction.
     - rx_path edge check at four corners
   * - A7
     - Stopping the FIFO's read side in idle while rx_clk200 kept writing overran it and broke the kept
       alignment.
     - risk
     - In idle the FIFO, rx_div2, the 4:8 stage, the sent history and the aligned comparison keep running,
       the generators send zeros that are marked as not compared.
     - logic bench idle_wake case (first compared word 320 ns after wake, no error)
   * - A8
     - A scan checker seeded from seven zeros (a lane stuck at 0) counted no error.
     - minor
     - A seed of seven equal bits that the lane's pattern cannot hold reads as a saturated error count.
     - checker unit bench; logic bench open_line case
   * - A9
     - DELAY_MIN was not given, and a latency outside the search window aliases by 127 bits.
     - minor
     - DELAY_MIN is 40 bits against 56 to 60 bits measured on the model with the 4-entry FIFO (88 to 92
       with 8 entries), within L_max - 126 to min(L_min, 113); D is defined from a sent word's first bit to
       the same bit leaving the FIFO.
     - aligner unit bench; logic bench start-state cases print DELAY
   * - A10
     - EXCURSION as the maximum minus the minimum of a wrapping code read 63 for a one-code hunt across 63
       and 0.
     - risk
     - EXCURSION is the peak-to-peak of the signed sum of filter steps since its last clear.
     - filter unit bench; logic bench wrap_hunt case
   * - A11
     - The scan time was given as 56 us; with register traffic a point takes about 0.9 us and the scan
       about 73 us.
     - minor
     - The documents give about 92 core cycles a point, and training writes DEEMPH before each setting.
     - training code unit tests (slow_bus case); logic bench wrong_band (training 103.9 us)
   * - Q1
     - As A1, found by a second reviewer.
     - serious
     - As A1.
     - as A1
   * - Q2
     - Tracking and idle had no way back to training, so software could not recover a link without reset.
     - serious
     - The fail and restart commands are accepted in every state, restart going to reset.
     - sequencer unit bench (8 states by 6 commands)
   * - Q3
     - With the vote sign reversed, check still passed at the scan's centre and tracking kept the slicers
       on the crossing with no monitor.
     - serious
     - The filter runs during check, which needs 16 filter windows before its 1024 error-free bits, and
       tracking moves to fail (cause 7) after four windows each with more than 64 aligned errors.
     - planted fault tests/faults/vote_sign.patch fails the logic bench; sequencer unit bench
   * - Q4
     - With ISI the crossings split into groups, and a bang-bang filter voting on every transition wandered
       across the split by more than 2 codes.
     - serious
     - Only transitions after a run vote.
     - logic bench drift and noisy_drift cases (excursion 1 code at lock)
   * - Q5
     - Two 256-cycle counts within 64 plus or minus 1 declared lock on a ring slipping by up to 1.6%.
     - minor
     - Lock needs the count summed over 1,024 core cycles within 256 plus or minus 1, and the monitor keeps
       running in scan, check and tracking, a loss going to fail with cause 2.
     - frequency acquisition and sequencer unit benches; not covered: a model case with the forwarded clock
       line open
   * - Q6
     - The band search could not fail, and band 0 was never counted when no trial passed.
     - minor
     - The search also counts band b + 1 and fails with cause 1 when the kept band's count lies outside 54
       to 74.
     - logic bench bands_slow and bands_fast cases
   * - Q7
     - The slowest band at or above 400 MHz left up to 8% of tuning for the loop to pull in.
     - risk
     - The nearer of bands b and b + 1 is kept.
     - frequency acquisition unit bench
   * - Q8
     - The phase accumulator had no limit and wound up under a steady offset.
     - minor
     - The accumulator saturates at plus or minus 31 and adds the updated integrator.
     - filter unit bench, wind-up case
   * - Q9
     - As A10.
     - minor
     - As A10.
     - as A10
   * - Q10
     - Codes c and c + 32 sample alike, so steer 0 to 60 in steps of 4 measured eight phases twice.
     - minor
     - The scan takes steer 0, 2, ..., 30 at the five settings, the same 80 points at twice the resolution.
     - training code unit tests; logic bench scan_fifo
   * - Q11
     - The window choice was undefined for an all-good setting and for ties, and an unwrapped average put a
       run across the wrap at the wrong centre.
     - minor
     - Centre modulo 64 from the run's first point, an all-good setting qualifies with width 16 and centre
       0, ties go to the run starting lowest and then to the lower de-emphasis.
     - training code unit tests (wrap, tie, three and two points, all good)
   * - Q12
     - As A8.
     - minor
     - As A8.
     - as A8
   * - Q13
     - Idle and wake left an error burst and could slip the kept alignment by a word.
     - risk
     - As A7.
     - as A7
   * - Q14
     - COUNT and ERRORS were undefined in check and tracking.
     - minor
     - ERRORS shows the scan checker in scan and the aligned checker in check, tracking and idle, COUNT
       clears the aligned counters there, and STEER and DEEMPH writes outside scan are ignored.
     - register and sequencer unit benches
   * - Q15
     - As A11.
     - minor
     - As A11.
     - as A11

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A STATUS read in the cycle after a COUNT write could return the previous count's done bit, so
       training read cleared counters and scored the point good.
     - serious
     - Training waits for count done to fall and then to rise.
     - training code unit tests (the fake register block drops done two cycles late)
   * - B2
     - Scanning upwards at every setting writes a 30-code step from 30 back to 0 at each setting change,
       which starts the loop about 2 codes from its unstable zero.
     - risk
     - The scan runs upwards at de-emphasis 0, 4 and 8 and downwards at 2 and 6, so every scan write is a
       2-code step.
     - training code unit tests (every write checked for its step); logic bench scan_fifo

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - In the proposed detector the NMOS stack under vcn needed 0.464 V against 0.456 V at ss_cold with vcp
       - vcn at 0.2 V.
     - serious
     - Cascode-gate drops retuned.
     - pump_dc at ss_cold: units 0.113 V, cascode 0.108 V
   * - T2
     - Folding every detector raised the pump's common-mode current by about 45%, taking its PMOS sources
       below 0.1 V of margin.
     - serious
     - Fold source current cut. Partly fixed: 51 to 84 uA a side against about 45 uA aimed at, source
       margin 0.067 V at ss_hot after K3.
     - pump_dc source current and margins, listed in signoff/pending
   * - T3
     - The pump's differential error current grows with the detectors as load.
     - minor
     - Recorded, 0.12 to 0.17 uA, about 1.3 ps of static lock phase.
     - pump_dc
   * - T4
     - The proposed reference lift of 0.05 V moved the shortfall from the tail to the reference pair.
     - minor
     - Lift of 0.026 V.
     - detector_op (tail 0.096 V, pair 0.113 V at ss_cold; 0.106 V and 0.103 V after K3)
   * - T5
     - The fold source was checked only at the balanced point, not with no quad current on its side.
     - minor
     - Fold cascode gate lowered about 40 mV.
     - detector_op, worst state 0.121 V
   * - T6
     - NMOS sign switches invert the gate sense, so with the old gate assignment every detector would be
       inverted.
     - risk
     - Gates exchanged.
     - pll_detector coarse scan locks on the same zero as the first detector
   * - T7
     - The pump's common-mode loop rang at 22 MHz with a decay of 0.65 a cycle.
     - serious
     - Shorter output sources and sense mirror.
     - pump_dc common-mode step: decay 0.16 to 0.205 a cycle before K3, 0.086 to 0.155 after it at the
       corners and crossings
   * - T8
     - With every unit off the pump has no sink and the common mode floats.
     - risk
     - The steer decoder never gives an all-off code, and the logic drives code 0 from reset.
     - steer decoder unit bench; no start-up transient simulated
   * - T9
     - The power and device count of the proposal left out the detectors' own bias.
     - minor
     - Counted: 61 devices a detector, 28 in the pump, about 116 more in the lane.
     - lane bench energy figure
   * - T10
     - Unit mismatch is about 1.4%, not a few tenths of a percent.
     - minor
     - Figure corrected. A behavioural run of 2000 mismatch draws kept every step between 23.6 and 54.3 ps.
     - not covered by a circuit run

Repairs at the corners
----------------------

These cases were found while the lane was made to start from the codes that training finds on the
model, and while the blocks were run at the crossed corners (doc/corners.md). Each is fixed at its
cause or listed in signoff/pending with its reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The first lane started from trained codes sampled 500 ps after the middle of the open span at the
       slicer inputs and 92 ps before it closed (tt). The model took the serializer latency as its nominal
       2650 ps, 342 ps short of the mux and driver, and read the detector zero from curves swept in one
       direction, which the detector's 3.7 ns output lag moved by about 370 ps.
     - serious
     - The model bench simulates the transmit path for the serializer latency and the clock driver delay,
       and sweeps two detectors each way and averages the directions. The steer table weights the full
       curve of each detector by its units.
     - lane bench, sampling_error_ps and the open span either side; model unit tests of the swept curve
   * - K2
     - The lane's edge check searched its own lag for the edge words, so edge samples one bit early or
       late passed as clean.
     - serious
     - The edge words take the data words' lag and must be read on the same clock edges.
     - tests/test_lane.py, edge words shifted by one bit either way
   * - K3
     - The pump's output stack kept 0.054 to 0.076 V over VDSAT at ss_hot and 0.023 V at ff, 1.14 V,
       110 C; its common-mode loop decayed by 0.205 a cycle at ff_cold; the detector tail kept 0.096 V at
       ss_cold.
     - risk
     - Pump cascodes and sources widened at an unchanged gain, cascode diodes matched to the cascodes'
       current density, xrshift 18.5 um. The stack still keeps only 0.059 to 0.071 V at 110 C, because the
       kit's VDSAT there stays above 0.13 V at any density, which is listed.
     - pump_dc and detector_op at the corners and crossings (doc/pll.md)
   * - K4
     - rx_preamp's input pair was in triode at ff and 110 C (gain 2.05), and 4 of 20 offset samples at
       ff, 110 C, 1.26 V did not flip within 18 mV.
     - serious
     - NMOS sinks on the outputs copied from a replica of the pair, and longer loads. The pair keeps
       0.114 V and the gain is 3.25 there; 1 of 20 samples still fails at that crossing on its slicer's own
       offset, which is listed.
     - preamp_ac and offset at the corners and at the crossing
   * - K5
     - The ring start-up bench judged an 8 ns window, two periods below 340 MHz, and reported a stopped
       ring at ss_cold that was running.
     - minor
     - Every case runs 30 ns and is judged over its last 5.5 measured periods, with separate messages for
       a stopped ring and a short window; make blocks runs each corner at its band nearest 400 MHz.
     - tests/test_ring_measure.py; ring_start at four corners and at ss, 1.26 V, -10 C
   * - K6
     - A swapped band bit of the ring was not caught by any row of the model, because the band search
       still finds a band that locks.
     - minor
     - The planted model fault is rx_preamp's output ports in the wrong order. The model bench reads the
       preamp gain with its sign, so the inverted data fail training.
     - fault preamp_outputs_swapped against training_time; model test of an inverting preamp
   * - K7
     - The loop overshoots a one-code step by about half. The detector output and the ring control path
       lag about 40 degrees at the 10 MHz crossover, which the loop table had left out; a faster filter
       made the loop ring without decay.
     - risk
     - Not fixed. The steering bench gives each segment time to settle and retries a pair with longer
       segments, at a cost above its share of the run budget; both are listed.
     - steering bench settle times and overshoot at four corners
   * - K8
     - The model's eye height was read at the middle of the zero-threshold span and the lane's at the
       largest opening, so the two compared different things.
     - minor
     - The model reads the largest opening too.
     - model eye tests on rising and falling ramps; lane height_error_pct

Review of the closed lane
-------------------------

The closed lane was reviewed by readers of its netlists, benches, logic, model and documents, one area
each, who ran short decks, synthesis and model runs of their own. The rows below are those of the logic,
the lock wait, the flow, the clock path and the receive offset and crossings (M8, M9). Logic figures are from the logic bench (Verilator, nominal model parameters)
and from `make logic-area` (Yosys with the typical Liberty).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Each lane's word aligner kept 256 bits of sent history and selected 16 expected bits over 128
       positions. The eight aligners were 216,694 of 444,731 um2 (48.7%) and 2,184 of 4,668 flops, and one
       flow run of the logic cost 15,619 CPU s on a 1.10 mm2 core.
     - serious
     - One 7-bit PRBS7 reference state a lane, seeded from the un-inverted sent word rewound by DELAY_MIN
       plus 8 bits, advanced only by valid pattern bits, so idle gaps do not move it, and slipped one bit a
       failed candidate. The receive FIFO is cut to 4 entries. The logic maps to 14,086 cells, 2,752 flops
       and 261,519 um2 (aligners 81,142 um2 and 768 flops).
     - aligner unit bench (1003-cycle idle gap with an exact 2,048-bit count, start-state and pairing
       shifts, odd lane in step); logic bench; make logic-area; flow bench
   * - M2
     - The platform's track script put Metal2 at 0.42 um and Metal3 at 0.48 um, the technology LEF the
       other way round, so on the 0.48 by 3.78 um site every placed cell became its own pin-access pattern
       (1,847 unique instances), and pin access took about 40% of a flow run.
     - serious
     - flow/tracks.tcl, through the stock variable MAKE_TRACKS, lays Metal1 to Metal5 at 0.48 um in x and
       0.42 um in y, TopMetal1 at 2.28 um (offset 1.64) and TopMetal2 at 4 um (offset 2), as in the
       technology LEF, and the core corner is snapped to the tracks. The cut logic routes with 82 unique
       instances.
     - flow bench unique_instances and route_violations
   * - M3
     - The core was sized at 50% of a netlist whose ABC buffers were removed afterwards, placement density
       0.45 and layer limits of the project's own spread the wiring, both corners were timed from one
       nominal extraction with post-route repair skipped, and hold slack (+0.042 ns) sat under the
       0.05 ns margin.
     - serious
     - The core is sized at 50% of the synthesised area without ABC buffers (flow/core_size.tcl), with
       the platform's density and global-route script and repair after global route. Clock clusters are 8
       with a buffer every 100 um, because the default clusters left 134 leaf buffers over Liberty's fanout
       limit of 8. Each corner is extracted with the kit's reference rules scaled by the spread of its max
       and min rules, and timed with the 5% derate. The flow bench is in the sign-off configuration.
     - flow rows setup_slack, hold_slack and route_violations in the sign-off run
   * - M5
     - Lock wait counted frequency alone, so training_time measured the bus and not the loop. With the
       detector gain divided by 4 train_us stayed at 103.90 against 103.92, and at 8 and 16 the model
       stopped with a fatal "no lock" instead of failing training.
     - serious
     - Lock is judged on the steer code that the digital filter moves (N2). The time from loop release to
       lock is kept in LOCK_TIME and printed as lock_time_us. The model reports a missing lock once and runs
       on, so a loop that cannot lock ends in fail with cause 2 at the 3,000-cycle time-out.
     - logic bench detector_quarter and detector_eighth (lock 14.75 and 22.11 us against 13.15 us),
       detector_sixteenth (fail, cause 2); model bench lock_time_us; model self-check
   * - M13
     - The check rule's 8-by-8 median cost 17,028 um2. idle_wake never compared the codes across idle,
       open_line accepted any failed status, and training waited on a done bit that is low for about 17
       core cycles, so a slower host bus timed out every scan point.
     - minor
     - The same median rule evaluated serially, one comparison a cycle (72 cycles at most), restarted in
       every cycle a lane is not found, and judged only when finished (sequencer 9,295 um2 before the
       LOCK_TIME register). idle_wake drifts 10 ps/us during idle, compares band, de-emphasis and steer
       and reads wake_ns at the first error-free word. open_line requires cause 5 with lane 0 failing at
       every scan point. Training waits on TIMER after COUNT, and the scan time-out is 40,000 cycles.
     - sequencer unit bench (8 and 9 bits off on each side, tied splits, a lane found again 200 and 505
       cycles into check); logic bench idle_wake, open_line, host_bus_20, lane_swap; training unit test
       host_bus_20, which fails on the old training code
   * - N2
     - In lock wait steer stayed at its reset code, so a vote rule could neither pass healthy lanes
       reliably nor reject a slow slip or the relaxation after release.
     - serious
     - The FIFO is re-centred at loop release and the digital filter runs in lock wait. Lock is declared
       when steer has stayed within three adjacent codes for 1,024 core cycles, no sooner than 2.6 us after
       release, with the frequency count still passing.
     - sequencer unit bench lock cases (still, dither, moves of two and three codes, walking steer, no
       frequency lock, 2.6 us floor); filter unit bench slip at 500 ps/us; logic bench phase_slip (fail,
       cause 2)
   * - N5
     - The gcd example (443 cells) routed in 48 CPU s on LEF tracks, which scales to about 34 CPU minutes
       at 19,011 cells, and synthesis to clock tree took 492 CPU s at 31,045 cells, so the flow did not
       fit a 10-minute share.
     - serious
     - The logic is cut to 16,652 synthesised cells (M1), and the flow is budgeted at 60 CPU minutes from
       a measured run of 51.6 CPU minutes and 15.2 minutes of wall time on 4 cores. The flow bench is
       placed first in the sign-off configuration, with a guard of 3,000 s.
     - flow bench cpu_s, CPU by stage, cells, unique instances, iterations and load average; run-budget
       table in the README
   * - M6, N1, N3, N4
     - A one-code step overshoots 34% to 41% and settles within 2 ps 60 to 97 ns after it, with about
       +3.1 dB of jitter peaking at 9.5 MHz. The ring's tuning mirror pole (51.6 MHz at tt on the
       extracted ring) is the largest removable lag, and 2.4 kohm leaves ss_cold the least damped.
     - serious
     - Built. The ring's tuning mirrors are 2:1, with the least pole 144.9 MHz (ss_hot) to 237.4 MHz
       (ff_cold) on the extracted ring. The filter is a single path, 1.94 kohm and 272 pF, sized on the
       loop gain bench's measured Kpd and Kvco, whose small-signal loop gives 3.7% to 6.1% overshoot, 37
       to 48 ns to settle within 2 ps and 0.21 to 0.40 dB of peaking at four corners (PLL document, Loop
       parameters). No dual-path pump is built, so the split, the proportional return and the integral
       error current of N3 do not arise (row C2 below). The lane restarts its integrator until under
       0.5 mV across the zero resistor, as N1 asks, and the steering bench starts code 0 under 0.1 mV and
       reads each code under 0.5 mV at the phase the resistor voltage predicts (row C1 below). In the
       clean-clone CI run on commit 20d5662 the steering bench overshot a one-code step by 4.1% to 5.5%
       and settled within 2 ps in 30.4, 34.3 and 45.3 ns at tt, ss_hot and ss_cold. At ff_cold the
       zero's tail holds the phase near 2 ps from its final value for over 100 ns, so the settle time
       there, 89.1 ns against the read under 0.5 mV and 186.6 ns against the read under 0.1 mV of the
       CI run on commit c07459a, misses the 50 ns aim, and pll_loop_damping stays in signoff/pending.
     - ring_mirror at four corners; loop_gain (row peaking_db); steering (row steering_overshoot);
       steering-mismatch target at tt, five seeds: steps 31.5 to 45.7 ps, every step forward (steering
       page, Mismatch results)
   * - M7
     - The steering bench's 2 ps rule passed a phase still drifting at ss_cold, and the step from 0 to 1
       read 43.07 ps against 39.2 to 39.6 ps for the other sector starts.
     - serious
     - The steering bench now reads a code only when its last two 10 ns means agree within 0.5 ps and
       the mean across the zero resistor is under 0.5 mV, at the phase that the resistor voltage
       predicts, after code 0's integrator start has been repeated from released runs until under
       0.1 mV (steering page, Settling rule). At ss_cold on 2026-12-22 code 0 needed
       all five released runs (9.81, -1.15, 0.49, -0.11 and 0.017 mV), the steps read 36.2 to 39.8 ps,
       the step 0 to 1 36.4 ps, and every code met the rule.
     - steering bench at four corners (steering page, Results); tests/test_steering.py
   * - M10
     - The clock driver takes vbp from the data replica on vdd_tx, so the clock swing follows the
       difference between vdd_clock and vdd_tx (357 and 457 mVppd at 20 mV either way).
     - serious
     - Done. clk_driver takes vbp from a second tx_replica on vdd_clock, fed by the bias block's
       clock_replica output. The driver testbench holds three clock paths at vdd_clock equal to vdd_tx and
       20 mV either side: 393.6 to 412.7 mVppd at four corners, moving under 0.04% per 10 mV
       (`signoff sim signoff/hawserclock.toml driver`, 2026-12-22, schematic, 192.5 ns a corner).
     - rows clock_swing_low and clock_swing_high (360 to 440 mVppd, four corners); clock_replica_ac
   * - M14
     - The ring bench runs the ring free, the finger merge would accept a group of fingers with no
       source area, and the replica loop-gain figures in this record do not match the runs at X3.
     - minor
     - The finger merge now refuses such a group. The ring bench locks the ring to the forwarded clock
       at code 0 and judges the spacing over the last 20 ns of the locked run (0.663 ps at tt and
       0.574 ps at ss_cold, against 0.997 and 2.543 ps free). The loop gain of row L4 is restated from
       the runs.
     - ring_phase bench at tt and ss_cold and the drawn ring's ring bench at four corners (doc/ring.md,
       Phase spacing in lock); tests/test_fingers.py; driver deck at X3 on commit 7d7f580
       (doc/corners.md)
   * - M8
     - Offset failed at the hot, fast crossings: at ff, 110 C, 1.26 V sample 4's phase 6 slicer read about
       -21 mV, and at ff with wcs passives, 110 C, 1.26 V -20.09 mV. The preamp pair at 0.13 um gave 6.4 mV
       at the pins in that sample, and none of three attempts changed it.
     - serious
     - Preamp pair 72 um / 0.2 um with shorter sinks, so the gain rises to 3.43 to 3.71 at ff and 110 C
       and the bandwidth is 623 MHz at ss_hot; slicer pair 12 um / 0.2 um on a 6 um tail. The offset bench
       reads every slicer at 12 mV or more again on a fine ramp of 0.25 mV. The worst of 20 samples is
       8.56 mV over the locked corners and 13.75 mV over eight crossings. The slower slicer leaves the edge
       demux under its 300 ps design margin (pending edge_demux_margin).
     - offset row at four corners and offset_crossings at x2, x3, x6 and x8 in the clean-clone CI run on
       commit 217970a; offset at x1 to x8 on commit faa16fb (doc/corners.md); tests/test_offset.py
   * - M9
     - The crossed-corner page was incomplete and stale: ff with wcs passives at 110 C missing, offset
       run at one crossing, preamp columns blank, slicer columns older than the slicer, and the lane,
       lock and skew benches run at no crossing.
     - minor
     - Eight crossings are defined in benches/crossings.toml and run by make targets. Every block's
       shortest bench ran at each of them and at the locked corners on the committed netlists, each
       table naming its commit, the locked ring bench (ring_phase) standing in for the lock bench, and the
       lane ran at x5. The ring_phase bench restarts its runs where the tuning gain is far from its
       guess.
     - doc/corners.md; tests/test_ring_phase.py

Review of the clock path changes
--------------------------------

Two changes to the clock path were each worked through by a reviewer who was given only the
specification and the change: a damped PLL loop (2:1 ring tuning mirrors, a zero resistor sized at
ss_cold and a zero far below crossover, either by a single 272 pF capacitor or by a dual-path pump) and
a bias for the clock driver that does not depend on vdd_tx. The reviewers ran a linear model of the
loop, AC runs of the tuning path, Monte Carlo runs of a split pump cascode with the kit's mismatch, and
DC and short transient runs of the driver with its supply moved. None of these changes is built yet.
The rows give what must hold when they are.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With 1.8 kohm and 272 pF the integrator tail has a time constant of 490 ns. A start error of
       0.5 mV across the zero resistor is 3.8 ps of lock phase at tt, which the linear model leaves 3.2 ps
       off at 100 ns and 2.1 ps off at 300 ns, while two 10-ns means of it differ by 0.05 to 0.1 ps. A
       settle rule on 0.5 mV and on two means within 0.5 ps would pass it, and a one-code step from that
       start reads 300 ns of settling instead of about 45 ns.
     - serious
     - The steering bench repeats code 0's integrator start until the mean across the zero resistor is
       under 0.1 mV (0.77 ps at tt), with a count limit, and judges each step against the phase that the
       measured resistor voltage predicts. A code itself is read under 0.5 mV, because the prediction
       takes the rest of the tail out. On the traces of the CI run on commit c07459a the read under
       0.5 mV, 50 to 75 ns after a step, lay 0.19 to 0.75 ps from the read under 0.1 mV at every pair of
       four corners. The lane's clock settling stops under 0.5 mV, because each of its restarts starts
       the channel and pads afresh and leaves a tail of its own, -0.14 to -0.17 mV at ff_cold (failure
       note on the lane's integrator restart at ff_cold).
     - synthetic trace started 0.5 mV off, which the settle rule must reject; steering bench at four
       corners
   * - C2
     - A 1/16 integral branch split off the pump's input cascode matches to 51 to 104 nA (one sigma) in
       200-seed runs and by estimate from the kit's mismatch coefficient, against the 12 nA that the
       plan allows, which is 15 to 23 ps of lock phase. A nominal pump DC sweep cannot show it.
     - serious
     - The single-path filter is taken. A dual-path pump would need its split after matched, chopped or
       trimmed branches sized for 12 nA at three sigma.
     - pump mismatch run with fixed seeds, if a dual path is ever built
   * - C3
     - The single-path filter settles a one-code step within 2 ps in 45 ns at 0.76 times the tt loop
       gain and in 50 ns at 0.70 times, and the detector gain was measured at code 0 and tt only.
     - minor
     - The detector gain is measured in every code sector at four corners before the resistor and
       capacitor are fixed, and the zero moved lower if the least loop gain falls under 0.7 times tt.
     - loop gain bench at four corners; small-signal run of the loop printing peaking and bandwidth
   * - C4
     - The 2:1 tuning mirrors keep the corner spread of the pole, 42 to 71 MHz becoming 181 to 301 MHz in
       one reviewer's AC runs of the scaled path, with the gain within 1% and about 0.1 pJ/bit more.
     - minor
     - none needed, the spread is harmless to the loop in the linear model (4.2% overshoot at 155 MHz and
       133 MHz/V)
     - ring tuning mirror AC bench at four corners: 144.9 to 237.4 MHz on the extracted ring, below the
       reviewer's 181 MHz at ss_hot and ss_cold (Ring oscillator document, Benches)
   * - C5
     - A PMOS diode on vdd_clock fed from the bias block cannot set vbp, because the bias block only
       sources current, so the clock tail turns off (0.0001 mVppd at tt). With an NMOS sink added and no
       loop, the swing reads 351.8 mVppd at ss_hot with vdd_clock 20 mV low and spans 71 mV over the
       corners, which leaves nothing for mismatch.
     - serious
     - A replica loop of the clock driver's own on vdd_clock, full size or a quarter, fed from an eleventh
       bias output. In the reviewers' runs it holds 391 to 414 mVppd at four corners with vdd_clock 20 mV
       and 60 mV either side of vdd_tx, with at least 53.7 degrees of loop phase margin.
     - driver deck with its own vdd_clock, printing the clock swing at 20 mV either side
   * - C6
     - The driver deck has one supply and prints the data pads only, so it cannot show the clock swing.
       The bias block's ten outputs are all used.
     - minor
     - The deck gets a vdd_clock and records the clock pads, and the bias block an eleventh output.
     - driver deck

Review of the receive offset change
-----------------------------------

The change to the preamp and slicer for offset at the fast, hot crossings (a longer preamp pair widened
to keep its gm/Id, the slicer's share covered by a longer slicer pair or an integrating first stage, and a
fine second ramp in the offset bench) was worked through by a reviewer given only the specification and
the change, before it was built. The reviewer ran preamp AC decks, slicer decision decks and the offset
deck of sample 4 at ss_hot, ss_cold and x1 to x6 on commit ad65f5a (schematic, about 8.5 CPU minutes).
The fix column says what the built change does.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A longer preamp pair alone cuts its own term from 1.25 to 0.32 mV/nm at the pins, but a preamp
       reworked to 74 um / 0.2 um with its gain near 3.0 left sample 4 at x3 at -17.89 mV, 0.11 mV inside
       the limit, because the lower gain refers more of the slicer to the pins.
     - serious
     - The built preamp gains at the hot crossings (3.43 at x2, 3.47 at x3) because its bandwidth comes
       from shorter sinks, not smaller loads, and the slicer pair is 0.2 um long on a 6 um tail. Sample 4
       reads 13.75 mV at x3. The removal of each device pair's mismatch in that sample is on the receive
       data path page.
     - offset, 20 samples, at four corners and x1 to x8; offset_crossings at x2, x3, x6 and x8 in CI
   * - P2
     - A slicer pair at 12 um / 0.34 um takes the preamp from 615 to 563 MHz at ss_hot, below its 600 MHz
       target, and decision time from 487 to 569 ps at ss_cold.
     - serious
     - The slicer pair is 12 um / 0.2 um (2.4 um2 of gate a device), and preamp_ac is measured with it:
       623 MHz at ss_hot. Decision time is 551 ps at ss_cold.
     - preamp_ac and slicer_decision at four corners and x1 to x8
   * - P3
     - The preamp bench holds all four slicers in reset, while two always evaluate in operation: 648
       against 550 MHz at ss_hot with the earlier design.
     - serious
     - Not fixed in the bench. With two slicers held decided the built preamp gives 501 MHz at ss_hot
       (552 MHz for the earlier design), above the 400 MHz Nyquist frequency. No limit is set on this
       figure. rx_path at 20 mVppd and the lane at tt and x5 show no error.
     - receive data path page; lane
   * - P4
     - The coarse ramp of 2.4 mV steps reads a true 18.15 to 18.75 mV as 18 mV or less, reaches only
       about -19.2 to +18.8 mV, and gives no figure for a slicer that does not flip.
     - serious
     - The coarse ramp spans 30 mV in 3.75 mV steps, and every slicer reading 12 mV or more is read
       again on a fine ramp of at most 0.25 mV at the pins from a copy of its deck with the same seed. A
       fine ramp without a flip fails.
     - tests/test_offset.py (flips at 18.1 and -17.9 mV on an interleaved grid, both orders, missing and
       garbled fine output)
   * - P5
     - A slicer with more devices deals every seed new mismatch values, so sample 4 after such a change
       is not the sample that failed.
     - minor
     - Neither block changed its device count or order, so every seed draws the same values and sample 4
       is the same slicer.
     - offset at x3
   * - P6
     - The preamp sinks already sit 15 mV below VDSAT at x2 and x3, and the reviewer's rework pushed them
       to -28 mV at x2 and to 92 mV over VDSAT at ss_cold.
     - minor
     - The built sinks keep 0.110 V at ss_cold and at least 0.105 V at x1 and x7. At ff and 110 C they
       sit up to 7 mV below VDSAT, and the gain there includes their conductance.
     - preamp_ac at four corners and x1 to x8
