Kick set step of 2.5 ps
=======================

The kick set (``kicks.extract_set``) keeps its maximum step of 2 ps for its static runs and its
kick run. A step of 2.5 ps for both saves about 15% of a kick set's CPU, but at the fast corner
``ppv.consistent`` refused a vtune kick in each of the three 2.5 ps runs, so the benches would
stop. At typical and slow the record's rms, the tank's third and sixth harmonics and the
sign-independent step of vtune and vdd_vco moved outside the spread of the 2 ps runs. No code was
changed.

Runs
----

Every run is on the schematic. A scratch script outside the project called ``kicks.extract_set``
of commit 28c0d4a (branch wt-kicks) with a ``spice.Corner`` set up as a bench run is, the header
and cell netlist of the CI run of f28651c, and the model bench's three pins (vtune, vdd_vco and
the tank). The band and tune level are those of that CI run's kick deck:

=========  ====  ==============
Corner     Band  vtune (V)
=========  ====  ==============
typical    7     0.49795
slow       4     0.503303
fast       8     0.593405
=========  ====  ==============

The divider is replaced by its input capacitance as in note 250, so the 2 ps runs here are not
the CI run's decks. The script replaced the step of every run of the set and moved the first kick
by 0.3 and 0.6 of a cycle of the static runs' frequency. The four static runs of one corner and
step were run once and served the three kick runs of that corner and step, since they do not
depend on the first kick. Two runs were made at a time on the shared machine with ngspice 45 on
one thread.

The figures below are read in the order of ``extract_set``. The raw mean is the mean of a pin's
record steps before the kick signs are applied, in fs. "Core" is the frequency of the kick
record, and "referred" is that frequency referred to the 2 ps grid by ``oscillator.referred``.

Stopped runs
------------

``ppv.consistent`` refused one kick in these runs, so a bench would have stopped:

=========  ======  ==========  =======  ========================================
Corner     Step    First kick  Pin      Kick refused (Hz/V)
=========  ======  ==========  =======  ========================================
slow       2 ps    +0.3        vdd_vco  phase 0.041, 5.4e8 off against 9.2e8 rms
slow       2.5 ps  +0.6        vtune    phase 0.128, -1.4e8 off against 2.8e8 rms
fast       2.5 ps  0           vtune    phase 0.063, -1.8e8 off against 3.4e8 rms
fast       2.5 ps  +0.3        vtune    phase 0.070, -1.9e8 off against 3.3e8 rms
fast       2.5 ps  +0.6        vtune    phase 0.161, 1.9e8 off against 3.3e8 rms
=========  ======  ==========  =======  ========================================

The slow run at 2 ps and +0.3 stops as it did in note 212. At fast the 2.5 ps records were fitted
to 2.06 to 2.11 fs rms against 1.44 to 1.48 fs at 2 ps, and every 2.5 ps run lost a vtune kick
between phases 0.06 and 0.16. The three 2 ps runs at fast all finished.

CPU
---

CPU of the kick run and of the four static runs, user and system, two runs at a time:

=========  ==================  ==================  ===========  ===========  ==============
Corner     Kick run, 2 ps (s)  Kick run, 2.5 ps    Static,      Static,      Points of the
                               (s)                 2 ps (s)     2.5 ps (s)   kick run
=========  ==================  ==================  ===========  ===========  ==============
typical    186 to 193          159 to 163          39.0         33.3         199238, 159532
slow       189 to 220          152 to 157          39.1         31.2         199195, 159490
fast       199 to 210          168 to 172 (stop)   48.5         44.7         199388, 159654
=========  ==================  ==================  ===========  ===========  ==============

A 2.5 ps set takes 20% fewer points and saves 33 to 36 s of CPU a set at typical and 36 to 42 s
at fast (where its kick run ends and the fit then stops). At slow the 2 ps runs spread from 228
to 259 s with the machine's load, against 183 to 188 s. Over the 12 kick sets of a CI run that is
about 8 CPU minutes.

Figures
-------

The tables give the range of the 2 ps runs and of the 2.5 ps runs that finished. "apart" marks a
figure whose two ranges do not overlap. With three runs a side, a fourth run from the same spread
falls outside the first three's range half of the time, so a single mark means little. A figure
that is apart at every corner by more than its 2 ps range is an effect of the step.

Typical:

==========================  ========  =========  ==========  ===========  ==========
Figure                      2 ps low  2 ps high  2.5 ps low  2.5 ps high  apart
==========================  ========  =========  ==========  ===========  ==========
core (GHz)                  6.394004  6.394006   6.392066    6.392070     yes
record rms (fs)             0.67      0.70       0.96        0.96         yes
vtune mean (MHz/V)          166.69    174.24     169.40      170.70
vtune h1 (MHz/V)            5.48      6.12       2.39        6.34
vtune h2 (MHz/V)            357.08    371.61     360.94      368.00
vtune h3 (MHz/V)            2.27      8.83       1.87        6.95
vtune h4 (MHz/V)            52.14     68.62      53.68       59.26
vtune h5 (MHz/V)            6.09      7.33       7.65        14.28        yes
vtune h6 (MHz/V)            11.34     22.74      17.34       43.22
vtune residual (%)          1.95      2.91       2.17        4.52
vtune settled (cycles)      79        inf        78          inf
vtune against static (%)    -3.32     1.06       -1.60       -0.84
vtune raw mean (fs)         3.63      4.77       8.71        9.83         yes
vdd_vco mean (MHz/V)        -459.71   -455.59    -463.57     -459.41
vdd_vco h1 (MHz/V)          3.25      22.36      8.10        19.67
vdd_vco h2 (MHz/V)          1420.09   1426.83    1420.53     1430.89
vdd_vco h3 (MHz/V)          22.30     45.10      13.14       39.82
vdd_vco h4 (MHz/V)          222.53    256.67     233.82      265.45
vdd_vco h5 (MHz/V)          34.61     78.39      27.93       83.04
vdd_vco h6 (MHz/V)          57.08     107.83     73.49       105.53
vdd_vco residual (%)        8.46      8.84       6.87        8.66
vdd_vco settled (cycles)    inf       inf        inf         inf
vdd_vco against static (%)  -3.36     -2.49      -2.46       -1.58        yes
vdd_vco raw mean (fs)       7.56      9.22       10.73       14.06        yes
tank mean (GHz/A)           -26.45    -23.57     -24.98      -22.46
tank h1 (GHz/A)             134.44    137.69     133.40      138.61
tank h2 (GHz/A)             28.71     29.80      29.07       29.99
tank h3 (GHz/A)             8.95      9.35       10.23       12.02        yes
tank h4 (GHz/A)             1.72      3.80       2.13        4.46
tank h5 (GHz/A)             3.60      6.17       3.77        13.08
tank h6 (GHz/A)             3.04      3.65       8.00        9.17         yes
tank residual (%)           2.03      4.16       2.54        4.69
tank settled (cycles)       58        132        107         118
tank raw mean (fs)          -10.15    15.19      -3.76       22.67
core referred (GHz)         6.394004  6.394006   6.394000    6.394003     yes
==========================  ========  =========  ==========  ===========  ==========

Slow, where the 2 ps run at +0.3 and the 2.5 ps run at +0.6 stopped:

==========================  ========  =========  ==========  ===========  ==========
Figure                      2 ps low  2 ps high  2.5 ps low  2.5 ps high  apart
==========================  ========  =========  ==========  ===========  ==========
core (GHz)                  6.395530  6.395530   6.393590    6.393590     yes
record rms (fs)             0.22      0.25       0.32        0.32         yes
vtune mean (MHz/V)          211.04    214.68     210.52      212.36
vtune h1 (MHz/V)            2.96      7.65       5.42        8.42
vtune h2 (MHz/V)            266.67    269.29     266.85      272.63
vtune h3 (MHz/V)            3.29      8.93       3.00        8.87
vtune residual (%)          1.39      4.52       4.19        4.35
vtune settled (cycles)      134       inf        135         142
vtune against static (%)    -2.14     -0.45      -2.28       -1.43
vtune raw mean (fs)         3.67      5.74       8.43        10.60        yes
vdd_vco mean (MHz/V)        -305.12   -283.75    -292.30     -287.92
vdd_vco h1 (MHz/V)          13.71     47.51      18.32       52.67
vdd_vco h2 (MHz/V)          1295.30   1314.20    1268.31     1309.26
vdd_vco h3 (MHz/V)          7.04      51.91      13.86       55.45
vdd_vco residual (%)        12.36     16.48      13.91       15.66
vdd_vco settled (cycles)    inf       inf        inf         inf
vdd_vco against static (%)  -19.18    -13.09     -17.90      -16.65
vdd_vco raw mean (fs)       4.60      5.60       8.08        9.29         yes
tank mean (GHz/A)           -12.53    -10.82     -11.77      -9.34
tank h1 (GHz/A)             166.23    168.91     165.42      167.49
tank h2 (GHz/A)             18.76     19.00      17.38       20.00
tank h3 (GHz/A)             2.30      2.67       3.55        5.98         yes
tank residual (%)           0.41      3.04       0.49        1.95
tank settled (cycles)       16        102        16          79
tank raw mean (fs)          -11.38    16.98      -5.15       4.76
core referred (GHz)         6.395530  6.395530   6.395524    6.395524     yes
==========================  ========  =========  ==========  ===========  ==========

At fast every 2.5 ps run stopped. The three 2 ps runs read the vtune mean at 144.0 to 148.2 MHz/V
(-7.2 to -4.5% against static), the vdd_vco mean at -596.1 to -579.6 MHz/V, the vtune residual at
6.5 to 24.4% and the record's rms at 1.44 to 1.48 fs.

What moves with the step
------------------------

The means, the errors against the static runs, the residuals and the largest harmonics of every
pin lie within or next to the 2 ps range at typical and slow. These figures moved as they do when
the first kick moves. The following figures moved with the step at typical and
slow, and the record's rms at fast as well:

* The record's rms rose from 0.67 to 0.70 fs to 0.96 fs at typical, from 0.22 to 0.25 fs to
  0.32 fs at slow and from 1.44 to 1.48 fs to 2.06 to 2.11 fs at fast.
* The raw mean of vtune doubled (3.6 to 4.8 fs to 8.7 to 9.8 fs at typical, 3.7 to 5.7 fs to 8.4
  to 10.6 fs at slow), and that of vdd_vco rose by about half. Note 212 found the same growth
  from 1.5 to 3 ps.
* The tank's sixth harmonic rose from 3.0 to 3.7 GHz/A to 8.0 to 9.2 GHz/A at typical, and its
  third from 9.0 to 9.4 GHz/A to 10.2 to 12.0 GHz/A. At slow, where three harmonics are fitted,
  the third rose from 2.3 to 2.7 GHz/A to 3.6 to 6.0 GHz/A. The model bench weighs the core's
  device noise by all of the tank's harmonics.

Referred to the 2 ps grid, the 2.5 ps core frequency lies within 6 kHz of the 2 ps one, and the
pin-driven gain from the static runs' early window within 0.1 MHz/V, so the "apart" mark of the
referred frequency is the referral's own error. The tank levels over a cycle
before the first kick, which the model bench's noise runs hold, moved by 0.35 mV at typical and
0.20 mV at slow. These would not have stopped the change. A version of ``kicks.py`` that ran both
kinds of run at ``oscillator.TANK_STEP`` and referred the early static frequencies and the core's
frequency to the 2 ps grid was written and passed its unit tests, but it was not kept.

Decision
--------

The step stays at 2 ps (``oscillator.KICK_STEP``). At 2.5 ps the fast corner's kick set stopped in
every run, and several figures left the 2 ps spread at typical and slow. If you try a coarser
kick set again, you must run the fast corner first and read the record's rms and the tank's higher
harmonics, because they show the step before the means do.

Not run
-------

The loop and ripple benches' two-pin decks and the model bench itself were not run at either step,
and no bench or CI run was made. The stopped runs give no figures. The 2.5 ps runs' figures were
checked against the 2 ps runs of this note only, not against note 212's runs, whose decks hold the
divider.
