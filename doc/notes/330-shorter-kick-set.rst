Shorter kick set
================

``kicks.extract_set`` now leaves 56 cycles after each vdd_vco kick in place of 64. The vtune
kicks keep 32 cycles and the tank kicks 24, every probe keeps its 160 quiet cycles, the first
kick stays at 36 ns and the step at 2 ps. A round of kicks, which is also the time between two
kicks of one pin, is 88 cycles in the loop and ripple benches' two-pin set (vtune, vdd_vco) and
112 cycles in the model bench's three-pin set (vtune, vdd_vco, tank), in place of 96 and 120.
This saves 6% of the two-pin run's points and 5% of the three-pin run's. A cut of the vdd_vco
gap to 32 cycles, which note 212 proposed, would have saved 19% of the three-pin run, but it moved
the vtune mean at fast and the vdd_vco mean of the two-pin set at typical by more than their
spread, so it was not kept.

Runs
----

Every run is on the schematic with the extracted capbank, with the kick code of commit df18ea6
(branch wt-kicks) and ``kicks.GAPS`` set by a scratch driver outside the project. The driver took
each corner's header and the ripple bench's cell netlist, which holds every cell of the
oscillator bench, from ``signoff sim signoff/pll.toml ripple --corner CORNER``, ran the
model bench's band search, tuning points and lock point once, and called ``kicks.extract_set``
with that band and lock voltage and ``lock.TARGET``, as the model bench (three pins) and the loop
bench (two pins) do:

=========  ====  ==========
Corner     Band  vtune (V)
=========  ====  ==========
typical    7     0.518788
slow       5     0.596334
fast       8     0.651182
=========  ====  ==========

The static runs do not depend on the kick schedule, so each corner's four static runs were made
once and handed to the later kick runs of that corner. Where a column says "+0.3" or "+0.6", the
first kick was moved by that share of a cycle, which moves every kick by the same time (note
212). ngspice 45 ran on one thread, two runs at a time, on a machine shared with other work.

Points and CPU
--------------

The points are the rows of the kick run's table, which do not depend on the machine's load. The
CPU is the kick run alone, user and system time, as the driver measured it. It moved by up to
15% between runs of the same cycle count with the load of the machine, so read the saving from
the points.

===================  ===========  =============  =============  ========================
Set                  vdd_vco gap  Cycles from    Points         Kick run CPU (s)
                                  0 to the end
===================  ===========  =============  =============  ========================
three pins           64 (before)  2542           199200-199351  218-253
three pins           56 (after)   2422           189825-189968  205-212
three pins           32           2062           161670-161790  175-195
two pins             64 (before)  2022           158409-158529  162-181
two pins             56 (after)   1902           149033-149140  165-189
two pins             32           1542           120914-120963  122-133
===================  ===========  =============  =============  ========================

The four static runs took 44 s at typical and 47 to 48 s at fast and are not changed. At about
1.26 ms a point (note 212) the new gap saves about 12 s of CPU in each set, or about 2 CPU
minutes over the nine kick sets of a CI run.

Figures
-------

Typical, three pins:

The spread is that of note 212's five runs at typical, the largest minus the smallest. "32"
is the rejected gap.

==========================  =======  =======  =======  =======  =======  ===========
Figure                      64       64       56       56       32       spread,
                            before   +0.3     after    +0.3              note 212
==========================  =======  =======  =======  =======  =======  ===========
vtune mean (MHz/V)          173.11   171.58   173.48   170.39   173.84   8.08
vtune against static (%)    -1.19    -2.06    -0.98    -2.74    -0.77    4.69
vtune residual (%)          1.57     1.49     1.84     2.24     1.95     3.60
vdd_vco mean (MHz/V)        -463.17  -459.87  -460.52  -454.87  -457.66  7.20
vdd_vco against static (%)  -2.25    -2.95    -2.81    -4.00    -3.41    1.53
vdd_vco residual (%)        9.13     8.91     9.97     8.96     9.84     3.20
tank mean (GHz/A)           -24.82   -22.82   -25.03   -22.33   -24.81   3.68
tank h1 (GHz/A)             134.53   136.11   134.67   136.39   134.25   3.92
tank h2 (GHz/A)             27.96    28.39    28.70    27.86    29.36    1.41
tank h3 (GHz/A)             9.19     9.08     9.17     9.27     8.94     0.53
tank h5 (GHz/A)             4.60     2.73     3.88     1.68     5.50     3.63
tank h6 (GHz/A)             4.08     4.33     4.28     4.02     4.50     2.07
tank residual (%)           2.48     3.37     1.43     3.24     1.05     2.35
record rms (fs)             0.64     0.64     0.65     0.64     0.63     0.03
==========================  =======  =======  =======  =======  =======  ===========

Every fit took six harmonics a pin. Against the old gap at the same first kick, every figure of
the new gap moved by less than the spread. The vdd_vco mean read 2.6 and 5.0 MHz/V less negative
in both pairs, so the new gap may lift it by about 1%, which the spread of 7.2 MHz/V can't
resolve.

Slow, three pins:

The spread is that of note 212's five runs at slow.

==========================  =======  =======  =======  ===========
Figure                      64       56       32       spread,
                            before   after             note 212
==========================  =======  =======  =======  ===========
vtune mean (MHz/V)          220.39   220.59   223.48   3.66
vtune against static (%)    -1.05    -0.95    0.34     1.70
vtune residual (%)          3.75     3.41     2.96     5.34
vdd_vco mean (MHz/V)        -332.39  -333.09  -332.34  22.29
vdd_vco against static (%)  -13.58   -13.40   -13.59   6.35
vdd_vco residual (%)        14.30    15.28    15.77    4.21
tank mean (GHz/A)           -13.75   -13.96   -14.86   3.35
tank h1 (GHz/A)             166.05   166.03   165.93   2.64
tank h2 (GHz/A)             17.49    17.42    17.30    0.27
tank h3 (GHz/A)             2.31     2.34     2.35     0.65
tank residual (%)           0.69     0.74     0.80     2.63
record rms (fs)             0.26     0.25     0.24     0.03
==========================  =======  =======  =======  ===========

Every fit took four harmonics a pin.

Fast, three pins:

The spread is that of the three runs with the old gap here (first kick at 0, +0.3 and +0.6 of a
cycle). Note 290 found 144.0 to 148.2 MHz/V for the vtune mean on the schematic bank.

==========================  =================  =======  ========================
Figure                      64, before         56       32
                            (0, +0.3, +0.6)    after    (0, +0.3, +0.6)
==========================  =================  =======  ========================
vtune mean (MHz/V)          150.46 to 152.48   152.15   159.05, 155.67, 124.83
vtune against static (%)    -2.42 to -1.11     -1.33    3.15, 0.95, -19.04
vtune residual (%)          8.83 to 15.75      15.48    9.85, 2.18, 37.90
vdd_vco mean (MHz/V)        -598.26 to -587.11 -585.81  -592.22, -594.75, -579.49
vdd_vco against static (%)  3.53 to 5.50       3.30     4.43, 4.88, 2.19
vdd_vco residual (%)        4.68 to 6.64       7.08     8.10, 7.88, 7.94
tank mean (GHz/A)           -32.79 to -26.16   -23.68   -18.98, -36.63, -22.37
tank h1 (GHz/A)             122.29 to 127.32   124.28   124.27, 122.52, 126.33
tank h2 (GHz/A)             36.36 to 36.68     38.10    38.97, 32.34, 39.68
tank h3 (GHz/A)             12.57 to 15.19     15.49
tank residual (%)           3.47 to 8.88       4.30     6.46, 2.02, 3.27
record rms (fs)             1.43 to 1.46       1.45     1.43, 1.43, 1.43
==========================  =================  =======  ========================

Every fit took five harmonics a pin. The new gap sits within or next to the old gap's range on
every figure. It lies outside by 1.3 MHz/V on the vdd_vco mean, 0.4 points on the vdd_vco
residual, 2.5 GHz/A on the tank's mean and 0.3 GHz/A on its third harmonic, each less than the
old gap's own range of that figure. The tank's second harmonic reads 1.4 GHz/A above a range
that three runs put at 0.3 GHz/A, and the rejected gap moved it by up to 4 GHz/A.

Two pins, at each corner:

The loop and ripple benches' set. At typical the old gap was run at 0, +0.3 and +0.6 of a cycle
and the new one at 0 and +0.3; at slow and fast each was run once.

==========================  ==================  ================  =======  =======  =======  =======
Figure                      typical, before     typical, after    slow     slow     fast     fast
                            (3 runs)            (2 runs)          before   after    before   after
==========================  ==================  ================  =======  =======  =======  =======
vtune mean (MHz/V)          171.08 to 173.54    172.93, 173.79    221.21   222.23   151.03   151.92
vtune against static (%)    -2.35 to -0.94      -1.29, -0.80      -0.68    -0.22    -2.05    -1.48
vtune residual (%)          5.48 to 10.92       5.67, 12.35       0.83     1.01     19.42    19.74
vdd_vco mean (MHz/V)        -465.67 to -462.35  -460.60, -467.28  -330.97  -329.33  -602.10  -596.94
vdd_vco against static (%)  -2.42 to -1.72      -2.79, -1.38      -13.95   -14.37   6.18     5.26
vdd_vco residual (%)        6.06 to 7.38        6.06, 7.19        12.85    12.99    5.73     5.13
record rms (fs)             0.64 to 0.68        0.64, 0.67        0.28     0.28     1.52     1.53
==========================  ==================  ================  =======  =======  =======  =======

Every change lies within note 212's spread at typical and slow (at fast within the three-pin
spread above). The vdd_vco residual is now read 56 cycles after the kick in place of 64 and did
not grow beyond its spread. At slow the old run fitted four harmonics to vdd_vco and the new one
five, as the kicks' phases fell.

Why the gap after vdd_vco stays long
------------------------------------

A vdd_vco gap of 32 cycles leaves 88 cycles between two kicks of a pin in the three-pin set and 64
in the two-pin set. In the two-pin set at typical, the vdd_vco mean then read -472.6 to -480.0 MHz/V
in three runs (0, +0.3 and +0.6 of a cycle) against -462.3 to -465.7 MHz/V with the old gap, about
12 MHz/V or 2.7% further out, more than the 7.2 MHz/V spread of note 212. The likely cause is the
supply kick's slow tail, which then reaches the pin's own next kick. In the three-pin set at fast
the vtune mean read 159.0, 155.7 and 124.8 MHz/V against 150.5 to 152.5 MHz/V with the old gap, and
its error against the static gain -19.0% in the +0.6 run. At typical and slow the three-pin set with
the 32-cycle gap stayed within the spread of note 212 on every figure in these runs.

A gap of 56 cycles gives the two-pin set a round of 88 cycles with 56 of them after the supply
kick, which kept every figure within the spread above. The three-pin set's round of 112 cycles
keeps the same 56 cycles after the supply kick.

Model bench
-----------

``signoff sim signoff/pll.toml model --corner typical`` on commit 5736001 (schematic with the
extracted capbank, with the hold of note 331) ran its kick set in 379 ns in place of 398 ns and
printed the same PPV figures as the scratch run with the new gap (vtune 173.5 MHz/V and -1.0%,
vdd_vco -460.5 MHz/V and -2.8%, residuals 1.84, 9.97 and 1.43%). The kick set with its static
runs took 261 s of CPU, the hold 111 s and the bench 639 s. It printed jitter_rms_ps 3.082,
against 3.077 in the CI run of 3c288f7, and calibration_hold_c 139.2 as before. No CI run was
made.

Not run
-------

Only the gap after vdd_vco was changed, and gaps between 32 and 56 cycles were not tried. A shorter
probe stretch, an earlier first kick and fewer kicks were not run. The first kick also sets the
stretch from which the model bench reads the tank's levels for its noise model, and 16 kicks a pin
are what six harmonics need. The new schedule was run with the first kick moved by 0.3 of a cycle at
typical only, in both sets, and once a set at slow and fast. The loop and ripple benches were not
run.
