Cost of the kick set
====================

``kicks.extract_set`` reads the PPV of the oscillator's pins from one transient of interleaved
triangular kicks, 16 a pin and 20 ps wide, after two static runs of each driven pin. The static
runs of vtune (26 ns) set the period by which the kicks are spaced, and the runs of vdd_vco
(14 ns) give the pushing that the kick set is checked against. The kicks start at 36 ns, follow
each other by 32 cycles after a vtune kick, 64 after a vdd_vco kick and 24 after a tank kick,
and every pin has one probe kick with 160 quiet cycles after it. The run ends 32 cycles after the
last kick's gap and steps at 2 ps at most.

The CI run of f28651c (schematic) ran the kick set 12 times: in the loop, model and ripple
benches at three corners and in the model bench once more at three corners for the planted fault
loop_filter_one_plate. The benches printed 254 to 321 s of CPU for it, 3413 s in all, or 57 CPU
minutes. This note measures where that time goes and how much of it the extraction's accuracy
needs. Nothing in the product was changed.

Runs
----

Every run in this note is on the schematic. The decks are the model bench's kick deck
(``kicks.sp``, three pins, 48 kicks in 398 ns) and its four static decks from the CI run of
f28651c at typical and slow, copied to a scratch folder outside the project and run there with
ngspice 45, one thread, two runs at a time on the shared machine. Variants were made from these
decks as follows.

* The tune level moved by +5 uV and -5 uV in the kick deck only.
* The first kick moved by 0.3 and 0.6 of a cycle, which moves every kick by the same time.
* Maximum steps of 1.5 and 3 ps. The static decks were run again at the same step, and the kicks
  were placed by ``kicks.schedule`` from the frequency of those static runs, exactly as the bench
  does.
* The first kick at 24 ns in place of 36 ns.
* A gap of 32 cycles after each vdd_vco kick in place of 64.

Every variant was run at typical. At slow the tune level, the first kick, the 1.5 ps step and
the shorter gap were run.

Every table was read by a scratch script that calls ``ppv.record_steps``, ``ppv.consistent``,
``ppv.fit``, ``kicks.covered_harmonics`` and ``kicks.settling`` of f28651c in the order of
``extract_set``. On the CI tables of typical and slow it gives exactly the figures that the bench
printed. A rerun of the unchanged typical deck agreed with the CI table within 3e-6 MHz/V on
every figure.

Where the time goes
-------------------

The typical kick deck, rerun with ``rusage all`` after the transient:

==========================================  ====================================
Quantity                                    Value
==========================================  ====================================
simulated span                              397.6 ns, 2542 cycles
accepted points                             199238 (78.4 a cycle), 5 rejected
points at the 2 ps maximum                  198484 (99.6%)
shorter steps at the kicks' corners         729 (15 a kick)
shorter steps at start-up                   24
Newton iterations                           621006 (3.12 a point)
CPU of the transient                        250 s user
CPU a point                                 1.26 ms
device load share of the analysis time      224 of 251 s (89%)
points before the first kick (0 to 36 ns)   18023 (9.0%)
points after the last kick                  4309 (2.2%), 32-cycle tail 1.3%
four static runs                            47 s user
==========================================  ====================================

The step is set by the maximum and not by the truncation error, and the kicks' corners add only
0.4% of the points. The cost is therefore the number of simulated cycles times about 78 points
and 99 ms of CPU a cycle, nearly all of it in the device models. Of the 2280 cycles from the
first kick to the last gap, the vdd_vco kicks' gaps and probe take 1120 (49%), the vtune kicks'
640 (28%) and the tank kicks' 520 (23%). The static runs are 16% of the kick set.

The extraction's own noise
--------------------------

Runs that should give the same PPV differ by much more than the record's fit error (0.7 fs rms).
The table gives the typical figures of the CI deck and of the four perturbed runs at 2 ps, and the
spread is the largest minus the smallest of those five. The rows h1 to h6 are the magnitudes of
the harmonics, and the tank's figures are in GHz/A.

==========================  =======  =======  =======  ==========  ==========  ======
Figure                      CI       +5 uV    -5 uV    +0.3 cycle  +0.6 cycle  spread
==========================  =======  =======  =======  ==========  ==========  ======
vtune mean (MHz/V)          171.80   170.85   173.35   165.27      171.32      8.08
vtune h1 (MHz/V)            7.55     6.54     7.42     7.86        4.15        3.72
vtune h2 (MHz/V)            357.44   357.84   356.78   370.95      356.75      14.20
vtune h3 (MHz/V)            7.97     8.11     8.23     2.30        5.99        5.93
vtune h4 (MHz/V)            69.19    68.37    70.13    49.78       51.75       20.35
vtune h5 (MHz/V)            4.72     5.90     4.34     8.43        8.10        4.09
vtune h6 (MHz/V)            10.19    11.10    9.90     21.69       24.65       14.75
vtune residual (%)          3.49     3.52     2.71     1.28        4.88        3.60
vtune against static (%)    -0.36    -0.91    0.54     -4.14       -0.63       4.69
vdd_vco mean (MHz/V)        -463.19  -462.45  -462.28  -459.84     -455.99     7.20
vdd_vco h1 (MHz/V)          3.69     3.88     4.16     21.57       10.22       17.88
vdd_vco h2 (MHz/V)          1425.35  1425.08  1426.28  1426.98     1420.74     6.24
vdd_vco h3 (MHz/V)          23.85    24.31    22.97    33.58       43.51       20.53
vdd_vco h4 (MHz/V)          257.48   257.79   256.79   244.19      224.67      33.12
vdd_vco h5 (MHz/V)          75.89    75.41    76.71    36.50       75.11       40.21
vdd_vco h6 (MHz/V)          55.00    54.03    56.13    108.72      94.87       54.68
vdd_vco residual (%)        9.61     9.75     8.78     9.36        6.54        3.20
vdd_vco against static (%)  -1.76    -1.91    -1.95    -2.47       -3.28       1.53
tank mean (GHz/A)           -24.05   -24.36   -24.08   -22.36      -26.03      3.68
tank h1 (GHz/A)             134.21   134.29   134.12   136.44      138.04      3.92
tank h2 (GHz/A)             29.54    29.56    29.48    29.07       28.14       1.41
tank h3 (GHz/A)             9.68     9.67     9.64     9.32        9.16        0.53
tank h4 (GHz/A)             3.04     3.02     3.16     3.69        1.78        1.92
tank h5 (GHz/A)             3.62     3.52     3.71     3.61        7.15        3.63
tank h6 (GHz/A)             4.57     4.30     4.34     5.15        3.08        2.07
tank residual (%)           1.53     1.87     2.06     2.31        3.89        2.35
record rms (fs)             0.73     0.73     0.71     0.72        0.71        0.03
==========================  =======  =======  =======  ==========  ==========  ======

Moving the tune level by 5 uV changes the tank's frequency by about 1 kHz, which moves no kick
by a measurable phase, yet it moved the vtune mean by up to 1.6 MHz/V. Moving every kick by a
fraction of a cycle changed the figures several times more: the vtune mean by 3.8%, the vdd_vco
mean by 1.6% and the small harmonics by a factor of two. The kicks then fall on other phases and
on another grid of time steps. With 13 coefficients fitted to 16 kicks a pin, an error of a few
percent on one kick can pass straight into the harmonics, which is the likely cause. The residuals at the next kick moved by
3.6, 3.2 and 2.4 points for vtune, vdd_vco and the tank. A residual gate of 2% can therefore not
be judged from one run of this deck, and neither can a cut that moves a figure by less than the
spread.

At slow the bench fits 3 harmonics a pin, because the kicks' phases leave a wider gap. The
tune level moved by 5 uV changed no figure by more than 0.6 MHz/V, but the first kick moved by
0.3 or 0.6 of a cycle moved the vdd_vco mean from -283.4 to -301.3 and -305.4 MHz/V, its first
and third harmonics from about 50 to between 8 and 16 MHz/V, and its error against the static
pushing from -19.3% to -14.2 and -13.0%. In the run moved by 0.3 of a cycle ``ppv.consistent``
refused one vdd_vco kick, so the bench would have stopped. The spread below is again taken over
the five 2 ps runs, and the other columns are the 1.5 ps runs of the next section and the
shorter vdd_vco gap of the section after it.

==========================  =======  =======  =======  ==========  ==========  =======  ============  =======  ======
Figure                      CI       +5 uV    -5 uV    +0.3 cycle  +0.6 cycle  1.5 ps   1.5 ps, +0.3  gap 32   spread
==========================  =======  =======  =======  ==========  ==========  =======  ============  =======  ======
vtune mean (MHz/V)          211.04   211.09   211.05   211.78      214.70      212.48   212.98        213.39   3.66
vtune h1 (MHz/V)            7.71     7.71     7.69     4.18        3.02        8.64     4.67          7.24     4.69
vtune h2 (MHz/V)            269.38   269.41   269.39   268.29      266.72      268.78   268.01        269.34   2.69
vtune h3 (MHz/V)            8.93     8.87     8.98     2.67        3.41        1.50     3.92          7.42     6.31
vtune residual (%)          4.46     4.52     4.50     6.78        1.44        2.33     6.52          3.49     5.34
vtune against static (%)    -2.14    -2.12    -2.13    -1.80       -0.44       -1.54    -1.31         -1.05    1.70
vdd_vco mean (MHz/V)        -283.40  -283.68  -283.14  -301.33     -305.42     -304.72  -319.28       -290.01  22.29
vdd_vco h1 (MHz/V)          48.15    47.64    48.69    15.73       14.41       6.74     38.96         32.71    34.28
vdd_vco h2 (MHz/V)          1314.73  1314.27  1315.20  1291.70     1295.72     1284.69  1271.60       1302.13  23.49
vdd_vco h3 (MHz/V)          52.58    52.06    53.09    10.50       7.75        6.44     32.45         33.78    45.34
vdd_vco residual (%)        16.50    16.50    16.52    14.75       12.31       14.30    14.58         18.01    4.21
vdd_vco against static (%)  -19.28   -19.20   -19.36   -14.17      -13.01      -13.28   -9.14         -17.40   6.35
tank mean (GHz/A)           -12.52   -12.50   -12.54   -9.20       -10.84      -11.47   -10.08        -13.55   3.35
tank h1 (GHz/A)             166.26   166.26   166.26   168.69      168.89      167.14   168.39        166.05   2.64
tank h2 (GHz/A)             18.76    18.77    18.76    18.72       18.99       18.82    18.21         18.63    0.27
tank h3 (GHz/A)             2.34     2.33     2.34     2.00        2.65        3.33     2.73          2.35     0.65
tank residual (%)           0.43     0.42     0.43     1.08        3.05        1.19     0.76          0.50     2.63
record rms (fs)             0.25     0.25     0.25     0.23        0.23        0.23     0.20          0.22     0.03
==========================  =======  =======  =======  ==========  ==========  =======  ============  =======  ======

Time step
---------

Trapezoidal integration lowers an LC tank's frequency by a share of (w h)^2/12, with w = 2 pi f
and h the step. The static runs at each step give the centre frequency that places the kicks:

=========  =======================  ======================  ======================
Step (ps)  centre, typical (GHz)    shift against 2 ps      (w h)^2/12 against 2 ps
=========  =======================  ======================  ======================
1.5        6.395453                 +1.502 MHz              +1.505 MHz
2          6.393951                 0                       0
3          6.389668                 -4.283 MHz              -4.300 MHz
=========  =======================  ======================  ======================

The shift at 2 ps itself is -3.44 MHz, so the frequency of a vanishing step is 6.39739 GHz at
typical, and 3.44 MHz of the 6.05 MHz by which the model bench's kick set found the core below
its given frequency comes from the step. A kick run at one step needs static runs at the same
step, because an error of 4.3 MHz slips the last kicks by 1.5 cycles. A first 3 ps run, placed
from the 2 ps static runs, was refused by ``kicks.covered_harmonics`` with a gap of 0.52 cycles
between kick phases.

The kick transient at typical at each step, with its four static runs:

=========  ==========  ==============  ==========  ==========  ===============
Step (ps)  points      Newton          kick run    static      figures
                       iterations      CPU (s)     CPU (s)
=========  ==========  ==============  ==========  ==========  ===============
1.5        265496      803890          307, 327    63          within the
                                                               2 ps range
2          199238      621006          237 to 251  47          reference
3          133041      467655          186         40          refused by
                                                               ppv.consistent
=========  ==========  ==============  ==========  ==========  ===============

The figures of the 1.5 and 3 ps runs, of the cuts of the next section and the range of the five
2 ps runs of the noise table (typical):

==========================  ========  =========  =======  ============  =======  =======  =======
Figure                      2 ps low  2 ps high  1.5 ps   1.5 ps, +0.3  3 ps     24 ns    gap 32
==========================  ========  =========  =======  ============  =======  =======  =======
vtune mean (MHz/V)          165.27    173.35     169.14   168.90        201.37   167.12   175.30
vtune h1 (MHz/V)            4.15      7.86       4.09     3.32          9.36     10.71    5.28
vtune h2 (MHz/V)            356.75    370.95     364.92   360.99        345.59   368.88   354.75
vtune h3 (MHz/V)            2.30      8.23       5.51     1.65          10.42    6.73     5.86
vtune h4 (MHz/V)            49.78     70.13      50.68    54.98         48.79    65.59    69.40
vtune h5 (MHz/V)            4.34      8.43       4.90     3.73          32.82    8.29     0.84
vtune h6 (MHz/V)            9.90      24.65      16.91    19.15         47.15    19.61    14.31
vtune residual (%)          1.28      4.88       1.93     1.26          41.24    5.20     2.22
vtune against static (%)    -4.14     0.54       -1.99    -2.13         17.20    -3.07    1.67
vdd_vco mean (MHz/V)        -463.19   -455.99    -461.91  -459.32       -459.29  -462.72  -459.16
vdd_vco h1 (MHz/V)          3.69      21.57      3.27     6.68          22.99    13.51    3.87
vdd_vco h2 (MHz/V)          1420.74   1426.98    1425.96  1424.47       1419.79  1423.92  1425.77
vdd_vco h3 (MHz/V)          22.97     43.51      26.41    22.18         12.31    28.93    23.33
vdd_vco h4 (MHz/V)          224.67    257.79     243.33   242.43        204.64   261.08   250.38
vdd_vco h5 (MHz/V)          36.50     76.71      72.27    57.89         67.18    23.04    80.30
vdd_vco h6 (MHz/V)          54.03     108.72     91.73    80.04         68.29    50.73    63.23
vdd_vco residual (%)        6.54      9.75       8.70     9.25          25.40    7.70     9.23
vdd_vco against static (%)  -3.28     -1.76      -2.10    -2.65         -2.37    -1.86    -2.61
tank mean (GHz/A)           -26.03    -22.36     -25.14   -22.14        -17.79   -22.35   -23.51
tank h1 (GHz/A)             134.12    138.04     134.92   135.89        129.95   135.24   134.33
tank h2 (GHz/A)             28.14     29.56      29.20    29.73         26.35    29.72    30.75
tank h3 (GHz/A)             9.16      9.68       10.41    9.71          19.74    9.47     9.14
tank h4 (GHz/A)             1.78      3.69       3.11     3.88          10.88    3.01     3.38
tank h5 (GHz/A)             3.52      7.15       2.78     1.25          10.93    6.51     4.32
tank h6 (GHz/A)             3.08      5.15       1.83     1.12          26.82    4.42     4.16
tank residual (%)           1.53      3.89       2.33     2.38          13.55    4.55     1.76
record rms (fs)             0.71      0.73       0.52     0.52          1.67     0.72     0.69
==========================  ========  =========  =======  ============  =======  =======  =======

At 3 ps the kick set is not usable. The vtune mean reads 17% above its static gain, the
residuals read 41, 25 and 14%, and ``ppv.consistent`` refuses the vtune and tank kicks, so the
bench would stop. The mean of each pin's raw steps, which the kick signs should cancel, grows
with the step: it is 1.7, 3.9 and 14.2 fs for vtune and 3.0, 9.2 and 19.2 fs for
vdd_vco at 1.5, 2 and 3 ps, against steps of about 40 and 110 fs. Correcting every crossing and
kick time for the trapezoidal lag of its own steps moved no mean by more than 0.2 MHz/V at 1.5 and
2 ps and 1.7 MHz/V at 3 ps. Cubic in place of linear interpolation of the crossings cut the
record's rms from 0.73 to 0.44 fs at 2 ps and from 1.67 to 1.02 fs at 3 ps, and moved no mean by
more than 0.3 and 1.2 MHz/V. The 3 ps error therefore does not come from reading the record but
from the simulated response to the kicks.

At typical, the means, the largest harmonics (second and fourth of vtune and vdd_vco, first and
second of the tank) and the residuals of the two 1.5 ps runs lie within the range of the five
2 ps runs, or within 0.3 GHz/A of it for the tank. Only harmonics under 8% of a pin's largest one
fall outside, by up to 2.3 GHz/A or 1 MHz/V, and the tank's fifth and sixth harmonics read about
half. The 2 ps step therefore sits within the extraction's noise of the finer run at typical,
with a range taken from five runs only. At slow one 1.5 ps run reads the vdd_vco mean at
-304.7 MHz/V, inside the 2 ps range of -305.4 to -283.1 MHz/V, and the other at -319.3 MHz/V,
so any effect of the step on that mean is hidden in a spread of 8%. The slow corner's -19.3%
against the static pushing in the CI run is one draw from that spread, since the other 2 ps runs
read -13.0 to -19.4%.

A 3 ps step would save 25% of the Newton iterations and about 60 s of CPU of a kick set, or
about 12 CPU minutes over the 12 kick sets of a CI run, at the cost of a kick set that stops.

Other cuts
----------

The time is spent in simulated cycles at a fixed cost a cycle, so only fewer cycles save CPU.

* The gap after each vdd_vco kick cut from 64 to 32 cycles (``GAPS`` changed in the scratch
  script only) removed 480 cycles: 161708 points, 504180 iterations and 188 s of CPU, 19% fewer
  than the 2 ps runs, and 161665 points and 193 s at slow. At typical every figure lay within
  the 2 ps range or within 4 MHz/V (1.2 GHz/A) of it, the vtune mean at 175.3 MHz/V against
  165.3 to 173.4 MHz/V. The vdd_vco residual read 9.2% at typical, within its range, because it
  is set by a late tail that the longer gap does not wait out (it never settled within 1% in any
  typical run). At slow it read 18.0% against 12.3 to 16.5%, and the tank's mean sat 1 GHz/A
  outside its range, while every other figure lay within it.
* The first kick at 24 ns in place of 36 ns saved 6000 points (3%). The tank's residual read
  4.6% against 1.5 to 3.9% and the vdd_vco fifth harmonic 23 against 37 to 77 MHz/V. The move
  also shifts every kick by 0.73 of a cycle, so this cut is not separated from the kick phase.
* The 32-cycle tail after the last kick holds 1.3% of the points and is needed for the last
  kick's step. It was not cut.
* The four static runs take 47 s at typical, 16% of the kick set. They were not cut.
* Reading the crossings with cubic interpolation or correcting them for the trapezoidal lag costs
  nothing in simulation, but moved no figure beyond the spread (see the time step section).

What to build next
------------------

The kick set costs what its cycles cost, so you can only save CPU by simulating fewer cycles or
by giving the same cycles more kicks.

* Keep the 2 ps maximum step for the kick run and its static runs. A coarser step must never be
  used for one without the other, and 3 ps makes the bench stop.
* Cut the gap after each vdd_vco kick from 64 to 32 cycles in ``kicks.GAPS``. This saved 19% of
  the kick run's points, 46 to 62 s of CPU a kick set, or about 10 CPU minutes over the 12 kick
  sets of a CI run, and moved no figure by much more than the spread at typical and slow.
  It must still be run at fast and in the two-pin decks of the loop and ripple benches.
* Make the extraction's noise smaller before the residual of pending item ppv-kick-residual is
  judged against its 2% limit, because one run cannot resolve a residual to better than about 3
  points. The fit has 13 coefficients from 16 kicks a pin. More kicks a pin at shorter gaps keep
  the cycle count and give the fit room to average, and a second probe kick a pin gives the
  residual a second reading. Either one must be checked with runs whose first kick is moved by a
  fraction of a cycle, as in this note, since a change within that spread shows nothing.
* Read the slow corner's vdd_vco figures with care. Its mean moved by 8% with the kick phase
  alone, so the -19.3% against the static pushing in the CI run is not a property of the core.

Not run
-------

The fast corner was not run, and at slow neither 3 ps nor the 24 ns start was run. The loop and
ripple benches' kick decks (two pins, 32 kicks) were not run, and the figures here are from the
model bench's three-pin deck only. No bench and no CI run was made with any change, and every
cut above exists only as a scratch deck. A step of 2.5 ps, ``trtol=1`` and other integration
options were not run, since 99.6% of the points already sit at the maximum step and the
truncation control acts only at the kicks. The static runs, the
kick count, the number of harmonics, the oscillator bench's buffer, clock-tree load and divider
(whose devices are evaluated at every point) were not changed. The mechanism behind the growth of
the sign-independent step with the time step was not found.
