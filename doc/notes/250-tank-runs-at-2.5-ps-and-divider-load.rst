Tank runs at 2.5 ps and the divider's load
==========================================

Every run of the oscillator bench that is read only for the tank's frequency or swing now steps at
2.5 ps at most (``oscillator.TANK_STEP``) in place of 2 ps, and its frequency is referred to the 2 ps
grid of the kick set (``oscillator.KICK_STEP``). These are the runs of ``blocks.settled_run``: the
band search, the tuning points, the pushing runs, the direct gain, the model's window, the hold, the
ripple bench's lock run and the refspur bench's direct runs. The trapezoidal rule lowers an LC
oscillator's frequency by (w h)^2 / 12 at step h, so the bench adds that shift back as

    f_2ps = f_h (1 + (2 pi f_h)^2 (h^2 - (2 ps)^2) / 12)

where h is the run's effective step over the measuring window, the square root of the
time-weighted mean of the squared steps (``oscillator.effective_step``). At 2.5 ps every step of
these runs sits at the maximum, so h is 2.5 ps within 0.01%.

In the same runs, and in the kick set's static and kick runs, the tspc_div2 instance is replaced by
a capacitor on clk_div (``cdivider_load``) that carries the divider's clk input capacitance at the
process corner. The kick set keeps its 2 ps step. The runs that read the divider keep it: the vco
bench, ``blocks.divider_chain``, the ripple bench's ripple transient, the loop's transistor deck
and the start-up run. The ripple bench's path transients, the varactor input run and the tail runs
of the noise model were left as they were.

``blocks.divider_chain`` now ends at 21 ns in place of 26 ns.

The vco bench already steps at 2.5 ps and needs no change. Its decks are the same as before.

How the runs were made
----------------------

The scratch runs below were made outside the project with decks written by the branch's
``oscillator.netlist``, the header and cell netlist of the CI run of commit f28651c (schematic) at
each corner, and ngspice 45 on one thread with the kit's four OSDI models loaded from a
``.spiceinit``. A rerun of the CI deck band8.sp of the model bench at typical gave 6.3812765 GHz,
the CI table's frequency within 50 Hz. Each run starts from the kick, lasts 14 ns and is read from
8 to 14 ns, the window of a level run. The filter drive holds vctl at the preset (0.48 vdd) behind
the loop filter. The pin drive holds vtune 30 mV either side of the preset, as ``direct_gain`` does.

Choice of step
--------------

The table gives each run's 2 ps frequency and how far the referred frequency of a coarser run lies
from it, in MHz, with the divider in place. For 3 and 4 ps both referrals are given, by the maximum
step and by the effective step.

=========  ====  ========  =========  ======  ======  =========  ======  =========
Corner     Band  Drive     2 ps       2.5 ps  3 ps    3 ps       4 ps    4 ps
                           (GHz)                      effective          effective
=========  ====  ========  =========  ======  ======  =========  ======  =========
typical    0     filter    6.594022   -0.014  -0.047  -0.049     +0.973  +0.370
typical    7     filter    6.414206   -0.009  -0.025  -0.026     +0.721  +0.267
typical    15    filter    6.217894   -0.010  -0.026  -0.028     +0.638  +0.222
typical    7     pin low   6.402114   -0.001  -0.008  -0.010     +0.688  +0.295
typical    7     pin high  6.412764   +0.005  +0.046  +0.044     +0.786  +0.416
slow       0     filter    6.530060   -0.015  -0.025  -0.027     -0.055  -0.057
slow       7     filter    6.328533   -0.014  -0.025  -0.027     -0.056  -0.059
slow       15    filter    6.109444   -0.013  -0.027  -0.028     -0.059  -0.061
slow       7     pin low   6.317613   -0.007  -0.016  -0.017     -0.044  -0.046
slow       7     pin high  6.330756   -0.007  -0.014  -0.015     -0.036  -0.040
fast       0     filter    6.589972   -0.038  +0.195  +0.057     +1.002  +0.125
fast       7     filter    6.431465   -0.030  +0.123  +0.046     +1.480  +0.130
fast       15    filter    6.256453   -0.030  +0.117  +0.030     +1.050  +0.281
fast       7     pin low   6.415472   -0.009  +0.073  +0.055     +1.590  +0.783
fast       7     pin high  6.424917   +0.006  +0.085  +0.061     +1.683  +0.976
=========  ====  ========  =========  ======  ======  =========  ======  =========

The gain between the two pin-driven runs of band 7:

=========  ===========  ===========  ===========  ===========
Corner     2 ps         2.5 ps       3 ps         4 ps
           (MHz/V)      (MHz/V)      (MHz/V)      (MHz/V)
=========  ===========  ===========  ===========  ===========
typical    177.500      177.593      178.397      179.126
slow       219.039      219.041      219.060      219.166
fast       157.424      157.672      157.630      158.965
=========  ===========  ===========  ===========  ===========

At 4 ps the solver shortens 12 to 38% of the steps at typical and fast to hold its truncation
error, so the referral by the maximum step overshoots by up to 1.7 MHz, and the effective step
still leaves up to 1 MHz. At 3 ps it shortens 4 to 9% of the steps at fast, and the referred
frequency lies up to 0.061 MHz off even by the effective step, while the typical gain moves by
0.5%. At 2.5 ps every step stays at the maximum at all three corners, every referred frequency lies
within 0.038 MHz of the 2 ps run and every gain within 0.16%, so 2.5 ps was chosen. The 2 ps runs
themselves are smooth in the step: the pin-driven runs of band 7 at 1.99 ps moved by 0.0004 and
0.0008 MHz against 2 ps, so the moves in the table are the referral's own error and not noise.

The divider's load
------------------

tspc_div2 was run alone at each corner with its clk input driven by a PWL copy of v(clk_div) from
the CI vco bench's band 7 table (9 to 13 ns, the bench's own buffer edges at that corner), its
outputs unloaded as in the oscillator bench, for 4 ns at 1 ps steps. The current into clk and the
voltage were taken at the fundamental over whole cycles from 0.5 ns on, and the capacitance is the
imaginary part of their ratio over w. The charge that clk draws from the middle of a low phase to
the middle of the next high phase, over the swing between them, gives nearly the same value.

==========  ===========  ==============  ===============  ==============  ===============
Corner      Clock        Capacitance at  Conductance at   Charge over     Value in the
            (GHz)        fundamental     fundamental      swing           bench
==========  ===========  ==============  ===============  ==============  ===============
typical     6.4107       5.597 fF        24.0 uS          5.667 fF        5.6 fF (tt)
slow        6.3294       5.165 fF        22.5 uS          5.182 fF        5.2 fF (ss)
fast        6.4249       6.040 fF        22.6 uS          6.077 fF        6.0 fF (ff)
==========  ===========  ==============  ===============  ==============  ===============

The value is taken by process (``oscillator.DIVIDER_LOADS``), so the hold's supply and temperature
ends use their corner's value. Paired runs from the kick, each with the real divider and with the
load, moved the tank's frequency as follows (MHz). The last column is the move of a 2.5 ps run
with the load, referred, against the 2 ps run with the divider, which is what the benches see.

==============================  ====  ============  ===============
Corner                          Band  Load at 2 ps  Load and 2.5 ps
==============================  ====  ============  ===============
typical                         0     -0.018        -0.033
typical                         7     -0.017        -0.026
typical                         15    -0.015        -0.027
slow                            0     -0.042        -0.057
slow                            7     -0.039        -0.053
slow                            15    -0.037        -0.050
fast                            0     -0.012        -0.059
fast                            7     -0.010        -0.044
fast                            15    -0.008        -0.045
typical process, 1.14 V, -40 C  7     -0.022        not run
typical process, 1.26 V, 125 C  7     -0.013        not run
==============================  ====  ============  ===============

Each cut moves every frequency by less than 0.05 MHz. Both lower it, so together they move it by up
to 0.059 MHz. That is within the spread that the bench's own settled starts show against a run from
the kick (-0.020 to -0.069 MHz in the CI runs and the runs below), and at the tuning gain it moves a
lock voltage by about 0.3 mV.

One 14 ns run took 9.0 s of CPU at 2 ps with the divider (8.2 to 9.9 s over the 15 runs), 7.5 s at
2.5 ps and 6.2 s at 2.5 ps with the load.

The kick set with the load
--------------------------

The kick set's figures with the load were compared with the CI run of f28651c at three corners.
Typical is the model bench's kick set (three pins), slow the ripple bench's (two pins), both from
the bench runs below. Fast is the model bench's kick set run by a scratch script that calls
``kicks.extract_set`` with the CI run's band 8 and lock voltage of 0.593405 V (the tune level of the
CI decks). Note 212's spread is the largest minus the smallest figure of its five 2 ps runs, which it
gives at typical and slow only, both for the model bench's deck of three pins.

==========================  ========  ========  =======  ========  ========  =======  ========  ========
Figure                      Typical   Typical   212      Slow      Slow      212      Fast      Fast
                            CI        load      spread   CI        load      spread   CI        load
==========================  ========  ========  =======  ========  ========  =======  ========  ========
vtune mean (MHz/V)          171.8     170.7     8.08     211.7     211.8     3.66     147.1     144.6
vtune against static (%)    -0.4      -1.0      4.69     -1.8      -1.8      1.70     -5.3      -6.8
vtune residual (%)          3.49      3.40      3.60     1.24      1.21      5.34     9.55      8.33
vdd_vco mean (MHz/V)        -463.2    -463.1    7.20     -292.4    -293.1    22.29    -588.7    -589.5
vdd_vco against static (%)  -1.8      -1.8      1.53     -16.7     -16.5     6.35     +5.3      +5.5
vdd_vco residual (%)        9.61      9.62      3.20     14.34     14.28     4.21     7.62      8.47
tank h1 (GHz/A)             134.2     134.2     3.92     not run   not run            124.3     124.3
tank residual (%)           1.53      1.78      2.35     not run   not run            5.70      3.19
record rms (fs)             0.73      0.70      0.03     0.27      0.27               1.48      1.44
==========================  ========  ========  =======  ========  ========  =======  ========  ========

Every move at typical and slow lies within note 212's spread. At fast, where note 212 gives none,
the vtune mean moved by 2.5 MHz/V and the tank's residual by 2.5 points, the size of the spreads at
the other corners. The static runs' gain and pushing printed the same at typical and moved by
0.1 MHz/V at slow and fast, and the frequency that spaces the kicks by at most 0.1 MHz.

The divider chain's stop
------------------------

``divider_chain`` reads the latency at the last fb edge. Which fb edge is the last one moves the
latency by up to 0.5 ps, because each fb edge has its own phase to the reference, which has a
period of 5 ns. Cutting the CI tables of f28651c at earlier times gave:

==========  ===========  ===========  ===========
Stop        Typical      Slow         Fast
            latency      latency      latency
            (ps)         (ps)         (ps)
==========  ===========  ===========  ===========
26 ns (CI)  974.606      1196.495     814.707
24 ns       974.378      1196.896     814.673
22 ns       974.026      1195.893     815.060
21 ns       974.585      1196.496     814.721
20 ns       973.987      1196.297     815.060
18 ns       974.314      1196.246     814.979
==========  ===========  ===========  ===========

==========  ===============  ===============  ===============
Stop        Typical fb       Slow fb          Fast fb
            rise, delay      rise, delay      rise, delay
            (ps)             (ps)             (ps)
==========  ===============  ===============  ===============
26 ns (CI)  30.132, 154.084  42.178, 209.117  21.784, 117.970
21 ns       30.133, 154.088  42.180, 209.123  21.777, 117.973
==========  ===============  ===============  ===============

A stop at 21 ns lies a whole reference period before 26 ns, so the last fb edge keeps its phase, and
the latency, the fb rise time and the reference buffer's delay stay within 0.021, 0.007 and 0.006 ps
at all three corners. Real 21 ns runs of the CI dividers decks gave the same figures as the cut
tables to 0.001 ps, and the tank's settled level and amplitude within 0.03 mV. The run took 53.8,
49.4 and 53.1 s of CPU at typical, slow and fast, where the model bench's 26 ns run had taken 61 s
at typical on this machine.

Bench runs
----------

Every bench run below was ``signoff sim signoff/pll.toml BENCH --corner C -j 1`` on the schematic,
timed with /usr/bin/time, with up to three other helpers' runs on the 8 cores. The CI run of
f28651c ran with every core busy, which inflates its CPU, so each bench was also rerun here on a
copy of commit b150737 (the branch's start, the same decks as f28651c). Those reruns printed every
figure exactly as CI did. The model bench ran on the branch twice: on 0e09d2f, before the divider
chain's cut, and on 44cb839. Step times are the benches' own progress lines, in seconds.

=====================================  =======  ==========  =========  =========
Model bench at typical                 CI       b150737     0e09d2f    44cb839
=====================================  =======  ==========  =========  =========
band search                            33       32          22         21
tuning                                 60       47          38         36
divider latency and pump current       67       59          61         48
gain over the window                   43       34          24         23
filter, vctl node and detector         20       15          11         11
bias and oscillator start              58       54          51         52
PPV of vtune, vdd_vco and the tank     304      270         245        233
noise and supply spur                  115      94          102        93
calibration hold                       148      150         111        101
whole bench (user and system)          851      755         667        618
=====================================  =======  ==========  =========  =========

The figures that moved (every other one printed the same):

=============================  ==========  ==========
Figure                         b150737     44cb839
=============================  ==========  ==========
lock_voltage_v                 0.498       0.4981
window_gain_min_mhz_per_v      120.6       120.9
window_gain_max_mhz_per_v      182.7       182.5
phase_margin_deg               67.49       67.5
jitter_rms_ps                  3.064       3.065
jitter_oscillator_ps           0.09137     0.09141
jitter_bias_ps                 3.058       3.06
jitter_filter_ps               0.09309     0.09306
calibration_hold_c             123.7       123.8
=============================  ==========  ==========

The window gains moved by 0.25% and 0.11%, which is a change of 0.02 MHz between window runs
79 mV apart, and the hold by 0.1 C, where three of the hold's eight lock voltages moved by 1 mV in the last digit
printed. The settled start's check read -0.020 MHz against the run from the kick
(CI: -0.022 MHz).

=====================================  =======  ==========  =========
Ripple bench at slow                   CI       b150737     0e09d2f
=====================================  =======  ==========  =========
band search                            39       32          21
lock voltage                           13       9           6
tail path                              58       48          46
varactor path                          58       50          50
ripple transient                       54       48          47
kick set                               278      220         184
whole bench (user and system)          501      408         354
=====================================  =======  ==========  =========

==============================  ==========  ==========
Figure                          b150737     0e09d2f
==============================  ==========  ==========
spur_measured_dbc               -27.1961    -27.1936
spur_predicted_dbc              -30.6766    -30.6565
prediction_error_db             -3.48048    -3.46286
spur_tank_dbc                   -32.3439    -32.3397
pushing_tail_mhz_per_v          251.071     251.175
pushing_tail_deg                -171.727    -171.729
pushing_varactor_mhz_per_v      44.8187     44.8226
pushing_varactor_deg            83.0396     83.0283
pushing_whole_mhz_per_v         436.295     436.422
pushing_whole_deg               162.417     162.421
ppv_supply_mean_mhz_per_v       -292.405    -293.083
ppv_tune_mean_mhz_per_v         211.727     211.829
ppv_supply_residual_pct         14.3448     14.2774
ppv_tune_residual_pct           1.24181     1.21493
ripple_pin_mv                   9.94069     9.9407
ripple_vtune_mv                 1.46533     1.46493
band                            4           4
lock_voltage_v                  0.503111    0.503355
carrier_ghz                     6.39582     6.39588
==============================  ==========  ==========

The lock voltage moved by 0.24 mV, the combined move of 0.053 MHz at slow over the band's gain.
The path and ripple transients are unchanged, and their figures moved only with that lock
voltage. The settled start's check read -0.064 MHz (CI: -0.069 MHz).

The refspur bench at typical (44cb839) took 59 s against 90 s in CI (not rerun on b150737). Its
lock voltage moved from 0.5339 to 0.534 V, the varactor input from 185.4 to 185.3 fF,
vtune_drift_uv_per_cycle from 8.397 to 8.302, vtune_ripple_uv from 24.61 to 24.53 and both spur
figures from -99.3 to -99.33 dBc. Band, gain and lock offset printed the same.

The vco bench's decks are unchanged, and at typical, slow and fast (44cb839) it printed every
figure exactly as CI did, in 222, 220 and 247 s against 259, 242 and 281 s in CI. That difference
is the busier machine of the CI run alone.

The loop bench and the model bench at slow and fast were not run. They take the same block runs,
so their band search, tuning, pushing, direct gain, kick set, hold and divider chain should fall
by the same shares as at typical.

