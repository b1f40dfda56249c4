Model bench's own runs
======================

Besides the block runs that it shares with the loop bench, the model bench makes a few runs of its
own. The detector run gives the delay from ref to the pump's up current. ``noise.sources`` reads
the tank's levels over one cycle, the tail current's static sensitivity (two 14 ns runs), the
core's device noise at 12 points of the cycle (73 .noise analyses in one deck), the coil's and the
pump's noise, and the time that up and dn overlap. In the CI run of f28651c at typical these runs
took 131 s of the bench's 851 s, and the bench runs six times in CI.

This note gives the cuts of those runs and the runs that check them. The tail runs were not cut.

Runs
----

The decks of the CI run of f28651c (schematic) were copied to a scratch folder outside the project
and run there with ngspice 45, one thread, at most two runs at a time, on the shared machine at a
load average of about 5. The CPU times in the first table are user and system time of ngspice.
The figures were read with the bench's own arithmetic (``waves.crossings``, ``noise.cycle_levels``).

Afterwards the whole bench was run as ``signoff sim signoff/pll.toml model --corner CORNER`` on
commit e13e07b (schematic), at typical and fast at once and then at slow. The fast run was made
from an unchanged copy of e13e07b, because ``signoff sim`` empties the bench's build folder at the
start of every run.

The cuts
--------

=====================  ==================  ==================  ==================================
Run (typical)          Before              After               Figure before, after
=====================  ==================  ==================  ==================================
detector               9.7 s, 4032 points  4.6 s, 1520 points  61.043, 61.042 ps
noise_overlap          26.0 s, 19553       1.7 s, 464 (97      152.19, 152.46 ps
                       points              rejected)
noise_cycle            18.3 s              none                tank levels within 0.59 mV
noise_core             31.3 s              10.5 s              totals within 0.17%
=====================  ==================  ==================  ==================================

**Overlap.** The overlap run stepped at a fixed 1 ps for 19.5 ns, although the logic moves only
around four edge pairs. It now takes its steps by the truncation error (trtol=1) with a maximum of
100 ps, in the same way as the loop bench's settling run. A run at a fixed 0.5 ps gave 152.21 ps
at typical, so the new step lies 0.25 ps above the finer run. At slow the overlap moved from
208.14 to 208.58 ps, and at fast from 113.60 to 113.79 ps, both within 1 ps and 0.3%.

**Detector.** The detector run keeps its fixed 2 ps step, because the pump current's peak after
the edge is short, and a truncation-controlled step misses it (trtol=1 with a 20 ps maximum read
59.0 ps and a peak 3% low). The ref edge now comes 1 ns after the start in place of 3 ns, and
the run ends 2 ns after it in place of 5 ns, because the delay is read within 1 ns of the edge.
The delay moved by 0.0005 ps at typical and by less than 0.001 ps at slow. At fast it moved from
42.74 to 43.01 ps, because the detector's state drifts away from its operating point before 3 ns
at that corner (note 261).

**Tank levels.** The tank's levels over a cycle are now read from the kick run's stretch before
its first kick (36 ns, at 2 ps steps), which runs from the same start-up kick at the lock point's
tune level and the corner's supply. The separate 14 ns run at 1 ps is gone. On the CI tables the
12 levels of each side agree with those of the old run within 0.59, 0.25 and 0.43 mV at typical,
slow and fast. Reading the 1 ps run at every second point alone moves them by up to 0.37, 0.18
and 0.39 mV, so most of the difference is the coarser step. A missing kick table, or fewer than
nine rising crossings before the first kick, stops the bench.

**Core operating points.** Every one of the 73 .noise analyses of the held core solves its own
operating point. Newton's first attempt failed at every point, and the dynamic gmin stepping that
followed took about 1040 iterations, or 0.3 s, each time, about three quarters of the deck's CPU.
The deck now sets ``gminsteps=0``, so ngspice goes to source stepping, and a solve takes about
185 iterations, the failed first attempt included. Both solutions lie within the solver's tolerance of each other, but not on the same
point: the tail node differs by 80 uV and the varactor gates by 35 uV. Over all 73 analyses the
total output noise changed by at most 0.17% at typical, 0.28% at slow and 0.003% at fast, and no
single device's share moved by more than 0.12% of the total. The deck took 10.5, 8.8 and 11.2 s
in place of 31.3, 22.8 and 24.5 s at typical, slow and fast.

Bench runs
----------

The steps are wall times that the bench printed, before in the CI run of f28651c and after in the
runs on e13e07b. The CI run had every core busy, so its steps are up to about 20% longer than the
same step in the runs after the cuts (the unchanged kick set took 304 and 283 s at typical).

==================================  ========  ========  ========  ========  ========  ========
Step (s)                            typical             slow                fast
----------------------------------  ------------------  ------------------  ------------------
\                                   before    after     before    after     before    after
==================================  ========  ========  ========  ========  ========  ========
band search                         33        30        31        33        35        32
tuning                              60        48        53        45        59        48
divider latency and pump current    67        61        71        59        68        61
gain over the window                43        35        58        44        50        46
neighbouring bands                  0         0         4         4         5         4
filter, vctl node and detector      20        5         14        6         14        5
start-up run                        58        52        53        49        59        58
PPV of vtune, vdd_vco and the tank  304       283       289       287       312       299
noise and supply spur               115       36        96        33        101       36
calibration hold                    148       144       169       163       136       134
whole bench, CPU (user + system)    851.0     694.6     839.3     725.4     840.0     722.2
==================================  ========  ========  ========  ========  ========  ========

The bench's own runs, by the times of their logs:

================  ========  ========  ========  ========  ========  ========
Run (s)           typical             slow                fast
----------------  ------------------  ------------------  ------------------
\                 before    after     before    after     before    after
================  ========  ========  ========  ========  ========  ========
detector          19.2      4.5       12.8      5.1       13.1      4.3
noise_cycle       17.6      none      17.8      none      18.6      none
noise_tail, both  20.0      17.7      17.9      17.5      24.4      17.5
noise_core        38.7      13.3      28.6      11.5      29.1      14.4
noise_overlap     35.6      2.3       29.8      1.8       27.0      1.8
================  ========  ========  ========  ========  ========  ========

Every figure that the bench printed is the same as in the CI run, except for these:

====================  ========  ========  ========  ========  ========  ========
Figure                typical             slow                fast
--------------------  ------------------  ------------------  ------------------
\                     before    after     before    after     before    after
====================  ========  ========  ========  ========  ========  ========
jitter_rms_ps         3.064     3.063     1.239     1.238     3.742     3.742
jitter_oscillator_ps  0.09137   0.0914    0.09919   0.09921   0.08064   0.08065
jitter_pump_ps        0.1261    0.1262    0.172     0.1721    0.1003    0.1004
jitter_bias_ps        3.058     3.057     1.216     1.215     3.739     3.739
loop_delay_ns         3.536     3.536     3.779     3.779     3.357     3.358
====================  ========  ========  ========  ========  ========  ========

The pump's share follows the overlap, which sets its duty (0.18% longer at typical). The other
noise shares move by less than 0.1%, as the core deck's totals do. The loop delay at fast moves
by the 0.27 ps of the detector run. Of the progress lines, only the overlap at slow (208 to 209 ps)
and the tank's range at slow (0.098 to 0.883 V, now 0.099 to 0.882 V) changed in their last digit.

In a quiet machine the cuts save about 70 s of CPU a bench run (85 s of the four decks at typical
against 17 s), or about 7 CPU minutes over the six runs of the bench in CI.

What is left
------------

- The two tail runs (about 18 s) were not cut. On the CI tables their sensitivity moves by 2 to
  6% when it is read from 6 to 10 ns in place of 8 to 14 ns, because the core's current is still
  settling, so a shorter run or a settled start would move the figure.
- The core's 73 .noise sweeps themselves take about 7 s at typical.
- The detector run reads the delay from the detector's operating point and not from its state
  after a reset (note 261).
