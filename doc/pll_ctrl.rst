Control logic (pll_ctrl)
========================

pll_ctrl starts the bias and the oscillator, picks the capacitor band by a binary search,
releases the loop and watches the lock. It runs on clk (clk_logic, 100 MHz from refbuf) and keeps
a small part in the fb domain (200 MHz, asynchronous to clk during the search). Reset is
asynchronous and active low, and each clock domain releases it through its own two-stage
synchronizer. The RTL is rtl/pll_ctrl.sv, and every constant named on this page is a localparam
of rtl/pll_ctrl_pkg.sv, which the loop model reads for its cold-start time.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 100 MHz clock, asynchronous active-low reset
   * - fb
     - in
     - 200 MHz feedback clock from div8
   * - phase[3:0]
     - in
     - Johnson state of div8
   * - tune_low, tune_high
     - in
     - tune voltage below 0.35 V or above 0.80 V, from tune_monitor
   * - band[3:0]
     - out
     - bank code, 8 in reset
   * - hold
     - out
     - holds vtune at the preset and the PFD in reset, high in reset
   * - en
     - out
     - bias and oscillator enable, low only in reset
   * - lock
     - out
     - lock flag
   * - cal_fail
     - out
     - calibration failed
   * - reg_addr[3:0], reg_wdata[7:0], reg_write
     - in
     - register port, written on the rising edge of clk
   * - reg_rdata[7:0]
     - out
     - register read data, combinational from reg_addr

phase[3:0], the fb count and tune_low and tune_high cross into the clk domain through two-stage
synchronizers. phase[3:0] and the fb count change one bit at a time, so a sample taken during a
change reads either the old or the new value.

Sequence
--------

When reset is released, en is asserted and the sequencer runs through the steps below. The times
are from the release of reset and come out about 15 ns later in simulation, because of the reset
synchronizer and the input pipeline.

.. list-table::
   :header-rows: 1

   * - Step
     - Length
     - Ends at
   * - Start-up wait for the bias and the oscillator (STARTUP_WAIT_CYCLES)
     - 0.5 us
     - 0.5 us
   * - Band search, five windows each after a 0.2 us settling time (SEARCH_SETTLE_CYCLES)
     - 6.0 us
     - 6.5 us
   * - hold released, acquisition wait (RELEASE_WAIT_CYCLES)
     - 1.5 us
     - 8.0 us
   * - Two lock windows in a row that pass the lock test (LOCK_WINDOWS)
     - 2.0 us
     - 10.0 us

The startup bench measures the start of the bias and the oscillator at every corner, and that start
must stay within the 0.5 us wait. Lock windows follow one another without a gap until lock is
reached. If lock is not reached 6 us after hold is released (LOCK_TIMEOUT_CYCLES), cal_fail is
asserted. That leaves room for one failed lock window, because the first lock test can pass only
3.5 us after the release.

Frequency windows
-----------------

Every measurement is a window of 100 clk cycles (1 us). Between two samples the Johnson state
advances 16 steps at 6.4 GHz, so each sample gives a signed wrapped step from -4 to 3 beyond that.
The sum of the steps over a window is the offset from 6.4 GHz in 4 MHz counts, positive when the
oscillator is fast. A 3-bit Gray count of fb cycles, kept in the fb domain and sampled with the
Johnson state, gives the window's fb count, which is 200 at 6.4 GHz. The offset alone can't tell a
stopped or half-rate divider from a locked one, because both read zero, and the fb count can.

A window is bad when any sample holds a code outside the eight legal Johnson states.

Band search
-----------

The search starts at band 8 with hold asserted, so vtune sits at the preset. Each of the first four
windows decides one bit from the most significant down. A bit is kept when the band is still fast,
because a higher code adds capacitance and lowers the frequency. The fifth window measures the
neighbour of the last band on the target's side, and the nearer of the two by offset is kept. When
the last band is 15 and still fast, there is no neighbour, and the search ends after four windows.

cal_fail is asserted and hold stays high when any of these happens during the search:

* a window is bad or its fb count lies outside 180 to 220 (FB_COUNT_MIN, FB_COUNT_MAX), as with a
  dead oscillator or a miscounting divider
* the search ends on band 0 with an offset below -4 counts, or on band 15 with an offset above 4
  counts (EDGE_OFFSET_LIMIT), so that the target lies beyond the bank

The end-band limit of 4 counts is about half of a 25 MHz band step plus one count of measurement
error, the most that a search ending inside the bank leaves with that step.

Lock
----

After the acquisition wait, a window passes the lock test when it is not bad, its offset is within
one count (OFFSET_TOLERANCE) and its fb count is 200 plus or minus 1 (FB_COUNT_TARGET,
FB_COUNT_TOLERANCE). In lock, clk samples the fb count at nearly the moment it changes, so a locked
loop can read 199 or 201, and an exact test would reject it. A window whose fb count lies outside
the bands' span also asserts cal_fail here.

In lock the offsets of successive windows are summed. Lock is cleared and the sticky loss-of-lock
bit is set on the first window that is bad, whose fb count differs from 200 by more than 1, or
after which the sum is beyond 4 counts (DRIFT_LIMIT, a cycle slip is 8). The fb count test is what
catches a stopped oscillator or divider, because a frozen Johnson state reads as zero offset.

With auto recalibration enabled, a loss of lock starts the sequence again from the start-up wait,
with hold asserted and a new search. Without it, the band is kept, the loop stays released, and the
logic waits 1.5 us and looks for two passing windows again, under the same 6 us timeout.

tune_low and tune_high are read only in lock, as the status bit for a lock point near a window
edge. They never clear lock or assert cal_fail, because vtune crosses 0.80 V during a normal
acquisition. You can use the bit to schedule a recalibration at a convenient time.

Reference watchdog
------------------

If the reference stops, clk stops with it and the clk domain freezes. A watchdog clocked by fb
therefore watches a signal that toggles on every clk cycle. When it has not toggled for 16 fb
cycles (WATCHDOG_FB_CYCLES), lock is cleared at once, without waiting for clk. When clk returns,
the sticky reference-lost bit is set, and so is the loss-of-lock bit if the loop was locked. The
sequence then restarts from the start-up wait with a new search.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Access
     - Reset
     - Contents
   * - 0x0
     - CONTROL
     - read and write
     - 0x00
     - start, auto recalibration, band override
   * - 0x1
     - OVERRIDE
     - read and write
     - 0x08
     - band used when the override is enabled, bits 3 to 0
   * - 0x2
     - STATUS
     - read, write one to clear
     - 0x00
     - lock and calibration status
   * - 0x3
     - BAND
     - read
     - 0x08
     - band in use, bits 3 to 0
   * - 0x4
     - OFFSET
     - read
     - 0x00
     - offset of the last window in counts, signed and held at plus or minus 127

Other addresses read 0x00, and writes to them and to the read-only registers are ignored.

.. list-table:: CONTROL
   :header-rows: 1

   * - Bit
     - Name
     - Description
   * - 0
     - start
     - writing 1 restarts the sequence from the start-up wait, reads 0
   * - 1
     - auto_recal
     - starts a new search after a loss of lock
   * - 2
     - override
     - the next start skips the search and uses OVERRIDE

.. list-table:: STATUS
   :header-rows: 1

   * - Bit
     - Name
     - Description
   * - 0
     - lock
     - lock flag of the clk domain
   * - 1
     - lost_lock
     - lock was lost, sticky
   * - 2
     - ref_lost
     - the reference stopped, sticky
   * - 3
     - cal_done
     - a band was chosen and hold released
   * - 4
     - cal_fail
     - calibration failed
   * - 5
     - tune_edge
     - in lock, with tune_low or tune_high asserted

Writing 1 to bit 1 or 2 of STATUS clears that bit. A new OVERRIDE value or override bit takes
effect at the next start, so writing them does not disturb a lock.

Timing constraints
------------------

flow/pll_ctrl.sdc holds the constraints. clk is a 10 ns clock and fb a 5 ns clock, and the two
are asynchronous clock groups, because fb runs apart from clk during the search and the
synchronizers are the only crossings. Every delay is given against clk, and each corner is
derated by 0.95 on early and 1.05 on late paths. The uncertainty is 0.2 ns for setup and 0.05 ns
for hold. The loads count the gates that each output drives in the analog top at 1.5 fF per um of
0.13 um gate (the input capacitance of sg13g2_inv_1 over its two gate widths), plus 10 fF for the
route.

.. list-table::
   :header-rows: 1

   * - Port
     - Driver or load
     - Delay against clk
     - Reason
   * - clk
     - sg13g2_dfrbp_2
     - clock
     - refbuf divides the reference with that register
   * - fb
     - sg13g2_inv_2
     - clock
     - div8's fb output stage (1 um and 2 um)
   * - phase[3:0]
     - sg13g2_inv_1
     - 0 to 5.0 ns
     - div8's phase inverters (0.5 um and 1 um) run on the divided oscillator, asynchronous to clk,
       so only the wire to the first synchronizer stage is bounded
   * - tune_low, tune_high
     - sg13g2_dfrbp_1
     - 0.1 to 1.0 ns
     - tune_monitor's registers run on clk_logic behind two sg13g2_inv_1, 0.2 ns at fast and
       0.6 ns at slow from the Liberty tables
   * - rst_n
     - sg13g2_buf_4
     - 0 to 5.0 ns
     - asynchronous assertion, released through the reset synchronizers
   * - reg_addr, reg_wdata, reg_write
     - sg13g2_buf_4
     - 0.1 to 4.0 ns
     - register host on clk
   * - reg_rdata, lock, cal_fail
     - 10 fF
     - 0 to 4.0 ns
     - register host on clk
   * - band[0] to band[3]
     - 45, 80, 145 and 280 fF
     - 0 to 2.0 ns
     - capbank's switch gates (22, 44, 88 and 176 um) and plate bias inverters (1.5 um); the bank
       settles over tens of ns, so the delay is a loose bound
   * - hold
     - 25 fF
     - 0 to 2.0 ns
     - vtune_preset's switches and inverter (6.5 um) and the PFD's reset gate (3 um)
   * - en
     - 50 fF
     - 0 to 2.0 ns
     - bias enable inverter and switches (2 um), its 20 um long current sink (3 um2) and div8's
       clear inverter (0.9 um)

The input delays of tune_low and tune_high count from the clk pin, ahead of the clock tree,
because tune_monitor's registers take clk_logic there. The flow's own repair after the clock tree
therefore sees the right budgets, and the SDC is not sourced again after the tree.

Logic bench
-----------

The bench closes the loop around a behavioural model of the analog top (tb/analog_model.sv), which
drives fb, phase[3:0], tune_low and tune_high with real-valued timing. The model steps div8's
Johnson state with its gated feedback at a quarter of the oscillator frequency. The frequency is
the band's frequency at the preset tune voltage plus the oscillator gain times the tune voltage's
distance from the preset. While hold is asserted, the bank settles to a new band with the time
constant settle_tau_s. Once hold is released, the frequency error decays exponentially and reaches
one count after acquisition_s, after which the model stays phase-locked to clk and tracks slow
drift. Without a reference, the pump drives vtune to ground in about 75 ns. The band frequencies,
gain, preset, tune window, settle_tau_s and acquisition_s come from
``model.logic_params.parameters()``, and benches/logic.py writes them into the run folder as an
include file for the bench.

You run the bench with::

   signoff sim signoff/pll.toml logic --corner typical

It compiles and runs tb/pll_ctrl_tb.sv and the reset test in Icarus (``iverilog -g2012``) and
prints failures, cases_run and unknown_outputs. A compile error, a simulation that stops early or
a summary that does not match its case lines fails the bench with no figures. Each case prints a
line as it finishes, and every failed check prints its reason above that line.

.. list-table::
   :header-rows: 1

   * - Case
     - What is checked
   * - Lock with the preset band 4, 60 and 450 MHz above and below the target
     - release at 6.5 us, lock before the timeout (at 10.0 us for 4 MHz), a band within 8 MHz of
       the nearest, lock held for five windows, band and offset registers. For 450 MHz the table is
       stretched about band 8 so that the bank reaches the target.
   * - Target 100 MHz beyond band 0 and beyond band 15
     - cal_fail by the end of the search on the end band, hold never released, no lock
   * - Dead oscillator from the start
     - cal_fail in the first search window, no lock
   * - Divider stopped after lock, and at half rate after lock
     - lock falls within two windows, loss of lock set, then cal_fail and no lock
   * - Divider at half rate during the search
     - cal_fail in the first search window, no lock
   * - Divider starting in the illegal state 1001
     - lock at 10.0 us on the right band
   * - Phase bus held at the illegal code 0101 for 2 us in lock, fb running
     - lock falls within one window, loss of lock set and cleared by a write, lock again on the
       same band with no search
   * - fb count 201 in a lock window
     - fb edges placed on the clk edge and moved by 40 ps every 1 us, lock windows reading 201,
       lock at 10.0 us and held
   * - Reference stopped while locked, and restored after 2 us
     - lock falls within 100 ns of the last clk edge, reference-lost and loss-of-lock set, a new
       search, lock again on the same band
   * - Temperature drift that takes vtune between 0.80 and 0.85 V after lock
     - tune_edge set, lock held, no fault
   * - vtune peaking above 0.80 V during acquisition
     - lock at 10.0 us, status 0x09 after lock
   * - Reset in the middle of a search
     - reset values of the outputs, oscillator stopped, hold released 6.5 us after the second
       release and lock no earlier than 10.0 us
   * - Every register written and read back
     - reset values, read-back masks, read-only registers and unused addresses, no disturbance
   * - Band override
     - the nearer neighbour band with hold released 0.5 us after the start and no search, lock
       before the timeout, then a full search again
   * - Bank jump out of the pump's reach, with and without auto recalibration
     - with it a new search and lock on the new nearest band, without it cal_fail after the
       timeout and the band kept
   * - 8 MHz of error after lock with the loop open
     - lock falls only after the summed offset passes 4 counts, more than 2 us after the error

The reset test (tb/pll_ctrl_reset_tb.sv) asserts reset with every clock stopped, runs the clocks
in reset, releases it, reads every address over 8 us, and asserts reset again between clock edges.
It tests each output on its own at every step, and unknown_outputs counts the outputs that were
unknown or floating at any step.

Results
-------

These figures come from the logic bench in Icarus 13.0, and the same run in Icarus 12.0 gave the
same figures. The band frequencies and gain were a stand-in for the model's parameters (band 0 at
6.600 GHz down to band 15 at 6.225 GHz in 25 MHz steps, 170 MHz/V, preset at 0.576 V,
settle_tau_s of 50 ns and acquisition_s of 1.5 us), because model.logic_params had not landed
when the run was made. Rerun the bench to get the figures with the model's own parameters.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - cases_run
     - 24
   * - unknown_outputs
     - 0
   * - Lock after reset release, every case that locks
     - 10.015 us
   * - Lock fall after the last clk edge, reference stopped
     - 85.1 ns
   * - fb count of the lock windows, count-201 case
     - 199 to 201

The same bench passed with six other parameter sets written for the purpose, with gains of 145
to 225 MHz/V, band steps that grow by about a third along the bank (17 to 74 MHz in all), presets
of 0.45 to 0.60 V and acquisition_s of 1.0 to 3.5 us. With acquisition_s at 3.0 us, one case locked
one window later, at 11.0 us.

The planted fault tests/faults/pll_ctrl_exact_count.patch makes the lock test demand exactly 200.
Applied to a copy, it failed the count-201 case, and the bench printed ``failures = 1``.

rtl/pll_ctrl.sv synthesises with Yosys (``read_slang``, then ``synth -top pll_ctrl``) into 170
flip-flops with asynchronous reset and no latch, and ``check`` reports no problem. The physical flow below places, routes and times it.

Physical flow
-------------

pll_ctrl goes through the stock OpenROAD flow of the kit ($FLOW_HOME, platform ihp-sg13g2) from
the SystemVerilog to a routed GDS. flow/run.sh runs the flow's Makefile with flow/config.mk in
build/flow, and the flow bench (benches/flow.py) runs that script, checks the result and prints
the figures. You run the bench with::

   make flow

which calls ``signoff sim signoff/pll.toml flow``. The bench has no corners, because it times its
own slow and fast corners. To get only the layout, run flow/run.sh, and ``make flow-plot`` then
draws doc/plots/pll_ctrl_layout.png from the last run's GDS. The flow runs with an empty HOME and
uses TMPDIR=/tmp, because Yosys's abc hangs under a long TMPDIR. It uses as many cores as
``nproc`` gives, so ``taskset`` and OMP_NUM_THREADS limit it, and signoff gives the bench one.

The flow's ``make lvs`` fails as installed, so it is not used, and no LVS is run on pll_ctrl.

Settings
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - SYNTH_HDL_FRONTEND
     - slang
     - reads the SystemVerilog package and module as written
   * - CORNERS
     - slow fast
     - the flow repairs setup and hold at both corners (SLOW_LIB_FILES and FAST_LIB_FILES of the
       platform), not only at the typical one
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - hold repair ends with some margin at the fast corner
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45%, 0.6
     - 1,360 cells of about 20,000 um2 after synthesis, with the core well over the 100 um that the
       platform's power ring needs
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS (flow/make_tracks.tcl)
     - 0.48 um across and 0.42 um up on Metal1 to Metal5
     - the platform's tracks miss the cells' grid, which slows detailed routing
   * - FASTROUTE_TCL (flow/fastroute.tcl)
     - layer adjustment 0.3
     - leaves the detailed router room on the new tracks
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - the decap cells break rule M1.b
   * - USE_FILL
     - 1
     - metal fill of the platform
   * - OR_SEED
     - 1
     - the router's seed, the only one in the flow

flow/pll_ctrl.sdc is read in every step, and its budgets are given under Timing constraints. The
SDC is not sourced again after the clock tree (POST_CTS_TCL), since the budgets already count from
the clk pin where the analog top launches its data.

Checks of the bench
~~~~~~~~~~~~~~~~~~~

route_violations is the last violation count of detailed routing in the route log, and must match
the entries of the router's DRC report. drc_violations counts the markers of the kit's KLayout
deck (run_drc.py under $PDK_ROOT, with its extra rule set) on the final GDS, split into as many
parts (--mp) and threads (--density_thr) as ``nproc`` gives. The flow writes its pins on datatype 2, where the deck reads them, and the bench fails
if any shape lies on datatype 16 instead. The deck's global density rules (AFil.g, GFil.g and M1.j
to M5.j) are run apart with --density_only and printed as drc_density_violations, which no row
judges. They measure the density over the whole die, so they belong to the chip, where the block
is filled with its neighbours. On pll_ctrl's own die the density reads 22.9% for Activ, 14.1% for
GatPoly and 13.8% to 33.1% on Metal1 to Metal5, against minimums of 35% and 15%.

Each slack comes from an OpenROAD session that loads the final database, one corner's Liberty
alone (slow 1.08 V and 125 C, or fast 1.32 V and -40 C), the flow's SPEF and flow/pll_ctrl.sdc,
with propagated clocks. Recovery and removal checks of the asynchronous reset count as setup and
hold. Fourteen drivers have no parasitics, because they drive nothing: reg_wdata[7:4], which the
registers do not use, and the clock tree's ten dummy loads. area_um2 and cell_count leave out the
fill cells. power_mw is OpenSTA's estimate at the typical corner (1.20 V, 25 C) with the flow's
SPEF and the default activity, 0.1 toggles a clock cycle on every input, with clk at 100 MHz and
fb at 200 MHz. A missing report or section, or a count that can't be read, fails the bench.

Results
~~~~~~~

These figures come from the flow bench on c81b5a1, run on 2026-12-23 with ``signoff sim
signoff/pll.toml flow`` pinned to two of the machine's eight cores (``taskset -c 0,1``). They come
from the extracted routed layout. signoff gives the bench one core, so the flow and the DRC deck
ran on one thread. The bench took 488 s and 8.1 CPU minutes, of which the flow took 277 s (224 s
of it in detailed routing) and the kit's DRC deck 168 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - route_violations
     - 0
   * - drc_violations
     - 0
   * - drc_density_violations (not judged)
     - 7
   * - setup_slack_slow_ns
     - 0.416
   * - hold_slack_slow_ns
     - 0.141
   * - setup_slack_fast_ns
     - 1.233
   * - hold_slack_fast_ns
     - 0.058
   * - area_um2 (cells without fill)
     - 21,440
   * - cell_count (without fill)
     - 1,456
   * - power_mw (typical, default activity)
     - 2.79

The worst setup path at slow runs from reg_addr through the read multiplexer to reg_rdata, within
the 2.0 ns that the two 4.0 ns port budgets leave of the 10 ns period. The worst hold slack at fast
lies between the two stages of a synchronizer in the clk domain, where one register drives the
next directly.

.. image:: plots/pll_ctrl_layout.png
