CPU time of the loop and model benches after the shared runs
============================================================

The loop bench has a budget of 22 CPU minutes a corner and the model bench 12. Before these
trims the loop bench took 1583 s at slow and the model bench 873 s at typical, the worst corner of
each, on commit 6266412 with the machine nearly idle. Neither bench meets its budget after the
trims. The trims below remove only runs that repeat another run of the same bench, or the part of
a run whose result is thrown away. No check, figure or limit is left out.

Trims
-----

The band search runs every band that it tries at the preset for 14 ns with vtune behind the
filter. The tuning point at the preset is the same deck, so both benches now take it from the
search (one run). The model bench also takes the two neighbouring bands from the search, where
it ran them (two runs at typical).

The loop bench drove vtune at the pin 30 mV either side of the lock point for 14 ns to get the
pin-driven gain. The kick set makes the same two runs, only to 26 ns, to space its kicks. Up to
14 ns both decks take the same time steps, and the frequency over 8 to 14 ns agreed within 1 mHz
between the two (the runs direct-1 and ppv_vtune-1 of the baseline at slow). The gain is now read
from the kick set's runs (two runs).

The hold walks from a guessed band to the band that the search picks at each supply and
temperature end. The walk now first jumps by the distance of the guess from the target, in band
steps of the corner's own search. The walk that follows is unchanged, so the band found is still
that of the binary search. At typical this saved one run of 23.

When the first ten transistor cycles drift by 0.2 ps a cycle or more before the step, the bench
retunes and runs all sixteen cycles again, so the ten cycles after the step of the first run
were never used. The run now pauses half a reference cycle after the last edge before the step,
and it stops there if the drift calls for a retune. A run that does not drift goes on from the
pause. ngspice places a time point at the pause, so the cycles after the step take slightly
different time steps than they did before. To see by how much, the retune's deck of the loop
bench at typical (commit 926dba4) was run once more through the pause and on to its end, and
compared with the same deck run without a pause.

==========================================  ==================
Figure                                      Paused less plain
==========================================  ==================
fb - ref, the six edges before the step     0 fs
fb - ref, the ten edges after the step      -0.8 to -3.6 fs
pump charge in each cycle after the step    at most 0.02%
==========================================  ==================

Against the 20 ps step, that moves step_agreement_pct and correction_ratio by less than 0.02%.

A first try also placed the hold's second tuning run by the shape of the corner's own tuning
curve instead of the gain at the lock point. At typical it needed two more runs than the straight
line, and it moved calibration_hold_c from 124.2 to 124.7 C, because the lock points were read
from other pairs of runs. It was taken out.

Results
-------

Every run was ``signoff sim signoff/pll.toml BENCH --corner CORNER`` on the schematic, timed
with /usr/bin/time. The baselines ran on 6266412 with a load average near 1. The trimmed runs
ran while other work kept the load average at 4 to 7 of the 8 cores, and the same unchanged steps
then took 5 to 25% more CPU time (the settling run at slow took 449 s against 405 s, and the
start-up run of the model bench 94 s against 79 s). The CPU figures after the trims are therefore
high, and the saving is better judged from the runs that were left out. By the baselines' own run
times they come to about 150 s of the loop bench at slow (the three runs about 25 s, the cycles
after the step about 130 s) and about 36 s of the model bench at typical.

==================================  ==========  ==========  ==========================
Bench and corner                    Before (s)  After (s)   Runs left out
==================================  ==========  ==========  ==========================
loop at slow (with a retune)        1583        1522        3 oscillator runs and
                                                            the first run's 10 cycles
                                                            after the step
model at typical                    873         926         3 oscillator runs and
                                                            1 run of the hold
==================================  ==========  ==========  ==========================

At slow every figure of the loop bench came out the same as before, since the retune's run, from
which the cycle figures come, has no pause. In the model bench at typical every figure came out
the same as before. The loop bench at typical also retuned (a drift of +0.259 ps a cycle in the
first cycles), took 1563 s under the same load, and its first cycles ended at the pause after
117 s. The model bench took 946 s at fast, with 19 runs for the hold, and 830 s at slow, with 23,
both under load. None of these three runs has a baseline on 6266412.

What is left
------------

The steps that still take most of the time, with their CPU time before the trims, are these.

=============================================  =================  ================
Step                                           loop, slow (s)     model, typical
=============================================  =================  ================
settling run with the macromodel, 1.6 us       405                none
held runs and alignment run                    236                none
sixteen cycles, and the retune                 231 and 299        none
kick run and its static runs                   231                273
calibration hold, 23 oscillator runs           none               200
noise runs                                     none               95
start-up run                                   none               79
=============================================  =================  ================

The settling run cannot be shortened, because at slow it settles only at 1.35 us and the 20
judged cycles must follow. The kick gaps cannot follow the measured settling, because at typical
the vtune and vdd_vco kicks have not settled within 1% by the end of their 160-cycle probes.
Every oscillator run of the band search, the tuning, the window and the hold lasts 14 ns, of
which the first 8 ns let the tank and the core's bias settle. A start from the settled tank
swing could shorten each of them, but it moves every frequency that these runs give, so it needs
its own comparison at all three corners.
