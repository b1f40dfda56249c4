Oscillator runs from a settled start
====================================

Every oscillator run of the band search, the tuning points, the model's window, the hold and the
ripple bench's lock runs used to start from the start-up kick of the tank and last 14 ns, and the
frequency was read from 8 to 14 ns. The first 8 ns let the tank and the core's bias settle. A run
at a tune level that the bench has already run, or that lies between two such levels, now starts
from the settled node voltages of those runs, lasts 6 ns and is read from 2 to 6 ns. The vco
bench's staircase starts each band after the first from the settled first level of the band
before, so its first level lasts 5 ns in place of 14 ns.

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

``blocks.tank_run`` keeps the settled starts of the bench's own runs by corner, core supply, tune
path (behind the filter, or driven at the pin) and tune level. A run at a level that was run
before, between two levels, or up to 70 mV beyond the nearest two starts from them, interpolated
node by node. Every other run starts from the kick and lasts 14 ns as before. Nothing is kept
beyond the bench's process. Runs with a stepped tune, the input-capacitance step, the divider
chain and the pushing runs at the other supplies start from the kick as before.

A level reached from another level needs the interpolation. A scratch run of band 8 at typical
that started at 0.696 V from the settled values of 0.576 V, with only vtune moved by the step,
read 0.34 MHz high from 3 to 9 ns. At the kick's phase vtune differs by 0.097 V between the two
levels, not by the 0.120 V of the step, because its ripple grows with the level.

Check against a run from the kick
---------------------------------

The first run from a settled start in a bench is run once more from the kick for 14 ns, and the
bench prints the difference and stops if it exceeds 0.5 MHz. The ripple bench printed -0.022 MHz
at typical (band 4), -0.069 MHz at slow (band 4) and +0.048 MHz at fast (band 12).

Long runs of band 7 at typical behind the filter (scratch, 40 ns) show that a settled start reads
at least as close to the settled frequency as the run from the kick.

==========  ==============  ==============  ================
Level (V)   from kick,      settled start,  long run,
            8-14 ns (GHz)   2-6 ns* (GHz)   24-30 ns (GHz)
==========  ==============  ==============  ================
0.379       6.379066        6.379217        6.379372
0.696       6.435331        6.435458        6.435411
0.850       6.459420        6.459696        6.459713
==========  ==============  ==============  ================

\* read over 2 to 6 ns of the scratch runs that lasted 9 ns.

At slow the frequency of a run from the kick peaks near 10 ns and falls by 0.2 MHz over the next
30 ns (band 4 at 0.52 V, held at the pin), so there the settled starts read lower than the runs
from the kick, again toward the long run.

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

The block steps, timed as CPU in a scratch driver that calls ``choose_band``, ``tuning_points``
and ``level_frequency`` at four window levels (0.30, 0.379, 0.80 and 0.85 V) with each tree's
code. The band search after includes the one check run.

=========  =================  ==================  ===============
Corner     band search (s)    four tuning         four window
                              points (s)          levels (s)
=========  =================  ==================  ===============
typical    36 to 35           36 to 25            40 to 28
slow       33 to 28           32 to 19            34 to 24
fast       38 to 31           40 to 24            53 to 30
=========  =================  ==================  ===============

The check run costs one run of 14 ns (about 10 s) once a bench, so the band search alone gains
little in a bench that makes no other settled run. Without it the search takes about 25 s at
typical.

In the ripple bench (``signoff sim signoff/pll.toml ripple --corner C``, before on 464ca6a, after
on 6fa1ac6 at typical and fast and on 141ae0c at slow) the band search, lock and direct runs took
the wall times below, read from the times of their files. The kick set and the three ripple
transients, none of which changed, take most of that bench, and the kick set alone read 247 and
223 s of CPU for the same runs at typical, which shows the load's spread. The whole bench's CPU
therefore did not fall measurably.

=========  ====================  ======================
Corner     search, lock and      whole bench, CPU (s)
           direct, wall (s)
=========  ====================  ======================
typical    73 to 61              459 to 436
slow       73 to 61              421 to 454
fast       87 to 55              486 to 495
=========  ====================  ======================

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

The block runs of the scratch driver moved by at most +0.29 MHz at typical (0.85 V), -0.27 MHz at
slow (0.607 V) and +0.71 MHz at fast (0.725 V), and every search chose the same band. A long run
of band 8 at 0.725 V at fast read 6.420733 GHz from 8 to 14 ns and 6.421297 GHz from 24 to 30 ns,
still rising, against 6.421416 GHz from a settled start, so the move at fast is the creep that the
runs from the kick left out.

The ripple bench chose the same band at every corner. Its lock voltage moved by -5 uV at typical,
+0.2 mV at slow and -2.4 mV at fast, where the upper lock run (0.665 V) now starts from settled
values and read 1.0 MHz higher (6.412423 GHz). A long run of that deck read 6.412127 GHz from 34 to
40 ns, still rising, against 6.411463 GHz from 8 to 14 ns, so the settled start lies 0.30 MHz
above the long run where the run from the kick lay 0.66 MHz under it. Every figure that follows
from the lock voltage moved with it.

==========================  ==========  ==========  ==========
Figure                      typical     slow        fast
==========================  ==========  ==========  ==========
spur_measured_dbc           +0.0002     +0.002      +0.004
spur_predicted_dbc          +0.007      +0.011      -0.019
prediction_error_db         +0.007      +0.009      -0.023
pushing_whole_mhz_per_v     +0.013      +0.10       +0.26
ppv_supply_mean_mhz_per_v   -0.39       -0.39       +1.3
ppv_tune_mean_mhz_per_v     -0.11       +0.17       +8.0
ppv_supply_residual_pct     +0.51       -0.06       +1.8
ppv_tune_residual_pct       -0.29       -0.05       -9.7
lock_voltage_v              -0.000005   +0.0002     -0.0024
==========================  ==========  ==========  ==========

Left as it was
--------------

The kick set was not changed. Its static runs drive vtune at the pin 30 mV either side of the lock
point, levels that no earlier run of the loop or model bench makes, so they have no settled start
without an extra run, and the first kick comes after 36 of the 316 ns of the kick run. Its figures
also move far more than a shorter wait could be judged by: in the ripple bench a lock voltage
5 uV away moved the supply PPV's residual by 0.5 point at typical, and one 2.4 mV away moved the
tune PPV's mean by 5% and its residual from 18.3 to 8.6% at fast.

The divider chain (26 ns), the input-capacitance step (19 ns), the pushing runs at the other
supplies and the first run at each new supply or tune path still start from the kick. In the vco
bench the four short dwells and the last one (8 ns) follow the creep after each step of vtune and
were kept, as was the separate run of the lock band. The vco bench therefore gains 20 to 31%, not
the 40% aimed at.

Other callers
-------------

The model bench's window runs and the hold's runs go through ``level_frequency`` and
``band_frequency``, so they start from settled values without a change. The ripple bench's three
transients of 115 ns build their own decks with ``oscillator.netlist`` and settle for 15 ns. They
could pass ``start=blocks.STARTS.estimate(blocks.Starts.key(corner, corner.vdd, "filter"), volts,
band)`` after the lock runs and settle for less, but the ripple's own start at its peak then needs
a comparison of its own. The noise runs of the tail current add a current source to the deck and
the loop bench's transistor runs use the analog top, so neither can take these starts as they are.
