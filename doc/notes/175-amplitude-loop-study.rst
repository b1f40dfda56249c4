Third supply-rejection attempt: amplitude loop study
====================================================

This note records a design study for the third supply-rejection attempt proposed in the note on
tail headroom against swing at slow. No circuit was changed on the branch. Every figure below comes
from scratch runs of the oscillator bench deck (schematic, ngspice one thread, worktree at commit
aa78151 with vco_core replaced by a scratch copy). The scratch decks and the script that drove them
lie under build/scratch/ and are not committed. None of the sign-off benches was run on the
candidate, so no row of the specification is claimed for it.

The study answers one question. An amplitude loop holds the swing to 0.78 to 0.91 V at every
corner and band end tried, with the tail far out of triode at typical and fast, but the whole
supply still pushes the tank by 167 to 246 MHz/V (-32 to -36 dBc). A capacitor that holds the
tail gate to vdd_vco brings typical and fast to -39.7 and -40.7 dBc on the tank, still short of
the aim. The headroom was not what held the pushing up, so the amplitude loop alone does not meet
the spur rows.

Candidate core
--------------

The tail current is set by the swing. Two NMOS rectifiers, each driven from one side of the tank
through a capacitive divider, pull current from an integrating node (level) that a 20 uA mirror of
ibias charges. The level node holds a 5 pF cap_cmim and drives the sink gate directly, so it is the
filtered sink gate of attempt 2 and the loop's integrator at once. The rectifiers' quiescent current
comes from a replica diode fed from ibias, so the swing at which the two currents balance follows
the NMOS threshold. It comes out larger at slow than at fast, which is the direction that vco_buffer
wants.

Because an integrator rails in a DC operating point without oscillation, the level node is
pre-charged at start. A 150 uA mirror drives a diode of the sink's width and length while the
settle timer of attempt 2 is low, and a transmission gate (8 um NMOS and 16 um PMOS) joins the
diode to level. A PMOS in series with the pre-charge mirror cuts its 150 uA once settle rises, so
it costs no running current.

The varactor bias no longer comes from a divider on vdd_vco. The 16 uA replica current runs into
an rppd resistor to vss, so the center node is 16 uA times R and needs no slow filter. The
first cut's 6 pF hold capacitor and its 10 MHz pole are gone. The resistor as run puts center at
0.526 V at typical, 0.503 V at slow and 0.544 V at fast, against 0.48 of vdd_vco (0.576, 0.547 and
0.605 V) in the first cut, which moved the lock points. About 181 um of length would give 0.576 V
at typical. The bank is the first cut's capbank, not attempt 2's.

Devices
-------

Devices not listed (the pairs, the tank wire loads, the coupling caps, the gate resistors and the
varactors) keep the first cut's sizes. The first cut's xboost_source, xboost_diode, xrtop and
xrbottom are removed.

================  ========================  ===============================  ==================================================
Instance          Type                      Size                             Reason
================  ========================  ===============================  ==================================================
xdiode            sg13_lv_pmos              1.2 um / 1 um, 1 finger          10 uA of ibias, 1 um like every mirror on ibias
xref_source       sg13_lv_pmos              2.4 um / 1 um, 1 finger          20 uA reference into level
xlevel_hold       cap_cmim                  57.5 um by 57.5 um (5 pF)        integrator, sets the loop crossover near 1.7 MHz
xboost_sink       sg13_lv_nmos              12 um / 2 um, 6 fingers          sink gate on level, 2 um for low drain conductance
xtail_diode       sg13_lv_pmos              120 um / 0.5 um, 12 fingers      tail gate settles within 10 ns of a start
xtail             sg13_lv_pmos              1440 um / 0.5 um, 144 fingers    twelve times the diode, reach for band 15 at slow
xtail_follow      cap_cmim                  115 um by 115 um (20 pF)         holds the tail gate to vdd_vco at 50 MHz, best case only
xdet_bias_source  sg13_lv_pmos              1.2 um / 1 um, 1 finger          10 uA into the rectifiers' replica
xdet_replica      sg13_lv_nmos              2 um / 0.5 um, 1 finger          sets 5 uA in each rectifier at rest
xdet_rp, xdet_rn  rppd                      0.5 um by 190 um (100 kOhm)      bias the rectifier gates, 5 ns with the divider
xdet_cp, xdet_cn  cap_cmim                  4 um by 4 um                     upper arm of the divider from the tank
xdet_gp, xdet_gn  cap_cmim                  4 um by 4 um                     lower arm, half the tank swing at the gate
xdet_p, xdet_n    sg13_lv_nmos              1 um / 0.5 um, 1 finger          square-law rectifiers into level
xpre_enable       sg13_lv_pmos              20 um / 0.13 um, 10 fingers      switches the pre-charge current off with settle
xpre_source       sg13_lv_pmos              18 um / 1 um, 15 fingers         150 uA, charges 5 pF in about 20 ns
xpre_diode        sg13_lv_nmos              12 um / 2 um, 1 finger           sink's density at 150 uA, so a 1.8 mA tail
xpre_pass_n       sg13_lv_nmos              8 um / 0.13 um, 4 fingers        pre-charge switch, not the limit on the charge
xpre_pass_p       sg13_lv_pmos              16 um / 0.13 um, 8 fingers       as xpre_pass_n, carries the charge near 0.8 V
xsettle_source    sg13_lv_pmos              0.6 um / 1 um, 1 finger          5 uA, as attempt 2
xsettle_leak      sg13_lv_nmos              0.15 um / 20 um, 1 finger        about 1 uA, as attempt 2
xsettle_cap       cap_cmim                  26 um by 26 um (1 pF)            releases about 140 ns after en
xsettle_invert_*  sg13_lv_pmos, nmos        1 um and 0.5 um / 0.13 um        drive the two switch gates
xsource           sg13_lv_pmos              1.92 um / 1 um, 2 fingers        16 uA replica current, as attempt 2
xrcenter          rppd                      1 um by 165 um (about 33 kOhm)   center at 0.526 V at typical, as run
xccenter          cap_cmim                  26 um by 26 um (1 pF)            holds center, 33 ns
xcbias            cap_cmim                  26 um by 26 um (1 pF)            holds replica_bias against the gates' 2f current
================  ========================  ===============================  ==================================================

The extra running current over the tail and its diode is 35 uA (reference, rectifier replica and
settle timer). The first cut's 100 uA boost stage and 120 uA divider are gone, so the candidate
draws 2.21 mA from vdd_vco at typical (band 8) against 3.44 mA for attempt 2. The added
capacitor area is about 5400 um2 of cap_cmim (level, settle, center and bias holds, dividers),
against 3970 um2 for the first cut's center capacitor that it replaces, and the tail's gate area
grows from 108 um2 to 720 um2 as in attempt 2.

Results
-------

Each corner's band and lock voltage were found as in the ripple bench (band search at the preset,
two runs behind the loop filter). The level node was started from the value of a longer run, so
that the loop had settled before the 30 ns settling window and the five ripple periods of the fit.
The ripple is 10 mV at 50 MHz, on one path alone for the path rows and on the whole supply through
1 Ohm for the spur rows.

================================================  ==============  ==============  ==============
Figure (scratch, schematic)                       Typical         Slow            Fast
================================================  ==============  ==============  ==============
Band, lock voltage                                8, 0.593 V      3, 0.557 V      14, 0.574 V
Swing at the lock point (V, peak to peak a side)  0.908           0.850           0.785
Current from vdd_vco (mA)                         2.21            2.58            1.52
Voltage across the tail (V)                       0.225           0.109           0.417
Tail source-gate voltage (V)                      0.485           0.520           0.431
Tail path (MHz/V at deg)                          171 at -161     248 at -178     188 at -157
Varactor bias path (MHz/V at deg)                 11.6 at 69      10.1 at 82      14.5 at 92
Whole supply on the tank (MHz/V at deg)           167 at -164     246 at 180      180 at -162
Spur of the tank phase (dBc)                      -35.6           -32.2           -34.9
Whole supply on clk_out (MHz/V at deg)            210 at -180     429 at 166      212 at -176
Spur on clk_out (dBc)                             -33.5           -27.3           -33.5
Tail node ripple, whole supply (mV)               3.16            6.52            2.99
Level node ripple, whole supply (mV)              0.073           0.129           0.076
replica_bias ripple, whole supply (mV)            1.03            1.67            0.82
================================================  ==============  ==============  ==============

The spur rows are still missed by 6 to 13 dB, and the aim of 30 MHz/V is missed by six to eight
times. The level node carries under 0.13 mV of ripple, so the loop adds nothing at 50 MHz. The
tail node follows 0.3 of the ripple at typical and fast although the tail is saturated there, so
headroom alone does not remove the tail path. The replica_bias node now follows 0.1 to 0.17 of the
ripple, which is more than attempt 2's filtered node but, as shown below, adds little.

Note that the split of the ripple bench, which this study copies, puts xdiode on the tail's
supply and xsource on the varactor's. With the candidate's unfiltered replica, rippling the tail
supply alone moves ibias against a quiet xsource, so the replica current and the varactor bias
move with it and land in the tail row. The whole-supply rows do not have this fault, and they are
the figures to compare.

Two changes on top of the candidate were run with the whole supply rippled, from the same bands,
lock voltages and settled levels:

================================================  ==============  ==============  ==============
Figure (scratch, schematic, whole supply)         Typical         Slow            Fast
================================================  ==============  ==============  ==============
20 pF from the tail gate to vdd_vco, tank         -39.7 dBc       -32.9 dBc       -40.7 dBc
Same, tank pushing (MHz/V at deg)                 103 at -178     227 at 177      92 at -175
Same, clk_out                                     -37.6 dBc       -28.0 dBc       -39.2 dBc
Same, tail node ripple (mV)                       2.02            6.16            1.55
Also 1000 um by 10 um MOS cap on the tail, tank   -39.1 dBc       -39.3 dBc       -29.0 dBc
Same, tank pushing (MHz/V at deg)                 111 at 179      108 at 119      354 at -177
Same, clk_out                                     -39.2 dBc       -34.7 dBc       -29.0 dBc
Same, tail node ripple (mV)                       0.085           2.73            0.56
================================================  ==============  ==============  ==============

The tail gate capacitor gains 4 to 6 dB at typical and fast and nothing at slow. The tail node
capacitor's runs are not trusted at any corner. The angle at slow (119 degrees) and the fast
figure suggest that the node had not settled within the 30 ns before the fit, as the note on the
tail gate's settling found for this capacitor, and such a drift also corrupts the typical fit.

To find what carries the rest, the candidate with the 20 pF tail gate capacitor was split once
more, with a group of devices on a quiet supply and every other device on the rippled one (tank
phase, no source resistance):

==================================================  ==================  ==================
Devices rippled (scratch, schematic)                Typical             Fast
==================================================  ==================  ==================
Every device but xsource                            104 MHz/V at -172   not run
xtail, xtail_diode and the tail gate capacitor      104 MHz/V at -172   94 MHz/V at -169
Every device but those three                        9.5 MHz/V at 84     10.6 MHz/V at 105
==================================================  ==================  ==================

The tail, its diode and the gate capacitor carry nearly all of the pushing at typical and fast,
and the rest of the core (mirrors, rectifiers, pre-charge and the varactor bias on the whole
supply) adds about 10 MHz/V in quadrature. The replica's mirror therefore does no harm when it
moves with xdiode, as it does on the real pin.


Swing at the band ends
----------------------

Band 0 at 0.85 V and band 15 at 0.30 V were run for 400 ns from the settled level. Edges are the
rising crossings over the last 100 ns.

================================  ==================  ==================  ==================  ==================
Figure (scratch, schematic)       Slow, band 0        Slow, band 15       Fast, band 0        Fast, band 15
================================  ==================  ==================  ==================  ==================
Frequency (GHz)                   6.529               6.018               6.826               6.333
Swing (V, peak to peak a side)    0.872               0.785               0.786               0.780
Rising edges, tank / clk_out      653 / 653           601 / 602           682 / 683           633 / 634
Current from vdd_vco (mA)         2.55                2.64                1.38                1.56
Voltage across the tail (V)       0.109               0.105               0.430               0.414
================================  ==================  ==================  ==================  ==================

Every band end keeps every clk_out edge (the one-edge differences are the window's ends), and the
swing spread over the four cases is 0.78 to 0.87 V, against 0.27 to 1.18 V for the fixed-ratio
tails of attempt 2. At slow the loop raises the tail to 2.6 mA and the tail is left with about
0.11 V, so at slow it is still close to triode. At slow, band 15's level was still moving by
1.7 mV in the last 100 ns of the run.

Start and settling
------------------

Two runs from discharged nodes (the startup bench's ramps, band 8, en at 20 ns, 500 ns, 3.125 ps
steps) gave the start and the settling of the filtered nodes. The fast corner was not run.

==================================================  ======================  ======================
Figure (scratch, schematic)                         Typical                 Slow
==================================================  ======================  ======================
Oscillation seen (differential peak over 0.5 V)     under 80 ns             under 130 ns
Swing within 10% of its final value                 253 ns                  263 ns
Settle crosses 0.5 V (pre-charge released)          139 ns                  149 ns
level at 280, 380 and 480 ns after en (V)           0.613, 0.632, 0.641     0.792, 0.839, 0.862
center at 280, 380 and 480 ns after en (V)          0.505, 0.524, 0.526     0.484, 0.501, 0.503
Every filtered node within 1 mV                     not by 480 ns           not by 480 ns
==================================================  ======================  ======================

The pre-charge does its job (level reaches 0.557 V within 80 ns of en at typical), but it aims at
the sink's gate for 150 uA, while the loop settles at 0.644 V at typical and 0.87 V at slow. The
loop then closes the gap with its own time constant of about 100 ns, so level is still 3 to 8 mV
from its final value 480 ns after en, and the 0.5 us wait is missed at both corners. The center
node also creeps by 2 mV between 380 and 480 ns after en, which follows the bias block's slow
tail rather than its own 33 ns pole.

Loop stability
--------------

A 0.5 uA step drawn from level at 200 ns (typical, band 8 at 0.576 V, settled start) moved level
by 9.4 mV and the differential peak by 21 mV, with no overshoot and a single time constant of
about 99 ns. The loop therefore behaves as a single pole with a phase margin near 90 degrees and a
crossover near 1.6 MHz, which agrees with 53 uA/V of rectifier gain on 5 pF. An offset of 0.5 uA in
the rectifier currents moves the swing by 2.3%.

Tried and failed
----------------

==================================================  ==================================================================
Change (scratch, schematic)                         Result
==================================================  ==================================================================
30 uA pre-charge into a 2.4 um diode, 8 uA           start 80 to 180 ns after en, level not settled at 380 ns, and at
reference (first cut of the loop)                    slow 210 of 313 clk_out edges while the loop was still rising
Divider of 4 um over 5 um (larger target swing)      swing 1.01 V at typical, 2.68 mA, tail headroom down to 0.15 V
Level hold cut to 2.5 pF with that divider           level still moving 480 ns after en at typical and slow
Tail and diode doubled (2880 um / 0.5 um)            tail path 197, 255 and 226 MHz/V at typical, slow and fast
Tail and diode doubled at 1 um (2880 um / 1 um)      tail path 137, 261 and 151 MHz/V at typical, slow and fast
10 pF cap_cmim from the tail gate to vdd_vco         tail path 122, 233 and 124 MHz/V at typical, slow and fast
20 pF cap_cmim from the tail gate to vdd_vco         tail path 105, 228 and 99 MHz/V at typical, slow and fast
==================================================  ==================================================================

The tail path rows of this table come from the ripple bench's split, so they hold the replica's
share described above. The wider tail lowered the tail's source-gate voltage by about 50 mV at the
same current but made the path worse at 0.5 um, because its larger gate followed vdd_vco less
well. A capacitor that ties the tail gate to vdd_vco (as in the note on the tail
gate's following at ripple) takes out about 40% of the path at typical and half of it at fast,
and the tail node's ripple falls from 3.1 to 2.0 mV at typical. It does nothing at slow, where the
tail with 0.11 V across it is the limit. The cap runs on the settled level of the candidate, with
every other device unchanged.

The tail's own current was then read in the split deck with only the tail, its diode and the
20 pF gate capacitor rippled:

==================================================  ==============  ==============
Figure (scratch, schematic, 10 mV on the tail)      Typical         Fast
==================================================  ==============  ==============
Tail source-gate ripple (mV)                        0.19            0.20
Tail source-drain ripple (mV)                       8.0             8.5
Tail current, mean (mA)                             1.99            1.36
Tail current ripple (uA peak)                       11.6            7.4
Tank common mode ripple (mV)                        0.94            0.72
==================================================  ==============  ==============

With the gate held, the tail current still moves by 0.55% for 10 mV, and about 90 MHz/mA turns
that into the 100 MHz/V above. The 0.2 mV on the gate accounts for about a third of it at 20 mS
of transconductance, and the rest comes through the drain. The 0.5 um tail has only about 1 kOhm
of output resistance at 2 mA, even with 0.22 to 0.42 V across it. The aim of 30 MHz/V needs the
tail current to move by under about 3.3 uA for 10 mV, so about three times the output resistance
with the gate held as well as now.

Longer tails were then run in the same deck, with only the tail, its diode and a 40 pF gate
capacitor (163 um by 163 um cap_cmim) rippled. They start from the candidate's settled level, so
the loop had not re-settled for the new tails, and their swing and current were not read.

==================================================  ==============  ==============  ==============
Tail and diode, 40 pF gate capacitor                Typical         Slow            Fast
==================================================  ==============  ==============  ==============
1440 um / 1 um and 120 um / 1 um (MHz/V at deg)     80 at -169      225 at -180     32 at -152
2880 um / 1 um and 240 um / 1 um (MHz/V at deg)     99 at -164      not run         85 at -157
1440 um / 2 um and 120 um / 2 um (MHz/V at deg)     128 at -168     215 at -176     18 at -91
==================================================  ==============  ==============  ==============

The 1 um tail at its first cut's width comes close to the aim at fast (32 MHz/V), and the 2 um
tail meets it there (18 MHz/V), but both are no better at slow and the 2 um tail is worse at
typical, where its larger source-gate voltage eats the headroom. Output resistance helps only
where the tail has the headroom to use it, so the tail node itself (the pairs' source, about 0.98 V
at typical and 1.03 V at slow) must come down before a longer tail can pay off.

Best case
---------

The best case of the study is the candidate with xtail_follow, the 20 pF gate capacitor. Its
figures, all scratch runs of the schematic, are collected here from the tables above. The swing,
start and loop rows were run without xtail_follow, which does not change the operating point.

==================================================  ==============  ==============  ==============
Figure                                              Typical         Slow            Fast
==================================================  ==============  ==============  ==============
Tail alone (MHz/V at deg)                           104 at -172     228 at 180      94 at -169
Spur of the tank phase, whole supply (dBc)          -39.7           -32.9           -40.7
Spur on clk_out, whole supply (dBc)                 -37.6           -28.0           -39.2
Swing, band 0 and band 15 (V)                       not run         0.872, 0.785    0.786, 0.780
Lost clk_out edges at the band ends                 not run         none            none
Swing within 10% after en                           253 ns          263 ns          not run
Every filtered node within 1 mV after en            over 480 ns     over 480 ns     not run
Loop step, time constant (no overshoot)             99 ns           not run         not run
Current from vdd_vco at the lock point (mA)         2.21            2.58            1.52
==================================================  ==============  ==============  ==============

The tail alone at slow is the ripple bench's split (with the replica's share), the others are the
tail, its diode and the capacitor alone. Against attempt 2 (3.44 mA), the running current falls by
about 1.2 mA at typical. Against the first cut, the cap_cmim area grows by about 14600 um2 (5400 um2 of holds and
dividers plus 13200 um2 for xtail_follow, less the first cut's 3970 um2).

What is left
------------

The amplitude loop settles the swing question of the note on the third attempt. It keeps
0.78 to 0.91 V at every corner and band end with no lost clk_out edge, and it leaves the tail
0.22 V at typical and 0.42 V at fast. It does not settle the spur, and it brings a start-up that
misses the 0.5 us wait. Before the next build:

* The tail needs about three times its output resistance with its gate held to vdd_vco, and the
  headroom to keep it. A 1 to 2 um tail with a 40 pF gate capacitor does it at fast only. The
  tail node must come down at typical and slow first, for example by wider PMOS pairs (which
  moves the bands) or a lower swing target at slow. The 40 pF gate capacitor alone takes about
  26600 um2 of cap_cmim, so a MOS capacitor should be tried there (the gate is driven, so its
  leakage does no harm). The 1 um tail at twice the width with a 20 pF gate capacitor gave
  116 MHz/V at fast and a singular matrix at typical in the split deck.
* At slow the tail keeps only 0.11 V at 2.6 mA, so the loop's target at slow must come down
  towards the 0.78 V that band 15 needs, or the pairs' source-gate voltage must fall. The
  rectifiers' target rises from fast to slow by about 10%, which is more than vco_buffer needs.
* The pre-charge must aim at the loop's own settled level, for example by a replica of the
  sink at each corner's expected current, or the loop must be faster. With a 100 ns loop the
  level node needs about 450 ns to come within 1 mV from a 90 mV error. A faster loop raises its
  gain at 50 MHz (0.03 now), which the level ripple row shows is still harmless.
* The varactor bias now carries 0.8 to 1.7 mV of the ripple through the replica's mirror, 10 to
  15 MHz/V. A cap from ibias to vdd_vco or a cascode on xsource should hold it.
* The benches start from a DC operating point, in which an integrating loop rails. The
  oscillator, ripple and kick runs need level started from a settled value, or the core needs
  a start state that the operating point reaches, before any sign-off run can read this core.
* Noise of the rectifiers inside the 1.6 MHz loop and the model bench's jitter were not run.
