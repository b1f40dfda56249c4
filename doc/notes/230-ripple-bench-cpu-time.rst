CPU time of the ripple bench
============================

The ripple bench has a budget of 10 CPU minutes a corner. It finds the band and the lock voltage,
ripples each supply path of vco_core alone and then the whole vdd_vco pin, and predicts the spur
from the kick set's PPV. The bench prints each step's CPU time as a progress line
(``ripple: step ... took N s CPU``), which counts the ngspice runs that the step waited for.

Runs left out
-------------

The bench ran a 14 ns level run with vtune held at the pin at the lock voltage. Its frequency was
only printed and handed to the kick set, which spaces its kicks by its own static runs with vtune
driven 30 mV either side of the lock voltage and uses the given frequency for a progress line only.
Those static runs give the pin-driven frequency over the same 8 to 14 ns window (the loop bench
reads them the same way), so the level run was removed. With this cut alone (commit 22fc01e) the
bench printed every figure exactly as the baseline did at typical and at fast, and the pin-driven
frequency agreed to the 0.1 MHz printed.

The lock voltage came from two level runs behind the loop filter, 60 mV below and above the
preset. The band search has already run the chosen band at the preset with the same deck, so the
bench now takes that run as one point and makes one level run 60 mV toward the target. The pair of
points lies closer to the lock point, so the straight line is nearer the curve there. The table
compares both estimates with the parabola through all three runs of the baselines.

==========  ================  ================  ==============  =================
Corner      Two level runs    Preset and one    Parabola        Move of the cut
==========  ================  ================  ==============  =================
Typical     0.49774 V         0.49788 V         0.49806 V       +0.14 mV
Slow        0.50307 V         0.50303 V         0.50300 V       -0.04 mV
Fast        0.59408 V         0.59348 V         0.59337 V       -0.60 mV
==========  ================  ================  ==============  =================

Results
-------

Every run was ``signoff sim signoff/pll.toml ripple --corner C`` on the schematic, timed with
/usr/bin/time. The baselines ran on commit ee3984b (only the progress lines added to 464ca6a), and
the cut ran on the tree of commit 61b8ed8, which holds both cuts. Other work kept the load average
at 8 to 13 on the 8 cores throughout, so the same unchanged step took up to 20% more or less CPU
time from one run to the next (the kick set at typical took 279 s and then 231 s). The saving is
best judged from the runs left out.

=====================  ==========  ==========  ==========  ==========  ==========  ==========
Step (CPU s)           Typical     Typical     Slow        Slow        Fast        Fast
                       before      after       before      after       before      after
=====================  ==========  ==========  ==========  ==========  ==========  ==========
Band search            35          38          33          36          38          40
Lock voltage           18          9           17          10          18          11
Pin-driven run         9           none        8           none        9           none
Tail path              51          55          46          46          61          53
Varactor path          55          56          49          47          61          59
Ripple transient       54          59          56          53          60          55
Kick set               279         231         270         223         242         250
Whole bench (user)     500         446         477         413         487         467
=====================  ==========  ==========  ==========  ==========  ==========  ==========

Figures before and after:

==============================  ====================  ====================  ====================
Figure                          Typical               Slow                  Fast
==============================  ====================  ====================  ====================
spur_measured_dbc               -25.919, -25.920      -27.196, -27.197      -24.861, -24.859
spur_predicted_dbc              -26.728, -26.672      -30.679, -30.682      -24.546, -24.611
prediction_error_db             -0.8087, -0.7522      -3.4831, -3.4855      0.3144, 0.2479
spur_tank_dbc                   -27.166, -27.167      -32.344, -32.345      -25.292, -25.292
pushing_tail (MHz/V at deg)     454.57 at -171.00,    251.05 at -171.72,    561.43 at -171.07,
                                454.60 at -170.99     251.03 at -171.73     561.54 at -171.06
pushing_varactor                47.623 at 80.608,     44.819 at 83.043,     55.202 at 82.070,
                                47.599 at 80.589      44.814 at 83.042      55.247 at 81.957
pushing_whole                   505.21 at 170.29,     436.29 at 162.42,     570.51 at 176.88,
                                505.17 at 170.30      436.26 at 162.42      570.59 at 176.87
ppv_supply_mean_mhz_per_v       -460.40, -463.36      -292.31, -292.21      -591.47, -587.05
ppv_tune_mean_mhz_per_v         170.62, 169.34        211.63, 211.63        147.77, 154.90
ppv_supply_residual_pct         6.951, 7.310          14.357, 14.356        5.915, 4.514
ppv_tune_residual_pct           10.423, 9.467         1.2726, 1.2429        18.314, 15.782
ripple_pin_mv                   9.9542, 9.9542        9.9407, 9.9407        9.9596, 9.9596
ripple_vtune_mv                 1.2372, 1.2374        1.4651, 1.4652        1.0807, 1.0766
band                            7                     4                     8
lock_voltage_v                  0.49774, 0.49788      0.50307, 0.50303      0.59408, 0.59348
carrier_ghz                     6.3970, 6.3971        6.3958, 6.3958        6.3988, 6.3987
==============================  ====================  ====================  ====================

The ripple transients move by less than 0.1% with the lock voltage. The kick set's figures move
more, and they move as much for lock voltages that no cut produces. The bench's kick set was run
alone (scratch script calling the same extraction on the baseline's netlists) at one more lock
voltage a corner:

==========================  ==============  ================  ================  ================
Corner, lock voltage        Shift           ppv_supply_mean   ppv_tune_mean     spur_predicted
==========================  ==============  ================  ================  ================
Typical, 0.497602 V         -0.14 mV        -465.51           167.55            -26.632
Typical, 0.497742 V         baseline        -460.40           170.62            -26.728
Typical, 0.497880 V         cut, +0.14 mV   -463.36           169.34            -26.672
Fast, 0.593480 V            cut, -0.60 mV   -587.05           154.90            -24.611
Fast, 0.594080 V            baseline        -591.47           147.77            -24.546
Fast, 0.594380 V            +0.30 mV        -593.67           157.76            -24.514
==========================  ==============  ================  ================  ================

spur_predicted_dbc of the two extra runs is computed from their supply mean as the bench does. At
typical neither mean follows the lock voltage in order, and the run 0.14 mV below the baseline
moves spur_predicted_dbc further (0.096 dB) than the cut does. At fast the vtune mean does not
follow it in order either, while the supply mean moves by about 1.2% a mV. These shifts lie well
inside the 0.3 to 0.7 mV by which the two-run estimate misses the parabola, so the PPV figures
carry that much uncertainty from the lock point anyway. The cut's moves of spur_predicted_dbc (at
most 0.065 dB) lie within it, and none of the three spur rows changes its verdict.

What was not cut
----------------

The three ripple transients take 3 ps steps, which at 6.4 GHz is the 50 steps a cycle that the
Kit and tool notes (section ngspice) ask of a frequency run, so the step stays. Their 15 ns settle
could not be shortened either. Fit windows that start earlier in the baseline transients move the
varactor path from 47.6 MHz/V (15 ns) to 42.3 MHz/V (12 ns) at typical, because the run has not
settled at 15 ns.

The cause is the start of the ripple at its peak. The operating point is solved with the supply
10 mV high, and the center node (0.48 of the supply behind 2.5 kOhm and 6 pF, about 15 ns) then
has to fall to its steady ripple. By that divider and pole it starts about 4.6 mV away, against
about 1 mV of steady ripple, and the phase fit reads part of the decay as ripple. The bench's
comment on the start phase names a 60 ns filter, which belonged to the withdrawn rework of the
core. Scratch runs of the baseline's three ripple decks at typical and slow (commit ee3984b), run
to 215 ns with the ripple started at -12 deg, where the center node starts on its steady ripple,
settle to these figures in fit windows from 40 to 115 ns:

==========================  ====================  ====================
Figure, settled             Typical               Slow
==========================  ====================  ====================
Varactor path               40.0 at 75.3 deg      39.0 at 80.1 deg
Tail path                   454.6 at -171.1 deg   251.7 at -172.7 deg
spur_measured_dbc           -25.967               -27.235
spur_tank_dbc               -27.191               -32.370
==========================  ====================  ====================

The varactor path that the bench prints is therefore 15 to 19% above its settled value, while the
tail path and both spurs lie within 0.3% and 0.05 dB of theirs. Started at -12 deg, the varactor
path still needs about 40 ns of settle at slow to come within 2%, because the mean frequency
drifts by about 0.15 MHz from 20 to 60 ns after the start. A start at -12 deg with a longer settle
would correct the varactor figure, but it moves a printed figure and costs time, so it is not part
of this change.

KLU was tried for the tail path's deck (30 ns at typical). It took 15.1 s against 14.8 s with the
default solver, because the time goes into the device models, so the default solver stays.

What is left
------------

The two cuts leave out two of the bench's 14 ns level runs, about 17 to 18 s a corner by the
baselines' own run times, or a tenth of the steps that belong to this bench (176 to 187 s before).
The three transients (about 160 s) stay as they are for the reasons above. The kick set takes
about half of the bench (223 to 279 s), and the band search 33 to 40 s. In this bench the kick
set's two static runs of vdd_vco feed only its progress line that compares the PPV mean with the
static pushing.
