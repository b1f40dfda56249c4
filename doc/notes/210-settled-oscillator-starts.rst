Oscillator runs from a settled start
====================================

Every oscillator run of the band search, the tuning points, the model's window, the hold and the
ripple bench's lock runs starts from the start-up kick of the tank and lasts 14 ns, and the
frequency is read from 8 to 14 ns. The first 8 ns let the tank and the core's bias settle. A run
at a tune level that an earlier run of the same bench had, in any band, now starts from the
settled node voltages of that earlier run, lasts 6 ns and is read from 2 to 6 ns. In the band
search this applies to every band after the first, and in the hold to every band that its walk
tries after the first at each supply and temperature. The vco bench's staircase starts each band
after the first from the settled first level of the band before, so its first level lasts 5 ns in
place of 14 ns.

Slow nodes
----------

Every run in this note is on the schematics. The scratch runs used the oscillator bench deck of
``oscillator.netlist`` with the code of 464ca6a or 6fa1ac6, and they lie under the run folder of
this work, outside the project. A scratch run of 60 ns of band 8 at typical, 0.576 V behind the loop filter, gave the cycle means
below. The frequency from 8 to 14 ns read 0.13 MHz under the frequency from 40 to 46 ns.

======================  ============  ============  ===============================
Node                    at 1 ns (V)   settled (V)   settled within
======================  ============  ============  ===============================
tank common mode        0.5212        0.5186        4 ns
xcore.tail              1.0511        1.0455        6 ns
xcore.tail_gate         0.5737        0.5779        6 ns
xcore.replica_bias      1.0905        1.0841        0.8 mV left at 6 ns, then 20 ns
xcore.gate_p            1.0657        1.0838        3 ns
xcore.gate_n            1.1218        1.0842        3 ns
xbuffer.in_n            0.6515        0.5952        2 mV left at 14 ns
xbuffer.in_p            0.5915        0.5944        10 ns
xbank.plate_n0          1.2156        1.2000        4 ns
vtune (behind R3)       0.6203        0.5768        3 ns
xcore.center            0.6055        0.6053        moves by under 0.5 mV
======================  ============  ============  ===============================

The center node is left to the operating point, because the oscillation moves it by under
0.5 mV, and its DC value then follows the core supply of each run.

Starting from settled values
----------------------------

The operating point treats the coil as a short, so a tank difference of a tenth of the
differential peak starts the coil near its peak current, as the loop bench's transistor run does.
Setting every slow node to its cycle mean did not work: the varactor gates and the buffer inputs
started 20 to 60 mV off, since their coupling capacitors then held the charge of a tank at its
mean and not at the kick's phase, and the frequency started 5 MHz high. The settled start
(``oscillator.sample_start``) therefore reads every node where the falling tank difference passes
a tenth of its peak, averaged over the crossings of the last 4 ns of a run. The bank's plates are
kept only for bits that the new band switches the same way.

``blocks.tank_run`` keeps the settled start of the first run at each tune level, by corner, core
supply and tune path (behind the filter, or driven at the pin). A later run at that level starts
from it, and every other run starts from the kick and lasts 14 ns as before. Nothing is kept
beyond the bench's process. Runs with a stepped tune, the input-capacitance step, the divider
chain and the kick set start from the kick as before.

Check against a run from the kick
---------------------------------

The first run from a settled start in a bench is run once more from the kick for 14 ns, and the
bench prints the difference and stops if it exceeds 0.5 MHz. The ripple bench printed -0.022 MHz
at typical (band 4), -0.069 MHz at slow (band 4) and +0.048 MHz at fast (band 12).

Starts between levels
---------------------

Runs at a level between two earlier levels, or up to 70 mV beyond the nearest two, were first
started from node voltages interpolated between those levels (commits 6fa1ac6 to 141ae0c), which
also cut the tuning points and the model's window. Interpolation is needed, because a start moved
to another level settles slowly. A scratch run of band 8 at typical that started at 0.696 V from
the settled values of 0.576 V, with only vtune moved by the step, read 0.34 MHz high from 3 to
9 ns. At the kick's phase vtune differs by 0.097 V between the two levels, not by the 0.120 V of
the step, because its ripple grows with the level.

Each interpolated run on its own read at least as close to the settled frequency as a run from the
kick (band 7 at typical behind the filter, scratch runs, long runs of 30 to 40 ns).

==========  ==============  ==============  ================
Level (V)   from kick,      settled start,  long run,
            8-14 ns (GHz)   2-6 ns* (GHz)   24-30 ns (GHz)
==========  ==============  ==============  ================
0.379       6.379066        6.379217        6.379372
0.696       6.435331        6.435458        6.435411
0.850       6.459420        6.459696        6.459713
==========  ==============  ==============  ================

\* read over 2 to 6 ns of the scratch runs that lasted 9 ns.

\* read over 2 to 6 ns of the scratch runs that lasted 9 ns.

The slopes between such a run and its neighbours from the kick did not keep that accuracy. The
model bench at typical on 141ae0c read window_gain_min_mhz_per_v 124.5 against 120.6 on 464ca6a.
The same pchip over the long runs' frequencies from 14 to 20 ns at 0.300, 0.379, 0.456 and
0.516 V gives 121.7, so the settled start at 0.379 V between two runs from the kick bent the slope
at the window's end by three times the old error. At fast the ripple bench's upper lock run
(0.665 V) read 1.0 MHz higher than from the kick and moved the lock voltage by -2.4 mV.
Interpolated starts were therefore taken out, and the tuning points, the window, the lock runs and
the hold's lock-voltage runs start from the kick as before.

CPU time
--------

The vco bench, ``signoff sim signoff/pll.toml vco --corner C`` on the schematic, before on
464ca6a and after on 6fa1ac6, user and system CPU from /usr/bin/time, two simulations at a time
on a shared machine:

=========  ==========  =========  =====
Corner     before (s)  after (s)  cut
=========  ==========  =========  =====
typical    313         216        31%
slow       295         206        30%
fast       290         231        20%
=========  ==========  =========  =====

The block steps of the model bench at typical, as the bench printed them (wall time of each
step, ``signoff sim signoff/pll.toml model --corner typical``, before on 464ca6a and after on
28ebf49, both run at once with other work on the machine):

==========================================  ==========  ==========
Step                                        before (s)  after (s)
==========================================  ==========  ==========
band search, 3 of 4 runs short after        45          30
tuning points                               65          47
divider latency and pump current            79          58
gain over the window                        42          35
PPV of vtune, vdd_vco and the tank          322         289
calibration hold, 22 oscillator runs        241         161
whole bench (CPU)                           886         806
==========================================  ==========  ==========

The steps that did not change ran 10 to 27% faster in the later run, because the machine was less
loaded, so the table overstates the saving. The simulated time of the oscillator runs is the
fairer measure. The band search took 46 ns in place of 56 ns (three runs of 6 ns and the check
run of 14 ns), and the hold 236 ns in place of 308 ns over its 22 runs. Over all the oscillator
runs of the bench that is 1159 ns in place of 1240 ns, or 7%.

In the ripple bench (``signoff sim signoff/pll.toml ripple --corner C``, before on 464ca6a, after
on 28ebf49) the band search, lock and direct runs took the wall times below, read from the times
of their files. The kick set and the three ripple transients, none of which changed, take most of
that bench, and the kick set alone read 247 and 223 s of CPU for the same runs at typical, which
shows the load's spread. The whole bench's CPU therefore did not fall measurably.

=========  ====================  ======================
Corner     search, lock and      whole bench, CPU (s)
           direct, wall (s)
=========  ====================  ======================
typical    73 to 71              459 to 440
slow       73 to 56              421 to 458
fast       87 to 58              486 to 485
=========  ====================  ======================

The check run costs one run of 14 ns once a bench, about as much as the three short runs of the
band search save, so the ripple bench gains nothing and the model bench gains in the hold.

Figures
-------

The band chosen, f_high_ghz and every figure of the band search's first band stay the same at every
corner, since band 0 of the vco bench and the first band of each search still start from the kick.
The vco bench moved by these amounts (after less before):

=============================  ==========  ==========  ==========
Figure                         typical     slow        fast
=============================  ==========  ==========  ==========
f_low_ghz                      +0.00028    +0.00005    +0.00063
f_high_ghz                     0           0           0
overlap_min_pct                -0.12       -0.03       -0.11
largest f_band move (MHz)      +0.42       +0.27       +1.2
lock_tune_v                    -0.0020     -0.0004     -0.0051
lock_gain_mhz_per_v            -0.90       -0.36       -2.1
vtune_input_lock_ff            -2.5        -3.1        +1.6
buffer_power_mw                -0.024      -0.094      -0.020
staircase_error_mhz            3.14 to     3.72 to     3.38 to
                               2.78        3.62        2.58
=============================  ==========  ==========  ==========

The intermediate levels of the staircase creep after each step of vtune, and the figures read from
them (lock_tune_v, the lock slope and the input capacitance at the lock segment) moved because the
first level now hands a more settled bias to the steps. staircase_error_mhz, the staircase against
a held run at the level nearest the lock point, fell at every corner, so these figures moved
toward the held runs. buffer_power_mw is read over 1.5 ns, and in a held run of band 4 at slow the
buffer current over successive 1.5 ns windows alternates between 4.65 and 4.73 mA, which is wider
than its move. A long held run of band 8 at 0.30 V at fast settled at 6.35492 GHz. The old first
level read 6.3544 GHz and the new one 6.3552 GHz.

The ripple bench printed the same figures as before at typical and fast, to the last printed digit
but for three that moved by at most 1e-4 at fast (the seed of note 211), and every figure at slow
came out the same. The loop bench was not run. The model bench at typical moved as follows, because
the tuning point at the preset is the band search's run of the lock band, which now starts settled
when it is not the first band of the search.

==============================  ==========  ==========
Figure                          before      after
==============================  ==========  ==========
lock_voltage_v                  0.4979      0.4980
lock_point_gain_mhz_per_v       181.9       181.6
calibration_residue_mhz         20.46       20.45
jitter_rms_ps                   3.056       3.064
supply_spur_model_dbc           -26.74      -26.68
calibration_hold_c              123.7       123.7
==============================  ==========  ==========

Every other figure of the model bench came out the same. The jitter and the supply spur follow
the kick set at a lock voltage 0.1 mV away, and the kick set moves by more than that for such a
step (see below).

Left as it was
--------------

The kick set was not changed. Its static runs drive vtune at the pin 30 mV either side of the lock
point, levels that no earlier run of the loop or model bench makes, so they have no settled start
without an extra run, and the first kick comes after 36 of the 316 ns of the kick run. Its figures
also move far more than a shorter wait could be judged by: in the ripple bench a lock voltage
5 uV away moved the supply PPV's residual by 0.5 point at typical, and one 2.4 mV away moved the
tune PPV's mean by 5% and its residual from 18.3 to 8.6% at fast.

The divider chain (26 ns), the input-capacitance step (19 ns), the tuning points, the pushing runs
and the model's window still start from the kick. In the vco bench the four short dwells and the
last one (8 ns) follow the creep after each step of vtune and were kept, as was the separate run
of the lock band. The vco bench therefore gains 20 to 31%, not the 40% aimed at, and the block runs
gain in the band search and the hold only.

Other callers
-------------

The model bench's hold goes through ``band_frequency`` and gains without a change. The ripple
bench's three transients of 115 ns build their own decks with ``oscillator.netlist`` and settle
for 15 ns. They could pass ``start=blocks.STARTS.estimate(blocks.Starts.key(corner, corner.vdd,
"filter"), volts, band)`` where a lock run had the same level, but their levels are the lock
voltage, which no earlier run has. The noise runs of the tail current add a current source to the
deck and the loop bench's transistor runs use the analog top, so neither can take these starts as
they are.
