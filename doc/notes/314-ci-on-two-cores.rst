CI on two cores
===============

CI may run on a machine of two cores and has 120 minutes there. signoff runs two benches at a time
on two cores, and it runs the planted faults after the spec rows, each fault with the cores divided
by the number of faults and at least one, so a fault's corners run one after another. The run of
record is therefore .ci/run pinned to two cores (``taskset -c 0,1 bash .ci/run``) on a clean clone
with an empty HOME, and it must finish under 85 minutes, which leaves room for the machine's noise
(the same code has measured a factor of 1.39 in CPU between runs) within CI's 120.

The run of record
-----------------

.ci/run on a clean clone of 6c2e69f, pinned to cores 0 and 1 of the 8-core machine, with an empty
HOME, a copy of the shared documents beside it, CI=true and a PATH of the system's folders only
(so the venv was built from /usr/bin/python3), on 2026-12-24. No other simulation ran on the
machine during it. It exited 0 with capbank SIGNOFF PASS and pll SIGNOFF OPEN (spec 26 of 30 rows,
every failure on signoff/pending, faults 3 of 3).

===============================================  ======================  ======================
Figure                                           df18ea6, two cores      6c2e69f, two cores
===============================================  ======================  ======================
whole .ci/run (min)                              104.9                   82.0
make test, CPU (min)                             174.0                   157.3
spec rows of pll (min)                           73.3                    73.0
planted faults of pll (min)                      30.6                    8.3
===============================================  ======================  ======================

The 8-core run of df18ea6 took 50.4 minutes and 187.6 CPU minutes. No 8-core run was made of
6c2e69f, since the two-core run is the one that decides landing.

Each bench run of 6c2e69f, in CPU seconds at typical, slow and fast (user and system of the bench
and its ngspice runs, as .ci/run prints them):

==========================================  ======================  ============================
Bench                                       CPU (s)                 df18ea6, two cores (s wall)
==========================================  ======================  ============================
loop                                        1037 / 1000 / 1135      1083 to 1211
model                                       613 / 616 / 615         591 to 629
ripple                                      395 / 382 / 406         424 to 482
vco                                         233 / 217 / 238         264 to 292
margin (new)                                154 / 153 / 167         none
margin again for loop_filter_one_plate      170 / 151 / 165         model bench again, 585 to 646
flow (new, one thread, no corner)           420                     none
startup                                     67 / 64 / 78
refspur                                     62 / 58 / 63
divider                                     49 / 55 / 61
divider again for div8_no_correction        54 / 52 / 62
pump, 20 samples at slow                    351 in all              about 420 CPU in all
pump, nominal at slow (new row)             21
logic, and again for its fault              5 and 5
==========================================  ======================  ============================

The faults took 495 s: the three margin corners shared the two cores with the divider's fault,
so their wall times read 321, 151 and 335 s for 170, 151 and 165 s of CPU.

The cuts
--------

1. The filter fault reruns the margin bench in place of the whole model bench (finding P,
   note 313). This took the faults from 30.6 to 8.3 minutes.
2. The loop bench's lock search sets C1 below the held run's lock by the drop across R1 that the
   settling run ends with, so the transistor cycles start in lock and no corner retuned (note 321).
   The loop bench took 1037, 1000 and 1135 s, where the 8-core run of df18ea6 read 1278, 1193 and
   1190 s and the two-core run 1083 to 1211 s.
3. The kick set leaves 56 cycles after each vdd_vco kick in place of 64 (about 5% of each kick
   run, note 330), and the calibration hold locks a band that it has not run at the other
   temperature from one close run (19 runs in place of 20 at typical, note 331).

The flow bench (420 s, one thread) and the margin bench (474 s over three corners) were added in
the same change. The run's other benches took 5 to 20% less CPU than in the two-core run of
df18ea6, with no change to their decks (vco, ripple, pump), so part of the fall is the machine.

What is left
------------

The run is 3 minutes under 85. With the noise of a factor of 1.39 between runs of the same code,
a two-core run of this code could take up to about 114 minutes on a slow day, still under CI's
120 but not with the 85-minute margin. The longest bench run, the loop bench at fast, took 1137 s
against the plan's 15 minutes, and that stays listed as budget-bench-cpu. The fourth core's
settled starts (finding S) must fit in these 3 minutes, or come with cuts of their own.

A second run
------------

.ci/run on a clean clone of ad7c367 (6c2e69f with the flow's report scripts sharing their
reading step, a merged test and documents; no deck changed), pinned to cores 0 and 1 with an
empty HOME, a copy of the shared documents beside it and the session's own PATH, on 2026-12-24,
exited 0 in 77.8 minutes: make test took 77.8 minutes and 148.8 CPU minutes, the spec rows 69.1
minutes and the faults 8.0. Every row printed the same figure as on 6c2e69f. The loop bench took
997, 919 and 1043 s, the model bench 569, 554 and 587 s, the margin bench 146, 147 and 160 s, the
flow bench 383 s and the filter fault's margin runs 157, 157 and 156 s. The same code thus moved
by 5% in CPU between two runs of this machine.
