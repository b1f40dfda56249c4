centerstrobe datasheet
======================

centerstrobe is a 6.4 GHz integer-N charge-pump PLL for the clock path of a DRAM interface PHY, on
SG13G2 1.2 V CMOS. A 200 MHz reference is multiplied by a fixed 32. An LC oscillator with a 4-bit
switched capacitor bank covers the process spread, a tri-state detector and a replica-biased pump
of 100 uA drive a passive third-order filter, and the loop crosses over near 1.7 MHz. The control
logic pll_ctrl starts the bias and the oscillator, picks the band, releases the loop and watches
the lock. It is described in the control logic page (doc/pll_ctrl.rst).

Every circuit figure on this page comes from the schematic, simulated in ngspice 45 with the kit's
junction areas and the wire-load estimates marked in each cell, except that capbank, the one drawn
block, is simulated from its extracted layout wherever a bench uses it. A figure taken before the
bank was drawn says so. Figures of the loop model are marked as model figures.
Each table names its bench, run with ``signoff sim signoff/pll.toml BENCH --corner CORNER`` on
the date given, and a figure called a hand run comes from a scratch deck of the same cells that
is not part of the project.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - worst case (rppd and cap_cmim high)
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - best case

Analog top
----------

circuits/pll_analog.sp instantiates the cells. Its ports are listed below. vdd_vco feeds vco_core
alone, and both supplies sit at the corner's vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - 200 MHz reference
   * - en
     - in
     - enables the bias and releases div8 from clear
   * - hold
     - in
     - holds the detector in reset and presets vctl to 0.48 vdd
   * - band0 to band3
     - in
     - bank code, a higher code adds capacitance
   * - clk_out
     - out
     - 6.4 GHz clock into 100 fF of clock tree
   * - fb, phase0 to phase3
     - out
     - 200 MHz feedback and div8's Johnson state, for the logic
   * - clk_logic
     - out
     - 100 MHz logic clock
   * - tune_low, tune_high
     - out
     - vtune below 7/24 or above 2/3 of vdd (0.35 V and 0.80 V at 1.2 V), registered on clk_logic
   * - vdd, vdd_vco, vss
     - supply
     - 

Results
-------

The figures of every row at every corner are in the results page (doc/results.rst), which
doc/tables.py generates from the values of the last whole sign-off run and which names that run.
The rows that are not met stand in signoff/pending with their reasons. In the run of .ci/run on
2026-12-24 (commit 6c2e69f, schematic with the extracted bank, pinned to two cores) the output
range, band overlap, divider recovery, start-up time, reference spur, static phase error, phase
margin, lock time, power, the loop's settling, count, correction and step agreement, the logic's
bench and the six rows of its flow were met at every corner they name. The supply spur rows and
the jitter row are not met. signoff/capbank.toml ends SIGNOFF PASS.

The settling error at slow reads 14.35 ps against 4.0 ps in the run on a0a07c7 (schematic bank),
within the 50 ps of its row. About 9.7 ps of it is the settling deck's static offset at the slow
lock voltage of 0.596 V and 3.7 ps a tail of the R1 C1 pole that has not died out at 1.6 us, where
the run ends with a slope of -0.045 ps a cycle (doc/notes/320-lock-offset-at-slow.rst). The
nominal pump alone reads a zero-charge offset of 5.95 ps at that voltage.

The settling run now steps by the truncation error of every edge, with a tolerance of 1 and a
maximum step of 100 ps, where it took 20 ps steps before (doc/notes/200-settling-run-time-step.rst).
Its lock error at typical reads 3.8 ps against 1.5 ps with the old step, and a run with a 10 ps
step reads 3.7 ps, so the new figure is the better converged one. The whole loop on transistors
gives 4.1 ps (doc/loop_full.rst). The step agreement at typical reads 3.2% in the runs on 087f6c1 and a0a07c7,
1.8% on 29227d1 with the extracted bank, 2.4% on 6c2e69f, and read 6.1% in the run on f28651c,
whose ten cycles began from another start. Starts of C1 0.3 mV either side give 2.9 and 4.2%, so
the figure at typical moves by about 3 points with the start alone
(doc/notes/201-lock-search-and-retune.rst). Since 6c2e69f the lock search sets C1 below the held
run's lock by the drop across R1 that the settling run ends with, so the ten cycles start in lock
at every corner without a retune (doc/notes/321-lock-search-with-the-pump-drop.rst).

Oscillator
----------

The tank is a 1 nH differential coil (a pi model with a Q of 10 at 6.4 GHz, outside any drawn
block), the core's own capacitance, the drawn bank (0.23 pF of fixed cap_cmim and four binary bits
of 20.4 fF units) and two MOS varactors. The core is an NMOS and PMOS cross-coupled pair under a PMOS tail from vdd_vco, which
a tenfold current stage mirrors from the bias block's 10 uA. The varactors are sg13_lv_nmos
devices in inversion mode, with source and drain on vtune and their gates fed from the tank
through 0.49 pF. A replica varactor device sets the gate bias, so the C-V step follows the
threshold over temperature.

The core's own capacitance is a large share of the tank. It rises at the fast corner and falls at
slow, the opposite of cap_cmim, so the pairs and the fixed capacitance were balanced to cancel at
band 0. The band step is therefore 25 to 32 MHz rather than the 55 MHz of the plan, and the
typical lock point sits at band 7 or 8 rather than 6.

The core misses the supply spur. A ripple on vdd_vco reaches the frequency through the tail (its
current, and with it the swing and the core's MOS capacitance) and through the varactor bias. The
ripple bench in the sign-off run of 2026-12-22 on commit 3492750 (schematic) gives the figures
below for 10 mV at 50 MHz through 1 Ohm.

.. list-table:: ripple bench, first-cut core
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - tail path (MHz/V)
     - 455
     - 251
     - 561
   * - varactor bias path (MHz/V)
     - 48
     - 45
     - 55
   * - spur on clk_out, measured (dBc)
     - -25.9
     - -27.2
     - -24.9
   * - spur of the tank's own phase (dBc)
     - -27.2
     - -32.3
     - -25.3
   * - spur predicted from the PPV of vdd_vco (dBc)
     - -26.7
     - -30.7
     - -24.5
   * - PPV residual of vdd_vco at the next kick (%)
     - 7.0
     - 14.4
     - 5.9

At slow, vco_buffer turns the tank's common-mode ripple into a delay of clk_out (129 to 272 fs
for each mV of common mode, scratch runs, doc/notes/181-buffer-share-of-supply-spur.rst), so the
spur on clk_out lies 5.1 dB above the tank's own. Three attempts on the core have not met the
rows. The first (MOS capacitors on the tail node and gate, a filtered varactor bias) lost
range_low at fast and stopped the kick extraction. The second (a filtered sink gate, a 2.4 mA
tail, a filtered varactor bias and a start-up bypass) gave -26.9 and -27.5 dBc at typical and
slow, because its tail still leaves saturation, and its bypass opened before the filtered nodes
had settled. Both were withdrawn, and the shipped core is the first cut. Scratch runs of the
third show that no fixed tail current keeps the tail saturated at typical and fast and still
gives vco_buffer its swing at slow, so the tail current must follow the swing
(doc/notes/76-tail-node-capacitor-and-range.rst, 170-supply-rejection-attempt-two.rst and
173-third-supply-attempt.rst).

The vco bench gives the tuning curves of all 16 bands at every corner. Its figures are in the
results page. The gain at the lock point lies within 145 to 225 MHz/V, but near the 0.30 V end of
the window the local gain falls to 88 to 121 MHz/V (model bench, sign-off run on 3492750), which the phase
margin of the worst crossing must carry (doc/notes/92-gain-at-the-window-ends.rst).

Capacitor bank layout
---------------------

capbank is drawn by ``layout/capbank.py`` from the kit's PCells (``make gds``) and is the one drawn
block. Its 15 unit switches lie on the axis, one per row, with each bit's plate tracks beside them
and one column of unit caps on each side under a TopMetal1 tank strap, so the two tank sides are
mirror images. The units of each bit sit in the rows 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, centred on
the middle row. The fixed share is split into two mirrored plates, so each tank node carries one
bottom plate, and the plate bias resistors are rhigh, which puts less load on the plates than rppd.

.. image:: plots/capbank_layout.png
   :width: 40%

``make pex`` extracts the layout with Magic (capacitance only) and merges each switch's fingers
into one device, the form that the kit's transistor model expects (doc/notes/311). Every bench that
uses capbank simulates that netlist. signoff/capbank.toml signs the block off on its own: the kit's
DRC, LVS against circuits/capbank.sp, the extraction, and the row bank_step_linearity at every
corner. A planted fault starts the tank straps one row late and must fail LVS.

.. list-table:: capbank, drawn and extracted (signoff run signoff/capbank.toml in the run of .ci/run on 29227d1)
   :header-rows: 1

   * - Figure
     - Value
   * - Area
     - 4368 um2 (37.9 by 115.3 um)
   * - Wiring capacitance, all nets
     - 350.7 fF
   * - Wiring of each tank node to vss
     - 10.0 fF (tank_p), 9.8 fF (tank_n)
   * - Worst step error (bank_step_linearity, at most 0.5 steps)
     - 0.353, 0.334 and 0.373 at typical, slow and fast

The first draw, on the schematic's sizes, added 30 fF at code 0 and cut the bank's span by a
quarter, mostly through the switches' own strip-to-strip capacitance and the plates' wiring. The
units were enlarged, the fixed share trimmed and the bias resistors changed in the same change
(doc/notes/310). On the extracted bank range_high is 77 MHz clear at slow (6.637 GHz) and
range_low 43 MHz clear at fast (6.197 GHz) in the run of .ci/run on 29227d1. On the extraction
that keeps every finger its own device, range_high at slow reads 6.585 GHz (doc/notes/311). The
bank's Q with every switch on is 130 or more at every corner (bank bench), but the Q of its
switched part alone (every switch on less every switch off) is 32.7 at slow, 50.8 at typical and
71.1 at fast (the vco bench's bank run in the run of .ci/run on 3c288f7), against 48 at slow before the units were enlarged.

Dividers
--------

tspc_div2 is an extended TSPC stage whose output is taken from its second node, which gives a
duty cycle near 50%. A plain nine-transistor TSPC stage did not divide above 6.2 GHz at slow.
div8 is a 4-bit Johnson counter of static master-slave flip-flops at 1.6 GHz. The input of its
first stage is not q3 and (q0 or not q2), which leaves the legal sequence alone and breaks the
second closed cycle of a plain Johnson counter. en low clears it to all zero with fb low.

.. list-table:: divider bench
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - recovery from the worst illegal state (cycles)
     - 5
     - 5
     - 5
   * - highest toggle rate of tspc_div2 (GHz)
     - 11.0
     - 8.6
     - at least 13.0
   * - div8 power (mW)
     - 0.152
     - 0.134
     - 0.172
   * - both TSPC stages (mW)
     - 0.575
     - 0.414
     - 0.807

The worst start is div8 in 1001 with both TSPC stages at (s1, s2, s3) = (0, 1, 1). Hand runs
of every illegal state and all 64 TSPC start states at each corner, and at slow and cold and fast
and hot at 1.14 V, gave at most 5 cycles. The planted fault div8_no_correction removes the
correcting term, and the divider bench then prints at least 30 cycles (its run length) at
typical.

Detector, pump and filter
-------------------------

The detector has two custom fast-reset flip-flops and a reset gate of two stacks in swapped order,
which also takes hold. upb and dnb are made as NORs, so their pulses enclose up and dn and the
pump's transmission gates make before they break. The pump steers 100 uA between vctl and a dummy
node. A replica branch with an amplifier of complementary input pairs holds up equal to down over
the tune window, and a symmetrical buffer holds the dummy node at vctl. The PMOS halves of the
switches sit in their own n-well, held at vctl by a small follower, which keeps their junction
leakage off vctl.

The filter is R1 20 kOhm (rppd) and C1 24 pF (three cap_cmim plates), C2 0.5 pF in all at vctl
and R3 8 kOhm into the vtune node, whose 0.15 pF is mostly the varactor input. The zero sits at
0.33 MHz, lower than the first cut's 0.41 MHz, so that the margin holds at the highest pump current
and the oscillator gain's mid-window peak (doc/notes/90-phase-margin-at-high-pump-current.rst). vtune_preset is an rppd divider
to 0.48 vdd behind a T-switch whose middle node a follower holds at vctl while hold is low.

.. list-table:: pump bench, 2026-12-22 (slow with 20 mismatch samples)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - static phase error, worst of 0.30 V, the lock level and 0.85 V (ps)
     - -5.5
     - -18.95 to +26.92 over the samples
     - -7.7
   * - up and dn overlap (ps)
     - 150.8
     - 199.1 to 212.4
     - 111.5
   * - net current into vctl at 0.30 and 0.85 V, detector idle (nA)
     - 0.60, -0.03
     - at most 0.19, -0.06
     - 1.69, -0.03
   * - dead zone through zero phase error (ps)
     - not run
     - not run
     - 0
   * - reference spur (dBc), refspur bench
     - -93.4
     - -83.4
     - -94.0

The worst sample at slow, 26.9 ps, is within the specification's 40 ps but above the plan's
22 ps budget.

The reference spur holds for the nominal pump without mismatch. The refspur bench locks the
detector at the phase where the pump's net charge is zero (the lock_offset_ps that it prints) and
takes the ripple on vtune there, so the figure leaves out the static offset that mismatch gives,
up to 26.9 ps at slow in the pump bench's 20 samples. The spur at that worst sample's offset has
not been measured. The whole vctl node leaks at most 1.69 nA, which costs under 0.1 ps against the
20 nA (1 ps) that the plan allows. The pump bench stands a capacitor for the varactor input in its
periodic runs, sized from the core's small-signal input at its operating point (103 to 188 fF).

Bias, reference buffer and tune monitor
---------------------------------------

bias is a beta multiplier of 2.5 uA in moderate inversion with a 23 kOhm rppd resistor, so the
pump current times R1 follows absolute temperature within 2.6% at the typical process. Each
output is a cascoded NMOS mirror that sinks 10 uA, and a start-up circuit compares a copy of the
core current against a fixed sink. refbuf squares the reference with an inverter chain whose last
two stages equal div8's fb driver, and a kit flip-flop divides it by 2 for clk_logic.
tune_monitor has two clocked comparators behind cascoded preamplifiers on an rppd ladder.

.. list-table:: startup bench and hand runs
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - bias current (uA), startup bench
     - 10.26
     - 11.27
     - 9.87
   * - en to 90% of the tank swing (us), startup bench
     - 0.070
     - 0.083
     - 0.064
   * - ref_in to ref delay (ps), hand run
     - 154
     - 209
     - 118
   * - ref less fb edge, 10% to 90% rise (ps), hand run
     - -1.5
     - -1.9
     - -1.1
   * - tune_monitor charge on vtune a cycle (aC), hand run
     - 3.0
     - 3.1
     - 3.8
   * - tune_monitor thresholds against the ladder taps (mV), hand run
     - within 1.2
     - within 1.2
     - within 1.2

At the crossings the bias current is 6.5 uA at slow and cold and 15.7 uA at fast and hot at
1.14 V (startup bench at those conditions, hand runs), which puts the pump at about 65 to 157 uA
there. The start time stays under 0.1 us at both.

Loop model
----------

The model (model/) takes its parameters from block runs that its bench makes at each corner: the
pump current, the filter's values from an AC run, the local oscillator gain over the tune window
of the band in use, the divider and detector delay, the PPVs of vtune, vdd_vco and the tank from
one kick run, and device noise from .noise at 12 points along the oscillator's cycle. Its figures
are model figures. The table gives the model bench's runs in the two-core CI run of 2026-12-24 on
commit 6c2e69f (first-cut core, extracted bank). The margin bench builds the same loop from its
own block runs and read the same margins in that run. Jitter is an estimate from simulated sensitivities and device noise, because
ngspice has no periodic noise analysis and its devices are silent in transient.

.. list-table:: model bench (model figures)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - phase margin, least over the tune window (deg)
     - 67.5
     - 65.2
     - 63.8
   * - cold start to lock (us)
     - 10.0
     - 10.0
     - 10.0
   * - jitter, 10 kHz to 100 MHz (ps rms)
     - 3.08
     - 1.32
     - 3.88
   * - of which bias and tail (ps rms)
     - 3.08
     - 1.30
     - 3.87
   * - of which pump, filter, oscillator, dividers (ps rms)
     - 0.13, 0.09, 0.09, 0.03
     - 0.17, 0.12, 0.10, 0.06
     - 0.10, 0.07, 0.08, 0.02

The jitter is not met. The tail mirror copies the bias block's 10 uA and its noise 300 times into
the core with no filter, and the core's frequency moves by about -92 MHz/mA of supply current.
A low-pass of the tail's bias at 100 kHz would bring this share to about 0.6 ps, and at 10 kHz to
about 0.1 ps (model, doc/notes/100-tail-current-noise.rst). The withdrawn second supply attempt
put the sink gate behind a 2 us low-pass and brought the whole estimate to 0.35 ps at typical
(doc/notes/170-supply-rejection-attempt-two.rst). Every other source is within its budget. The cold start is the sequencer's fixed times, because the loop settles within the 1.5 us
wait after hold is released at every corner.

Control logic
-------------

pll_ctrl is synthesised from rtl/pll_ctrl.sv, placed and routed by the kit's stock OpenROAD flow
with flow/run.sh, and checked by the flow bench (``make flow``). The figures below come from the
routed layout in the flow bench of the two-core CI run on commit 6c2e69f (2026-12-24), which gave
the same figures as the bench's first run on c81b5a1. The slacks are read with one
corner's Liberty loaded at a time and a derate of 0.95 early and 1.05 late, and the DRC count is
the kit's KLayout deck on the final GDS. The constraints and settings are on the control logic
page (doc/pll_ctrl.rst).

.. list-table:: flow bench (routed layout)
   :header-rows: 1

   * - Figure
     - Value
   * - cells without fill
     - 1,456
   * - cell area without fill (um2)
     - 21,440
   * - power at typical, default activity (mW)
     - 2.79
   * - worst setup and hold slack at slow (ns)
     - 0.416, 0.141
   * - worst setup and hold slack at fast (ns)
     - 1.233, 0.058
   * - routing violations, DRC violations
     - 0, 0

The kit's global density rules are not met on the block's own die (Activ 22.9%, GatPoly 14.1%,
Metal1 to Metal5 13.8 to 33.1%), because they measure the whole die, and they are left to the
chip's fill. No LVS is run on the routed logic.

With pll_ctrl's 2.79 mW the whole PLL draws about 15.2 mW at typical: 12.41 mW in the analog
blocks (loop bench, CI run of 6c2e69f, which the power row judges) and the logic's estimate. The
plan gave the logic 0.5 mW, and half of its power is the registers' clocking, so that budget is
listed as missed in signoff/pending.

Crossings
---------

The shortest benches were run once at the crossings of the supply, temperature and process
ranges (doc/crossings.rst, generated by benches/crossings.py). The divider recovers in 5 cycles
and the bias and oscillator start within 0.052 us at all four. With the passives against the
transistors (ss with bcs, ff with wcs) no band reaches 6.4 GHz, and at ff, 1.14 V and 125 C with
bcs passives the lowest band bottoms at 6.255 GHz. Covering those crossings needs a larger switched
range (doc/notes/140-band-reach-at-crossings.rst). This stands on the pending list.

Changes from the published design
---------------------------------

The published synthesizer ran at 2.48 GHz with a fractional option and extracted its oscillator
and divider macromodels with periodic steady-state and periodic noise analysis. This port runs at
6.4 GHz with a fixed divide ratio of 32 and no modulator, and divides with two TSPC stages and a
Johnson counter, because a 6.4 GHz input needs dynamic logic in its first stages. It adds a band
search and lock logic, because a 4-bit bank must cover the process spread of an LC tank in this
process. ngspice has no periodic analysis, so the PPVs of vtune, vdd_vco and the tank come from
16 small kicks on each, interleaved in one transient, each fitted with up to six Fourier
harmonics, and device noise comes from .noise at points along the cycle, weighed by the tank's
impulse sensitivity.
