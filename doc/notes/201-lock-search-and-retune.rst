Lock search and step agreement of the loop bench
================================================

The loop bench finds the lock voltage of the whole transistor deck with two held runs (detector
held, vctl floating on C1) and a short alignment run. It then runs the reference cycles on
transistors, six before a 20 ps reference step and ten after it, and pauses after the sixth edge. If
fb drifts by 0.2 ps a cycle or more before the step, the bench retunes C1 by the drift and runs all
sixteen cycles again. In the CI run of commit f28651c (schematic) the typical and slow corners
retuned, and fast did not.

This note records a study made on copies of that run's decks at typical and slow. No bench code was
changed. Every run was one ngspice 45 process on one thread, started by hand as
``ngspice -b DECK.sp`` with SPICE_USERINIT_DIR pointing at the run's spice folder and PDK set to
ihp-sg13g2, and every CPU time below is the user time of that process. The decks are the CI decks
``held_second.sp``, ``align_lock.sp`` and ``ten_cycles.sp`` of each corner, with the changes given
below. The model response that step_agreement_pct is compared with was taken from the CI run's log,
where it is printed to 0.01 ps.

Why the first cycles drift
--------------------------

Once the detector is released, the pump sinks a current from vctl that decays over the cycles before
the step. Averaged over each reference cycle after the release, it was 0.254, 0.182, 0.153, 0.131
and 0.113 uA in the retuned cycles at typical, and 0.237, 0.184, 0.165, 0.152 and 0.140 uA at slow.
vctl then sits about 2 mV below C1 over the cycles before the step, where the held runs, which never
release the detector, see it above C1.

Each corner's first start (C1 and the lag of vctl below it, from the CI lock search) was run three
ways. The held deck was rerun as it is, and once more with a current source that sinks the pump
current of the CI run's retuned cycles from vctl, one value a reference cycle, from the release time
of the cycles (1 ns before the first regular fb edge) on. The cycles were rerun to half a cycle past
the sixth edge. A held run's frequency error is given as the drift that it would cause, which is -(f
- 6.4 GHz) / (6.4 GHz x 200 MHz).

===================================  ==============  ===========  ==============  ===========
Run at the first start               typical drift   typical      slow drift      slow
                                     (ps/cycle)      vctl - C1    (ps/cycle)      vctl - C1
                                                     (mV)                         (mV)
===================================  ==============  ===========  ==============  ===========
held, as in the bench                -0.122          +0.90        -0.028          +0.48
held, with the pump current          +0.196          -1.52        +0.388          -2.07
cycles, rerun                        +0.356          -1.76        +0.349          -2.08
===================================  ==============  ===========  ==============  ===========

The typical start was C1 at 0.520863 V with vctl 15.82 mV below it, and fb ran in order from 3.552
ns. The slow start was 0.523770 V and 10.22 mV, from 7.839 ns. The batch reruns of the cycles gave
the CI drifts to the last digit. The pump current accounts for 0.32 of the 0.48 ps a cycle that the
held run misses at typical, and for all of the 0.38 ps a cycle at slow, where the held run with the
current put vctl within 0.01 mV of the cycles. At typical the first cycles sank more current in
their first cycle (0.327 uA) than the retuned cycles, and fb moved by 2.3 ps between the first and
second edges, so the first cycles there start with a transient that the held run does not have.

A lock search with the pump current
-----------------------------------

The held run with the pump current comes much nearer the cycles than the bench's held run. A C1 was
predicted from it by one secant step with the deck gain of the CI lock search (176.6 MHz/V at
typical, 221.4 MHz/V at slow), an alignment run was made at that C1 with the same lag, and the
cycles were run to the pause with ref placed on the fb edge that the alignment run found.

=======================================  ==============  ==============
Figure                                   typical         slow
=======================================  ==============  ==============
C1 of the CI lock search (V)             0.520863        0.523770
C1 predicted with the pump current (V)   0.522280        0.526011
C1 after the CI retune (V)               0.523441        0.525788
fb in order from, predicted C1 (ns)      7.304           7.213
drift at the predicted C1 (ps/cycle)     +0.110          -0.024
drift after the CI retune (ps/cycle)     -0.050          -0.030
=======================================  ==============  ==============

Both corners land under the 0.2 ps a cycle limit, so no retune would follow. At typical the margin
is only 0.09 ps a cycle, against the error of 0.16 ps a cycle that the held run left at the first
start. A lock search built this way needs two held runs and an alignment run, as the bench's search
does now, and the held runs with the current source took 136 s (typical) and 106 s (slow) against
121 s and 109 s for the same decks without it. It saves the first cycles to the pause (108 s at
typical and 109 s at slow in the reruns) and the alignment run of the retune (36 s and 39 s), or
about 145 s a corner.

The pump current used here came from the CI run's retuned cycles, which a bench cannot have before
its lock search. A block run of the detector, pump, filter, bias, refbuf, preset and tune monitor,
released with ideal fb edges near the lock offset, was tried as the source. With ref at the lock
offset (fb - ref of -2.35 ps at typical and +3.03 ps at slow) and vctl started at C1, the pump in
that run sank a steady 0.29 to 0.31 uA at typical and 0.44 to 0.46 uA at slow over five cycles, and
vctl settled 5.0 and 7.7 mV below C1. It shows neither the level nor the decay of the current in the
whole deck, so it cannot stand in for it as built. A first try with vctl started at the lag below C1
and ref a few ps off the lock offset sank 0.43 to 0.60 uA. Why the block run holds a steady current
was not found.

Step agreement
--------------

step_agreement_pct carries a straight line through the five offsets before the step (second to sixth
edge) over the ten edges after it, and reports the largest difference between the change so measured
and the model's response, in percent of the step. The retune deck of each corner was rerun as it is
and with C1 and vctl 0.3 mV higher and lower. Both changed starts moved fb by whole counter cycles
(in order from 5.428 ns against 7.304 ns at typical, 5.338 ns against 4.713 ns at slow). Run with
the edges of the CI deck, those starts left fb hundreds of ps from ref, and the runs were discarded.
Each start was then given its own alignment run, and its reference edges and release were moved with
fb. The last column reads the same edges against the mean of the last three offsets before the step
in place of the line. It is given only to show the share of the line, and the bench was not changed.

================  ===========  ===============  ===================  =====================
Corner, C1 start  Pre-step     step_agreement   Worst residual,      Against mean of last
                  trend        (%)              edge 9 (ps)          three offsets (%)
                  (ps/cycle)
================  ===========  ===============  ===================  =====================
typical, -0.3 mV  +0.011       2.93             0.59                 3.57
typical, CI       -0.050       6.05             1.21                 3.37
typical, +0.3 mV  -0.070       4.19             0.84                 0.49
slow, -0.3 mV     +0.035       16.44            3.29                 18.49
slow, CI          -0.030       17.56            3.51                 16.02
slow, +0.3 mV     -0.066       18.55            3.71                 15.04
================  ===========  ===============  ===================  =====================

The reruns of the CI starts gave the CI run's offsets to 0.001 ps, and the figure read from the
table is 6.05% at typical and 17.56% at slow (6.068% and 17.57% in the bench, which uses the
unrounded model). Starts 0.6 mV apart spread the figure over 2.9 to 6.1% at typical and over 16.4 to
18.6% at slow, while the pre-step trend moved by 0.08 and 0.10 ps a cycle. Because the changed
starts also moved fb by two counter cycles, the spread holds both the start voltage and the time at
which the cycles begin.

At typical the spread is as large as the figure, so half of the CI figure (6.05% against 2.93%)
follows the start and the line through the pre-step offsets. Reading against the mean of the last
three offsets does not remove that share (0.5 to 3.6%), since the pre-step offsets curve after the
first edge rather than follow a line. At slow the residual grows to 3.3 to 3.7 ps by the tenth edge
in every run, so most of the figure there is a difference between the loop's response and the model,
and the start moves it by about one point either way. Note that the step has opposite signs at the
two corners (ref 20 ps later at typical, 20 ps earlier at slow). The deck recovers faster than the
model at typical and slower at slow.

What was not run
----------------

- The fast corner was not studied, since its first cycles ran in lock.
- No complete lock search with two held runs carrying the pump current was run. The prediction above
  used one such run at the CI start and the deck gain of the CI search.
- The cycles after the step were not run at the predicted C1, so no step_agreement_pct is given for
  a run without a retune.
- The effect of the release time of the current source in the held runs was not measured.
- No signoff run was made, and no bench code was changed.

What the next attempt should build
----------------------------------

- A lock search whose two held runs sink the pump's post-release current from vctl, from the release
  time of the cycles on, start vctl at the cycles' own lag, and read the lock point against C1
  itself rather than against the mean of vctl. With the current taken from the retuned cycles it
  lands at both corners, and it saves about 145 s a corner. The margin at typical (0.09 ps a cycle)
  is small, so the next attempt should also find the typical error of 0.16 ps a cycle that the held
  run leaves at the early start (fb in order from 3.55 ns).
- A source of that current inside the same bench run, before the lock search. The block run tried
  here does not give it. The whole deck's current is the figure to match, 0.254, 0.182, 0.153, 0.131
  and 0.113 uA by cycle at typical and 0.237, 0.184, 0.165, 0.152 and 0.140 uA at slow. The
  divider's own fb edge and the core's load on the bias are the differences to try first.
- The release time inside the held runs. It is 1 ns before the first regular fb edge, which moves by
  whole counter cycles with a few tenths of a mV of start and is known only while the run goes.
  Running the alignment run before each held run fixes it, but costs about 75 s of the 145 s.
- Any change that is meant to lower step_agreement_pct at typical should be judged against the
  spread of about 3 points that the start alone gives. At slow, the difference between the deck's
  response and the model is the part to work on.

Runs
----

Every deck below is a copy of a CI deck of commit f28651c at the corner given, run on the schematic.

=====================================================  ===============  ============
Deck                                                   typical CPU (s)  slow CPU (s)
=====================================================  ===============  ============
held_second.sp at the first start, as it is            120.8            109.2
held_second.sp at the first start, with pump current   136.4            106.2
ten_cycles.sp at the first start, to the pause         108.2            109.0
align_lock.sp at the predicted C1                      36.4             39.1
ten_cycles.sp at the predicted C1, to the pause        112.8            108.3
ten_cycles.sp of the retune, as it is                  263.4            233.6
align_lock.sp at the retune start +0.3 and -0.3 mV     41.0, 42.0       33.8, 35.4
ten_cycles.sp of the retune, +0.3 mV                   243.7            250.0
ten_cycles.sp of the retune, -0.3 mV                   244.6            253.6
detector and pump block run, two settings              46.6, 49.4       46.0, 54.7
=====================================================  ===============  ============
