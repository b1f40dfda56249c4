Design review findings
======================

The plan was reviewed before design work began, by working concrete cases through it and
recomputing its budgets. No circuit was simulated for the review. A second reading of the plan
later added the cases R1 to R4. After the first loop closed, its results were reviewed (L1 to
L8), and the changed plan was reviewed once more by reading and by the loop's linear equations
(E to I). A third review, of the loop with its corner benches and CI's run time, added T1 to T4,
a review of the drawn bank and of CI's run on two cores added P to T, and a review of the
plan's fourth oscillator core added J to N, with O from the whole loop on transistors.
This table keeps each finding with its fix and the run that covers it. Where no run covers a
finding yet, the last column says so, and the item stands on the pending list (signoff/pending).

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
       div8_no_correction, which removes the correction and must fail that row. The logic bench
       holds an illegal phase code for 2 us.
   * - 2
     - The 100 MHz sampler sees the Johnson state wrap twice between samples, so a window sum never
       reaches the planned count, and a stopped or half-rate divider reads as exactly on target.
     - Critical
     - The signed wrapped step is summed as an offset in 4 MHz counts, and a Gray count of fb
       cycles from an fb-clocked part of the logic removes the aliasing. A window outside the bands'
       span and a missing lock 6 us after hold is released assert cal_fail.
     - Bench logic (rows logic_bench, logic_cases): cases with the phase frozen from the start and
       after lock, a half-rate divider during the search and after lock, and band tables that put
       the target 4, 60 and 450 MHz from the preset of both signs.
   * - 3
     - A PFD of the kit's flip-flops overlaps up and dn for 0.75 to 0.85 ns at slow, which with
       pump mismatch and path mismatch gives 47 to 52 ps of static phase error against 40 ps.
     - Critical
     - Custom fast-reset flip-flops with an overlap under 0.35 ns at slow, equal last stages and
       loads on ref and fb, and pump mirrors sized for 3% mismatch. The static error is budgeted
       at 26 ps.
     - Row static_phase_error (bench pump, 20 mismatch samples at slow), with the overlap width and
       a dead-zone sweep at fast printed by the same bench.
   * - 4
     - A preset switch leaking 1 nA at 125 C adds 50 ps of static offset at 100 uA of pump current
       and 71 ps at 70 uA, before the pump's off state and the varactor are counted.
     - Wrong
     - The arithmetic was off by a factor of 1000. Leakage costs the leakage over the pump current
       times the reference period, so 1 nA at 100 uA gives 0.05 ps, not 50 ps. The whole vctl node
       may leak 20 nA at 125 C (1 ps). The T-switch preset is kept, since it costs nothing.
     - Bench pump prints the net DC current on vctl at 0.30 and 0.85 V.
   * - 5
     - At the fast corner, with low pump current, low rppd and cmim values and a 12 pF C1, the phase
       margin falls to about 53 deg against 55 deg.
     - Major
     - C1 of 16 pF (zero at 0.41 MHz), 1 ns of loop delay in the model and a bias core in moderate
       or weak inversion. Finding G later moved the zero again.
     - Row phase_margin (bench model, every corner). The planted fault loop_filter_one_plate, which
       builds C1 from one plate, must fail the project row margin_phase (bench margin, every corner,
       finding P).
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
     - Bench logic: the reference stops while locked, lock falls within 100 ns, and the sequence
       restarts cleanly when the reference returns.
   * - 8
     - After a search the lock point can sit only 9 to 15 MHz from a window edge, and the varactor's
       flat-band shift over temperature can move it out of the window.
     - Major
     - Varactor bias from a replica device, tune_monitor flags a lock point near an edge, and loss of
       lock starts a new search when auto recalibration is on.
     - Stretch row calibration_hold (bench model), which reads 123.7 C at typical, 87.8 C at slow
       and 165 C at fast (whole sign-off run on 3492750), because the bands drift by 29 to 40 MHz over temperature (pending item
       calibration-hold-span, doc/notes/94). The logic bench holds a temperature drift that moves
       vtune to a window edge after lock.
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
     - The settling run lasts at least 2 us. Since finding L2 it starts from the preset level and
       runs until the phase error has settled.
     - Bench loop (rows lock_typical, lock_every_corner).
   * - R1
     - In lock, the fb count is sampled close to the moment that it changes, so a settled loop can
       read 201 in a lock window, miss the lock timeout and assert cal_fail on a locked PLL.
     - Major
     - The lock windows accept an fb count of 200 plus or minus 1, because a stopped or half-rate
       divider is off by 100 or more and the Johnson offset gives the fine accuracy.
     - Bench logic: a lock window with an fb count of 201 must still lock. The planted fault
       pll_ctrl_exact_count demands exactly 200 and must fail row logic_bench.
   * - R2
     - When the oscillator or a TSPC stage stops in lock, every wrapped step reads zero, the drift
       never passes 4 counts, and lock stays high with no clock.
     - Major
     - In lock, a window whose fb count differs from 200 by more than 1 also clears lock and sets the
       sticky loss-of-lock bit.
     - Bench logic: the divider stopped after lock, and at half rate during the search and after
       lock.
   * - R3
     - No run starts the bias and the oscillator from en, yet the sequencer waits a fixed 0.5 us
       and the cold-start figure assumes that they start.
     - Major
     - Bench startup simulates bias and the oscillator on transistors from discharged nodes with en
       rising, at every corner, and holds the start time to 0.5 us.
     - Row startup_time (bench startup, every corner). The model bench runs the same start at its
       corner and lock_time adds the longer of the start and the 0.5 us wait.
   * - R4
     - The drawn capacitor bank would never return to the oscillator and loop benches, so a layout
       with 25 fF more than estimated could lose 6.56 GHz at slow while the schematic rows pass.
     - Major
     - Once capbank is drawn, its extracted netlist replaces the schematic in the vco, ripple, model
       and loop benches, and those figures are labelled as extracted.
     - Rows range_low, range_high and band_overlap, whose vco bench simulates the extracted bank
       (capbank's layout key and its extraction in signoff/pll.toml), as do the ripple, model, loop,
       pump, refspur and startup benches. See also finding I.
   * - L1
     - The first-cut core pushes by -377 to -556 MHz/V (static, three corners), so 10 mV of 50 MHz
       ripple on vdd_vco gives about -27 dBc against -40 dBc. The loop cannot help at 50 MHz.
     - Critical
     - Open. The ripple bench splits the pushing into its paths (tail, varactor bias) and measures
       the spur. A first rework (MOS capacitors on the tail node and gate, a filtered varactor
       bias) reached -38.0, -22.1 and -45.1 dBc but lost range_low at fast and stopped the kick
       extraction, so it was withdrawn (doc/notes/76 and 77). At slow, vco_buffer added 19.6 dB
       to the tank's spur through common mode. Its input bias loop now closes over three
       inverters, which leaves 5.1 dB (ripple bench at slow, doc/notes/160). A second attempt on
       the core (a saturated tail, longer mirror devices and a filtered sink gate) reached -44.8
       dBc on the tank at typical in scratch runs. Built into the core with a start-up bypass and
       a filtered varactor bias, it gave -26.9 and -27.5 dBc on clk_out at typical and slow,
       because the 2.4 mA tail leaves saturation, and it was withdrawn for a bypass that opens
       before the filtered nodes settle (doc/notes/170 and 174). Scratch runs of a third attempt
       show that no fixed tail ratio serves both the tail's headroom at typical and fast and the
       buffer's swing at slow, so the tail current must follow the swing (doc/notes/173). A
       scratch study of such an amplitude loop reached -37.6, -28.0 and -39.2 dBc on clk_out,
       because the short tail's drain still carries the ripple (doc/notes/175).
     - Rows supply_spur_bench, supply_spur_model and supply_spur_agreement (bench ripple, every
       corner), on the pending list.
   * - L2
     - The settling run started with C1 and vtune at the lock voltage, so it showed phase
       acquisition only.
     - Major
     - The settling run starts from vtune_preset's own level with hold released at the start, from
       the band that the search picks, with the 500 ps phase error, and runs until it has settled.
     - Bench loop (rows lock_typical, lock_every_corner), which prints the start that it used.
   * - L3
     - The ten transistor cycles did not start in lock. fb moved against ref by 1 to 8 ps a cycle
       before the step, because the whole transistor deck ran a few MHz from the lock point of the
       block runs, and the correction ratio mixed that drift with the step.
     - Major
     - The lock voltage is found on the same whole transistor deck before the ten cycles, the drift
       before the step must stay under 0.2 ps a cycle, and the sign comes from the pump charge.
     - Bench loop (rows lock_correction, model_agreement), which prints the drift before the step.
   * - L4
     - The documents gave lock errors and a start time that no longer matched the committed design.
     - Minor
     - The results table is generated from the sign-off run's values by doc/tables.py, and names
       that run.
     - doc/results.rst, regenerated from each whole sign-off run.
   * - L5
     - CI took 37 minutes with four benches, and five more were to come. The startup bench ran a
       2 us transient to show a start that ends near 36 ns.
     - Major
     - Each bench has a CPU budget a corner, and the startup run stops once the start has settled.
       The loop bench's settling run ends at 1.6 us and short alignment runs replace its third
       held run (doc/notes/115). The benches share their band-search and
       static runs and stop the transistor cycles early when a retune is due (1522 s for the
       loop at slow and 830 to 946 s for the model, doc/notes/190).
     - CI prints each bench's run time. The loop and model benches are over budget (pending item
       budget-bench-cpu).
   * - L6
     - vtune peaks at 0.83 V in the settling run after a 500 ps phase error at typical, above the
       0.80 V threshold of tune_high.
     - Major
     - The logic reads tune_low and tune_high only in lock, as a status bit, never as a fault.
     - Bench logic: vtune crosses 0.80 V during acquisition without a fault.
   * - L7
     - The README linked a record of the whole transistor run and the plot index listed two plots,
       and none of the three was in the tree.
     - Minor
     - The files are committed, or the links changed.
     - Not a run: the README and doc/plots/README.rst list only files in the tree.
   * - E
     - The CPU budgets could not be met. Four PPV-class runs a corner at the measured 992 s each take
       220 CPU minutes, and the model and ripple benches would pass the 30-minute limit of a run.
     - Critical
     - Both PPVs (vtune and vdd_vco) come from one transient with kicks spaced by the measured
       phase settling, the ripple transient is five periods long, and each bench has a budget.
     - CI prints each bench's run time.
   * - F
     - A PPV has no memory, so it cannot predict a 50 MHz spur through the first cut's varactor bias
       path, whose poles near 10.6 and 53 MHz would put 7 to 13 dB between prediction and
       transient.
     - Critical
     - No slow path from vdd_vco to the frequency, and the PPV extraction prints the phase residual
       at the next kick, which must stay under 2% of the kick's phase step.
     - Row supply_spur_agreement (bench ripple, every corner), on the pending list. The first-cut
       core keeps its varactor bias path, and the residual at the next kick reads 5.9 to 14.4%
       for vdd_vco (sign-off run on 3492750, pending item ppv-kick-residual).
   * - G
     - With the gain peaking mid-window (225 MHz/V at the slow lock point), 1.44 ns of latency, half
       a reference period of sampling delay and the passives high, the first-cut filter keeps only
       54.9 deg at 140 uA and 52.6 deg at the 157 uA of a crossing.
     - Major
     - The margin is computed with the local gain over the whole window, and the zero moved: R1
       20 kOhm and C1 24 pF give at least 60.3 deg over the spreads and crossings (model).
     - Row phase_margin (bench model, every corner); doc/notes/90-phase-margin-at-high-pump-current.rst.
   * - H
     - A drift of 1 ps a cycle hides the correction after a 20 ps step, which builds up only as C2
       hands its charge to C1 (0.45 ps after one cycle at fast).
     - Major
     - The same fix as L3, and the trend before the step is subtracted in the model comparison.
     - Rows lock_correction and model_agreement (bench loop).
   * - I
     - The extracted bank can take range_high below its limit at slow: the schematic keeps only
       33 MHz (13 fF a tank node), and 25 fF of wiring moves the range by 128 MHz.
     - Major
     - A wiring budget, the bank's fixed share trimmed by the extracted wiring in the same change,
       and both range rows 20 MHz clear on the extracted netlist.
     - Rows range_low and range_high on the extracted bank, each at least 20 MHz clear: 6.197 GHz
       at fast and 6.637 GHz at slow (.ci/run on 29227d1). The first draw cut the span by 18 fF
       against a budget of about 2.3 fF, and the bank was resized in the same change (doc/notes/310,
       311). Row bank_step_linearity of signoff/capbank.toml checks the drawn bank's steps, and its
       planted fault capbank_strap_from_second_row must fail LVS.
   * - T1
     - README.md's block diagram labelled pll_ctrl "not built yet" while rtl/pll_ctrl.sv and its
       bench ran in CI.
     - Minor
     - The diagram names pll_ctrl and its source.
     - Not a run: README.md.
   * - T2
     - The refspur bench takes its ripple at the zero of the nominal pump, so ref_spur_dbc leaves
       out the static offset that mismatch gives (up to 26.8 ps at slow in the pump bench's 20
       samples).
     - Minor
     - The datasheet says that the figure holds for the nominal pump at its zero-charge phase and
       that the spur at the worst sample's offset has not been measured.
     - Not a run: the datasheet's section on the detector and pump. No bench measures the spur at
       a mismatch sample's offset.
   * - T3
     - range_high at slow is 26 MHz clear on the schematic (6.586 GHz), where 40 MHz was asked so
       that the drawn bank's wiring fits.
     - Major
     - The drawn and extracted capbank settles it, with both range rows at least 20 MHz clear on
       the extracted netlist.
     - Rows range_low and range_high on the extracted bank: 43 and 77 MHz clear (.ci/run on
       29227d1, doc/notes/310).
   * - T4
     - CI took 69 minutes on 8 cores and 239 CPU minutes, so on two cores it would take about 120
       minutes before the layout and the flow add their runs. The fault loop_filter_one_plate reruns
       the whole model bench at three corners, and the loop bench took up to 31 minutes a corner.
     - Critical
     - .ci/run prints each bench run's CPU and the whole run's CPU minutes against 170. The settling
       run steps by truncation error, oscillator runs start from settled states, and the model and
       ripple benches drop runs whose results were unused (doc/notes/200, 210, 220, 230). Tank
       runs step at 2.5 ps with the divider's load, the model bench's own runs step by the
       truncation error, and the loop's lock search uses one held run (doc/notes/250, 260, 270,
       280). The run on a0a07c7 took 154.7 CPU minutes and 42.2 minutes on 8 cores, and its
       longest bench, the loop bench at typical, 1102 s (doc/notes/300). The run on 29227d1, with
       the drawn bank, took 178.0 CPU minutes and 48.5 minutes, and the loop bench 1278 s, and the
       run on 3c288f7 with the same figures 214.9 CPU minutes and 58.0 minutes (doc/notes/312).
     - CI's printed times. Neither the whole run nor the longest bench is met: pending item
       budget-bench-cpu.
   * - P
     - The planted fault loop_filter_one_plate reruns the whole model bench at every corner (623 to
       651 s a corner in the CI run of df18ea6), though a filter change moves only the phase margin.
     - Major
     - The model bench stays whole for the locked rows. A margin bench runs only the block runs
       that the loop's gain needs (band search, tuning, divider latency, pump current, window
       gains, filter, vctl node and detector) and prints the model's phase margin, judged by the
       project row margin_phase at 55 deg at every corner. The fault is aimed at that row.
     - Row margin_phase (bench margin, every corner). With one plate the fault read 40.62 deg at
       fast in 201 s, and the product 67.54 deg at typical in 157 s (doc/notes/313).
   * - Q
     - CI's time on two cores was an estimate, and wrong: a run of df18ea6 pinned to two cores took
       104.9 minutes against CI's 120, 30.6 of them the filter fault's three model-bench corners
       one after another.
     - Critical
     - The run of record is .ci/run pinned to two cores on a clean clone with an empty HOME, and it
       must finish under 85 minutes. The filter fault moved to the margin bench (finding P), the
       loop's lock search sets C1 by the settling run's drop across R1 so that no corner retunes,
       and the kick set and the calibration hold were shortened (doc/notes/313, 321, 330, 331).
     - .ci/run on a clean clone of 6c2e69f pinned to two cores: 82.0 minutes and 157.3 CPU minutes,
       73.0 of spec rows and 8.3 of faults, the flow included, and 77.8 minutes and 148.8 CPU
       minutes in a second run on ad7c367 with the same figures (doc/notes/314). .ci/run prints the
       wall time against the 85 minutes. The loop bench's 1137 s at fast stays over its 15 minutes
       (pending item budget-bench-cpu).
   * - R
     - The lock error at slow rose from 4.0 to 14.35 ps with the drawn bank.
     - Minor
     - About 9.7 ps is the settling deck's static offset at 0.596 V and 3.7 ps a tail of the
       R1 C1 pole, read from a run of the settling deck to 3.2 us and from the drop across R1. The
       nominal pump's own zero-charge offset falls from 7.71 ps at 0.547 V to 5.95 ps at 0.596 V,
       so the pump does not cause the rise. The settling run now ends at 1.6 us only if the slope
       of its last 20 offsets is under 0.2 ps a cycle, and goes on to 3.2 us otherwise.
     - The loop bench prints settle_slope_ps_per_cycle (-0.045 ps a cycle at slow) and the project
       row pump_offset_at_loop_lock judges the pump bench's nominal offset at 0.596 V at slow
       (doc/notes/320). The 3.8 ps between the settling deck and the pump bench at the same
       voltage was not split between the detector's fb edge and the macromodel.
   * - S
     - The fourth core's tail capacitor makes each settled oscillator run cost about 50 to 105 s of
       CPU at slow, against about 40 band runs a bench and corner.
     - Major
     - Planned for the fourth core: one settled run per bench and corner, other bands and levels
       starting from its values, checked once against long runs at bands 0 and 15.
     - Not covered yet: the fourth core is built on the branch core4, not landed. Its settled run
       costs 35 to 51 s of CPU a bench and corner, and 115 s in the vco bench at typical, which
       together with the longer startup bench does not fit the 7 minutes of wall time that the
       two-core run of ad7c367 left under 85 (doc/notes/370 on that branch).
   * - T
     - make loop runs for about 20 minutes without a line, since the bench's progress goes only to
       its command.log.
     - Minor
     - make loop names that log and shows it as it grows.
     - Not a run of the bench: the make target's shell was run around the logic bench, which printed
       every progress line of its log.
   * - J
     - Re-centring the bank can't bring both range rows back 20 MHz clear with the fourth core,
       because a shift of the fixed share moves every corner alike.
     - Critical
     - A wider span and the varactor bias placed so that the band ends sit symmetrically in the
       range.
     - Not covered yet on main. The fourth core and a bank trimmed for it on the extracted layout
       (24 fF unit, 8.27 um fixed share) stand on the branch core4, not landed. There the vco bench
       with settled starts at both band ends (068d7f3 at typical and fast, eee3ff0 at slow) read
       f_low 6.0890, 6.1424 and 5.9747 GHz and f_high 6.7033, 6.6849 and 6.6541 GHz at typical,
       fast and slow, at least 94 MHz clear of both range rows, with band_overlap met. The extracted bank narrows the span at
       its top by about 100 MHz against the schematic, because its floating plates carry more
       capacitance (doc/notes/355 on that branch).
   * - L
     - The tail capacitor makes every oscillator run settle for 22 to 44 ns at slow, and the
       filtered gate and the tail node need a real start.
     - Major
     - One settled run per bench and corner, other runs starting from its values, and a pre-charge
       from en released by a timer once the tail node has charged.
     - Not covered yet on main. On the branch core4 the startup bench reads start, release and late
       swing from one run 1.5 us past en at 32 steps a cycle, with vco_buffer replaced by its input
       (doc/notes/382 there): on 3bbaadb a start of 0.335, 0.395 and 0.304 us, a release of 0.397,
       0.439 and 0.382 us and a late swing that moves by 0.03, 0.11 and 0.15% at typical, slow and
       fast, at 377 to 423 s of CPU a corner; the planted pre-charge fault fails the bench at 0.9 us
       after en (235 s at typical, 233 s at fast). Each bench's chosen band now has its own settled
       run, and the vco bench settles bands 0 and 15 with the bands between on a line: every
       settled run ends within 0.5 MHz of a 300 ns run at bands 0, 8 and 15 at every corner
       (starts bench on 068d7f3, doc/notes/372 there). Runs at other tune levels and supplies start
       from the band's settled levels (doc/notes/373 there; pin-held runs still read about 0.47 MHz
       high at typical). The settled run of band 8 at fast, which did not pass in 8 restarts on
       d9a86f4, settled 120 ns into one paused run on eaa4706 (doc/notes/374 there). The merged
       branch head was not run as a whole.
   * - M
     - A swing that passes the range rows can still starve vco_buffer at slow.
     - Major
     - The vco bench counts clk_out and clk_div edges at bands 0 and 15 at every corner.
     - Not covered yet: the count is built on the branch core4 with the fourth core, not landed.
       The vco bench at slow on 5f77d14 counted 23 of 24 clk_out edges at band 15 and 0.30 V; that
       edge lay in vco_buffer's own start in the run's first nanosecond. With the count kept 2 ns
       into each run, the vco bench at slow on d9a86f4 counted 24 of 24 at both ends of bands 0 and
       15 (doc/notes/383 there); typical and fast were not rerun.
   * - O
     - vtune carries about 133 mV peak to peak at 12.8 GHz in lock, and tune_monitor's
       preamplifiers read that node.
     - Major
     - tune_monitor reads vtune through a 50 kOhm rppd and a 25 fF plate inside the monitor, a pole
       near 85 MHz that adds about 36 fF to vtune at the loop's frequencies.
     - Not covered yet: the copy is built on the branch core4, not landed. In the two-core CI run of
       452171c, which carried it, the loop bench read 136.1, 107.0 and 223.4 mV on vtune and 1.36,
       0.99 and 2.30 mV on the monitor's copy at typical, slow and fast, with the deck's offset from
       the block runs at -3.16, -3.71 and -2.45 MHz, and every row that was met before stayed met.
       That run took 90.2 minutes against 85, with the loop bench at 1223, 1240 and 1266 s of CPU
       against 997, 919 and 1043 s on ad7c367, partly from another simulation on a third core and
       partly from the copy in the loop bench's transistor decks.
