Design review findings
======================

The plan was reviewed before design work began, by working concrete cases through it and
recomputing its budgets. No circuit was simulated for the review. A second reading of the plan
later added the cases R1 to R4. This table keeps each finding with its fix and the run that
covers it. Where no run covers a finding yet, the last column says so, and the item stands on the
pending list (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain 4-bit Johnson counter has a second closed cycle of eight states. If div8 powers up in
       it, fb runs near 600 MHz with an uneven duty, the pump drives vctl to ground and the loop
       never locks.
     - Critical
     - div8 is a self-correcting Johnson counter with gated feedback into one stage, cleared while
       en is low.
     - Row divider_recovery (bench divider, worst illegal state, every corner) and the planted fault
       div8_no_correction, which removes the correction and must fail that row. The logic-bench case
       with an illegal phase code does not exist yet (the logic is not built).
   * - 2
     - The 100 MHz sampler sees the Johnson state wrap twice between samples, so a window sum never
       reaches the planned count, and a stopped or half-rate divider reads as exactly on target.
     - Critical
     - The signed wrapped step is summed as an offset in 4 MHz counts, and a Gray count of fb
       cycles from an fb-clocked part of the logic removes the aliasing. A window outside the bands'
       span and a missing lock 4 us after hold is released assert cal_fail.
     - Not yet covered: the logic and its bench are not built.
   * - 3
     - A PFD of the kit's flip-flops overlaps up and dn for 0.75 to 0.85 ns at slow, which with
       pump mismatch and path mismatch gives 47 to 52 ps of static phase error against 40 ps.
     - Critical
     - Custom fast-reset flip-flops with an overlap under 0.35 ns at slow, equal last stages and
       loads on ref and fb, and pump mirrors sized for 3% mismatch. The static error is budgeted
       at 26 ps.
     - Row static_phase_error (bench pump, 20 samples at slow) does not exist yet. The overlap and
       mismatch figures of the first-cut pfd and cp come from hand runs recorded in the datasheet.
   * - 4
     - A preset switch leaking 1 nA at 125 C adds 50 ps of static offset at 100 uA of pump current
       and 71 ps at 70 uA, before the pump's off state and the varactor are counted.
     - Major
     - One leakage budget of 0.1 nA at 125 C for the whole vctl node, and a T-switch preset whose
       middle node a follower holds at vctl.
     - Not yet covered by a bench: the pump bench that prints the net DC current on vctl is not
       built. The first-cut leakage figure comes from a hand run recorded in the datasheet.
   * - 5
     - At the fast corner, with low pump current, low rppd and cmim values and a 12 pF C1, the phase
       margin falls to about 53 deg against 55 deg.
     - Major
     - C1 of 16 pF (zero at 0.41 MHz), 1 ns of loop delay in the model and a bias core in moderate
       or weak inversion.
     - Row phase_margin (bench model) does not exist yet.
   * - 6
     - With the capacitor steps centred on the middle code and a large fixed cmim share, the lowest
       band misses 6.24 GHz at the fast corner.
     - Major
     - Typical lock point near code 6 and a fixed cmim share of the tank under 60%.
     - Rows range_low and range_high (bench vco, every corner).
   * - 7
     - When the reference stops, the logic's only clock stops with lock high while the PFD drives
       vctl to ground.
     - Major
     - A reference watchdog clocked by fb clears lock and sets a sticky reference-lost bit.
     - Not yet covered: the logic and its bench are not built.
   * - 8
     - After a search the lock point can sit only 9 to 15 MHz from a window edge, and the varactor's
       flat-band shift over temperature can move it out of the window.
     - Major
     - Varactor bias from a replica device, tune_monitor flags a lock point near an edge, and loss of
       lock starts a new search when auto recalibration is on.
     - Stretch row calibration_hold (bench model) does not exist yet.
   * - 9
     - The whole loop on transistors takes about 70 minutes a corner, beyond the 30-minute aim.
     - Major
     - CI uses the split runs that the specification allows: settling on the PPV macromodel around the
       transistor pump, then ten reference cycles on transistors alone. The whole transistor run at
       typical is the make target loop-full, and its result is recorded.
     - Bench loop (rows lock_typical, lock_count, lock_correction, power); make loop-full.
   * - 10
     - The settling run needs time: from 31.5 MHz off, 1.2 us leaves 45 ps in the last 20 cycles.
     - Minor
     - The settling run starts at the expected lock voltage and lasts at least 2 us.
     - Bench loop.
   * - R1
     - In lock, the fb count is sampled close to the moment that it changes, so a settled loop can
       read 201 in a lock window, miss the lock timeout and assert cal_fail on a locked PLL.
     - Major
     - The lock windows accept an fb count of 200 plus or minus 1, because a stopped or half-rate
       divider is off by 100 or more and the Johnson offset gives the fine accuracy.
     - Not yet covered: the rule is in the logic's description, and the logic is not built.
   * - R2
     - When the oscillator or a TSPC stage stops in lock, every wrapped step reads zero, the drift
       never passes 4 counts, and lock stays high with no clock.
     - Major
     - In lock, a window whose fb count differs from 200 by more than 1 also clears lock and sets the
       sticky loss-of-lock bit. The logic bench gets stopped and half-rate divider cases.
     - Not yet covered: the rule is in the logic's description, and the logic is not built.
   * - R3
     - No run starts the bias and the oscillator from en, yet the sequencer waits a fixed 0.5 us
       and the cold-start figure assumes that they start.
     - Major
     - Bench startup simulates bias and the oscillator on transistors from discharged nodes with en
       rising, at every corner, and holds the start time to 0.5 us.
     - Row startup_time (bench startup, every corner). Feeding the start time into lock_time waits
       for the model.
   * - R4
     - The drawn capacitor bank would never return to the oscillator and loop benches, so a layout
       with 25 fF more than estimated could lose 6.56 GHz at slow while the schematic rows pass.
     - Major
     - Once capbank is drawn, its extracted netlist replaces the schematic in the vco, ripple, model
       and loop benches, and those figures are labelled as extracted.
     - Not yet covered: capbank is not drawn.
