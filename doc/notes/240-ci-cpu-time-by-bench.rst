CI's CPU time by bench and step
===============================

CI must fit a machine of two cores, so the whole run, the planted faults' reruns included, has a
budget of 170 CPU minutes, and the longest bench run one of 15 minutes. A run of .ci/run on a
clean clone of commit 464ca6a took 69 minutes on 8 cores and 239 CPU minutes. The cuts of this
note brought it to 58.9 minutes and 219.6 CPU minutes on commit f28651c. Neither budget is met,
and the item stays open as budget-bench-cpu.

Both runs were .ci/run on a clean clone with an empty HOME, on the 8-core machine with every core
busy. The later run prints each bench run's CPU (user and system of the bench and its ngspice
runs, from /usr/bin/time around the bench's command) and the CPU of the whole ``make test``.
The earlier run printed wall times only, and with one thread a bench its wall time is close to
its CPU.

Each bench run
--------------

=====================================  ==================  ====================
Bench                                  464ca6a, wall (s)   f28651c, CPU (s)
=====================================  ==================  ====================
loop, typical / slow / fast            1743 to 1876        1473 / 1334 / 1345
model, typical / slow / fast           1104 to 1117        851 / 839 / 840
model again for loop_filter_one_plate  1786 (all three)    785 / 787 / 842
ripple                                 548 to 611          520 / 501 / 522
vco                                    309 to 347          258 / 242 / 280
startup                                103 to 123          100 / 82 / 89
refspur                                88 to 109           90 / 87 / 105
divider                                66 to 125           128 / 77 / 136
divider again for div8_no_correction   included above      117 / 59 / 122
pump, 20 samples at slow               17 to 51 a sample   494 in all
logic, and again for its fault         a few seconds       6 and 6
pytest                                 not printed         16 (wall)
whole make test                        239 CPU min         219.6 CPU min
=====================================  ==================  ====================

The loop bench (32% of the whole) and the model bench, run twice (38%), are the largest items,
and the kick set that the loop, model and ripple benches each run (254 to 321 s, twelve times in
all with the fault's reruns of the model bench) is about 57 CPU minutes on its own.

Loop bench
----------

Steps as the bench printed them in the run on f28651c (wall, one core each). The typical figures
of the run on 464ca6a are those that its CI log gave.

======================================  ==========  ========  ========  ========
Step (s)                                464ca6a     f28651c   f28651c   f28651c
                                        typical     typical   slow      fast
======================================  ==========  ========  ========  ========
band search                             46          40        37        37
tuning, pushing, input step             89          85        71        83
PPV from 16 kicks a pin                 334         254       263       263
divider and reference buffer timing     83          66        55        65
settling run with the macromodel        555         344       306       334
lock search on the whole deck           331         255       227       273
first cycles on transistors             118         107       101       286
retune and sixteen cycles again         385         317       269       none
======================================  ==========  ========  ========  ========

The settling run now takes its steps by the truncation error of every edge (trtol=1) with a
maximum of 100 ps, in place of a fixed 20 ps that had not converged (note 200). The band search
reuses the settled state of its first run (note 210). The lock search and the cycles were not
cut. The retune follows from the pump's draw on vctl after the detector is released, which the
held runs do not see (note 200).

Model bench
-----------

==========================================  ========  ========  ========
Step in the run on f28651c (s)              typical   slow      fast
==========================================  ========  ========  ========
band search                                 33        31        35
tuning                                      60        53        59
divider latency and pump current            67        71        68
gain over the window                        43        58        50
neighbouring bands                          0         4         5
filter, vctl node and detector              20        14        14
start-up run                                58        53        59
PPV of vtune, vdd_vco and the tank          304       289       312
noise and supply spur                       115       96        101
calibration hold                            148       169       136
==========================================  ========  ========  ========

The start-up run ends at a check 768 cycles after en once the start has settled, the core's
.noise sweeps end at 1 GHz where their spectra are read, and the hold's first run in a new band
goes where the gain puts the target (note 220). The hold and the band search also reuse settled
states (note 210). Against 881, 857 and 869 s on 464ca6a in single-bench runs, the bench saved 2
to 4%.

Ripple and vco benches
----------------------

The ripple bench reads its pin-driven frequency from the kick set's static runs and its lock point
from the band search's run and one more (note 230). Its kick set (278 to 288 s) and three 115 ns
transients (54 to 64 s each) are the rest. The vco bench starts each band from the settled state
of the band before it, which saves 20 to 31% (note 210).

What is left
------------

The next cuts are the kick set, which is the largest single step of three benches, the lock search
and the retune of the loop bench, and the model bench, which is run six times. Note 212 found that
the kick set's cost follows the cycles it simulates (99 ms a cycle at 2 ps steps), that a 3 ps step
fails the extraction, and that a vdd_vco gap of 32 cycles in place of 64 would save 46 to 62 s a
set once it is checked at fast and in the two-pin sets. Note 201 found that held runs which sink
the pump's current after the detector's release would save the retune (about 145 s a corner at
typical and slow), once a run inside the bench can supply that current. No bench was made to print less, and no row's corners
were changed.
