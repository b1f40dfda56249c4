Time step of the settling run
=============================

The settling run of the loop bench places the PPV macromodel of oscillator and dividers around the
transistor refbuf, detector, pump, filter, bias, preset and tune monitor, and runs for 1.6 us.
With the default truncation tolerance (trtol of 7) and a maximum step of 20 ps, the solver never
cut the step below 20 ps at a logic edge. The run therefore stepped almost everywhere at the
maximum step, and its lock figures depended on that step.

What sets the step
------------------

The first 0.2 us of the settling deck of the loop bench at typical (commit 464ca6a, schematic)
was run once more with ngspice 45, writing the time vector and the logic nodes. Each accepted
step was given to the first node that moved by more than 1% of vdd in it, in the order of the
table. Steps in which no logic node moved are quiet.

==========================================  ===========  ==================
Step                                        Points/cycle  Mean step (ps)
==========================================  ===========  ==================
ref_in edges (source corners)               15.7         12.5
ref, refbuf output                          18.7         20.0
clk_logic                                   6.8          20.0
fb, macromodel output                       7.1          16.9
up and dn pulses                            7.5          20.0
tune monitor's local clock                  1.4          20.0
quiet, within 0.5 ns of an edge             6.0          7.0
quiet, at the 20 ps maximum                 196.6        20.0
quiet, other                                2.3          9.0
all                                         262          19.1
==========================================  ===========  ==================

Only the breakpoints at the corners of the reference source's 100 ps edges made the solver take
steps under 20 ps. The refbuf, detector, pump and monitor edges were crossed at 20 ps with no
rejected step, and three quarters of the points fell in quiet stretches, where only the filter
and the macromodel's phase move. The piece used 10486 points and 54.9 s of CPU, or 5.2 ms a
point at 3.3 Newton iterations, so the cost follows the count of points. The bias cell sets no
step once its operating point is reached.

Which step converges
--------------------

The same piece was run with maximum steps of 10 and 5 ps, and with trtol=1. A second piece of
0.1 us started the deck near lock, with C1, vctl and vtune at the values that the bench's settling
run reached at 1.5 us and fb placed at the settled offset. The table gives the change of the
fb - ref offset and of vctl against the 5 ps run.

=========================  ==========  ============  =============  ==========
Piece, setting             CPU (s)     Offset, last  Offset, worst  vctl, worst
                                       edge (ps)     edge (ps)      (mV)
=========================  ==========  ============  =============  ==========
0.2 us, 5 ps               189.5       reference     reference      reference
0.2 us, 10 ps              107.0       +0.01         0.54           0.71
0.2 us, 20 ps (bench)      54.9        +2.08         2.08           2.60
0.2 us, trtol=1, 20 ps     66.8        +0.48         1.23           0.73
0.2 us, trtol=1, 100 ps    41.1        -0.84         1.52           0.78
0.1 us, 5 ps               79.8        reference     reference      reference
0.1 us, 20 ps (bench)      33.3        +0.97         1.63           3.08
0.1 us, trtol=1, 50 ps     23.9        +0.28         1.36           0.99
0.1 us, trtol=1, 100 ps    21.1        +0.17         1.37           0.63
=========================  ==========  ============  =============  ==========

With trtol=1 the solver resolves every logic edge with steps near 10 ps and takes up to 1720
rejected steps in a piece, while the quiet stretches take the maximum step. The 20 ps run of the
bench drifts away from the 5 ps run in vctl by 3 mV within 0.1 us, which trtol=1 does not. The
offsets of the trtol=1 runs scatter by up to 0.8 ps from edge to edge, because the stiff output
of the macromodel (500 Ohm into the fb load) is crossed at steps that now change from edge to
edge.

The whole 1.6 us decks of the loop bench at every corner were then run with a 10 ps maximum
step and read in the bench's way (crossings at vdd/2). The slow and fast decks are those of the run after
the cut, whose block runs are unchanged, run again by hand with the old 20 ps step and with 10 ps.

=======================================  ===================  ==============  ===============
Corner, setting                          lock_phase_error_ps  lock_offset_ps  settle_time_us
=======================================  ===================  ==============  ===============
typical, 20 ps (bench before)            1.467                -0.349          1.39
typical, 10 ps                           3.667                -2.282          1.385
typical, trtol=1, 100 ps (bench after)   3.787                -2.361          1.38
slow, 20 ps (deck rerun)                 3.700                2.748           1.345
slow, 10 ps                              4.509                3.638           1.335
slow, trtol=1, 100 ps (bench after)      5.992                3.204           1.335
fast, 20 ps (deck rerun)                 0.2827               0.199           1.135
fast, 10 ps                              1.488                -1.254          1.165
fast, trtol=1, 100 ps (bench after)      1.603                -0.474          1.245
=======================================  ===================  ==============  ===============

At typical the 20 ps step put the settled offset 1.9 ps from the 10 ps run, and trtol=1 with
100 ps steps puts it within 0.08 ps. At slow the new setting leaves the offset 0.43 ps below the
10 ps run, where the 20 ps step left it 0.89 ps below. Its lock_phase_error_ps is 1.5 ps above
the 10 ps run (0.81 ps below with 20 ps), because the worst of the last 20
edges is the last one, which lies 1.5 ps above the smooth trend of the others. A cubic crossing
in place of the linear one does not remove that edge, so it is an error of the solution at that
edge and not of the reading. At fast the new setting leaves the offset 0.78 ps above the 10 ps
run (1.45 ps with 20 ps) and lock_phase_error_ps 0.12 ps above it (1.21 ps below with 20 ps), but
its settle_time_us is 0.08 us later than the 10 ps run, where 20 ps gave 0.03 us earlier. The earlier finding that a 50 ps step moves the offset by about 5 ps
against 20 ps (note 114) has the same cause, since neither step resolved the edges.

The cut
-------

The settling deck now sets trtol=1 and a maximum step of 100 ps. It halves the accepted points,
and it brings the settled offset nearer the finer run at both corners. The detector, pump, refbuf and
monitor edges still set about 75% of the points (125 a cycle in lock, of which about 30 are the
steps growing back after an edge), so a larger maximum step gains little more.

The ten transistor cycles place ref at the settled offset of the settling run, so their figures
move with it. At typical, ref now sits 2.0 ps earlier against fb, the first cycles drifted by
+0.320 ps a cycle against +0.267, and the retune went to 0.5232 V against 0.5228 V.
At slow, the ten cycles gave a step agreement of 17.11% against 18.04% in the last whole sign-off
run (commit 3492750), and a correction ratio of 0.9044 against 0.9052. The change comes from the
start of the ten cycles, not from their own step, which is unchanged: ref is placed at the new
settled offset, and the lock voltage after the retune moves with the drift of the first cycles.

Bench run times
---------------

Every run was ``signoff sim signoff/pll.toml loop --corner CORNER`` on the schematic, timed with
/usr/bin/time, while other work kept the load average at 9 to 12 on the 8 cores. The steps are
the wall times that the bench printed, so the same unchanged step took up to 20% longer in one run
than in another (the PPV step took 233 to 280 s). The baseline ran on 464ca6a and the runs after
the cut on b228ac4. No baseline was run at slow or fast.

============================================  ============  ============  ============  ============
Step (s)                                      typical,      typical,      slow,         fast,
                                              before        after         after         after
============================================  ============  ============  ============  ============
band search                                   36            48            43            44
tuning curve                                  66            69            77            78
PPV from 16 kicks                             233           252           280           258
divider and reference buffer timing           59            59            65            61
pump current and node loads                   2             2             2             2
macromodel check                              2             2             2             2
settling run with the macromodel, 1.6 us      478           382           314           315
lock search, two held runs and alignment      286           285           260           275      
first cycles, to the pause if retuned         103           124           98            280
alignment and sixteen cycles after retune     371           289           263           none
steps after the block runs                    1240          1082          937           872
whole bench, cpu_s                            1517.6        1361.7        1308.0        1286.2
============================================  ============  ============  ============  ============

The lock search and the cycles are unchanged, and their spread (289 against 371 s for the same
run after the retune) shows the load. The settling run has half the points it had (42916 against
83846 at typical). By the pieces,
its CPU time falls to between 0.63 (in lock) and 0.75 (during acquisition) of what it was.

Lock search and the ten cycles
------------------------------

The runs at typical and slow retuned once: the first cycles drifted by +0.267 ps a cycle at
typical before the cut, and by +0.320 and +0.250 ps a cycle at typical and slow after it. At fast
they drifted by +0.058 ps a cycle and ran on. The held runs read the
frequency against the mean of vctl with the detector held, and the lock voltage from them is then
used as the start of C1. With the detector released, the pump draws a decaying current from vctl
(0.24 uA from 5 to 10 ns, 0.11 uA from 15 to 20 ns and 0.05 uA after 30 ns, in the retuned cycles
at typical before the cut), which the held runs do not see. Over the cycles before the step, vctl
therefore sits about 1.4 mV below C1, against about 2 mV above it in the held run at a similar
start, and the deck runs slow by about 0.3 MHz. The retune corrects that by raising C1 by 1.9 to
2.4 mV, after which the drift was under 0.05 ps a cycle in every run.

A lock voltage that needs no retune would have to predict that current, and no cut of the lock
search or the ten cycles was made. The retune costs the first cycles up to the pause and one
alignment run, about 140 s a corner.

What is left
------------

- The steps after the block runs still take 870 to 1080 s a corner, against an aim of 450 s.
- The detector, pump, refbuf and monitor edges set most of the settling run's points, and trtol=1
  still crosses the ref and fb edges at 20 to 28 ps, so single edges can carry an error of about
  1.5 ps. A damped trapezoid or Gear integration of the settling deck was not tried.
- The held runs could start the pump's internal nodes from the state that they reach after the
  detector's release, so that the lock voltage includes the pump's draw. This was not tried.
