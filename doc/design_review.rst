Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. Each finding below came with a failing case worked through the plan. The
fix is now part of the design, and the last column names the bench or run that covers the case. A
second set of cases (S1 to S3) was found later by reading the plan and the requirements, without
simulation, and was checked against the design as built.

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
     - The ring and loop filter start at the lock state found by short runs in the same bench run, bits are
       compared only after the lock phase settles within 5 ps, and the lane runs about 450 bits.
     - lane bench, settle_ns and bits (rows prbs_bits_typical and prbs_bits)
   * - R5
     - Sixteen steering codes, each settled from an arbitrary phase, simulate about 5 us of PLL, and CI
       would take 28 to 36 minutes on 8 cores.
     - serious
     - Loop bandwidth 12 MHz, steering started near lock, a run budget for every bench.
     - CI wall time and the CPU time of each bench, recorded in the README
   * - R6
     - Stepping steer every core cycle against a loop delay of about ten cycles makes the bang-bang loop
       hunt by 10 codes (410 ps).
     - serious
     - Votes summed over 32-cycle windows, votes inside the loop delay discarded, one code a window at
       most, integrator gain at most 1/16 of the proportional gain.
     - not built yet: the logic bench's tracking case, listed in signoff/pending
   * - R7
     - With a data line open every scan point errs, the empty window is still centred, and the registers
       report a trained lane that never passes a bit.
     - serious
     - A setting counts only with three adjacent error-free scan points, otherwise training ends in fail.
       The check state needs 1024 error-free bits a lane within its time-out.
     - not built yet: the logic bench's open-line case, listed in signoff/pending
   * - R8
     - 80 scan points with settling and register time need 37 to 53 us against 32 us budgeted, so a
       time-out sized from 32 us fails a healthy lane.
     - minor
     - Scan budgeted at 56 us with a 500 ns wait after each steer write, training at 100 us, scan time-out
       12,000 core cycles.
     - not built yet: the model bench's training trace, listed in signoff/pending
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
     - The steering bench will start each code pair from its own predicted phase and loop filter voltage
       and read a phase only after it has settled within a stated few ps.
     - not built yet: the steering bench, listed in signoff/pending
