Start state of the detector run
===============================

The model bench's detector run drives ref and fb through two refbuf copies into the pfd and the
pump, with vctl held at the lock voltage, and reads the delay from ref's rising edge to half the
pump's current peak. The run starts from the DC operating point, and the measured edge is the
first one. In lock, every ref edge finds the pfd in the state that the reset after the previous
edge pair left, which the operating point is not.

What was seen
-------------

The detector decks of the CI run of f28651c (schematic) were run in a scratch folder with ngspice
45 and the ref edge moved, fb following 1 ns later as in the bench. A second variant kept the edge
at 1 ns and ran on to the next edge pair 5 ns later.

==========================  ===========  ===========  ===========
Delay (ps)                  typical      slow         fast
==========================  ===========  ===========  ===========
first edge at 1 ns          61.04        82.81        43.01
first edge at 3 ns (CI)     61.04        82.81        42.74
first edge at 10 ns         106.52       82.81        270.59
second edge, 5 ns later     106.48       not run      79.06
==========================  ===========  ===========  ===========

At fast the pump's current leaves zero before 3 ns with no edge at the inputs (0.013 uA at 2.8 ns,
and 106 uA from 4 ns), so the operating point is not a stable state of the pfd there. At
typical the current stays under 0.04 uA up to 10 ns, but a first edge at 10 ns reads the same
106.5 ps as the edge after a reset, so the pfd's internal state still moves. At slow the three
first edges agree.

Cause and fix
-------------

The operating point leaves the pfd's flip-flops in a state that a reset never produces, and at
typical and fast that state drifts within a few nanoseconds. The delay read from it is 45 ps short
at typical and 36 ps short at fast against the delay after a reset, and the fast corner's CI
figure was read while the drift had already begun.

The model bench now reads the delay at the second ref edge, after one edge pair has reset the pfd.
That adds 5 ns at 2 ps steps (about 6 s of CPU a corner) and raises loop_delay_ns by about
0.045 ns at typical and 0.036 ns at fast, which by estimate lowers the phase margin by 0.03 deg at
the 1.85 MHz crossover of typical. The bench's figures with the fix are those of the whole CI run
that follows it.
