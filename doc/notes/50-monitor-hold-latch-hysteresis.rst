Tune monitor hysteresis from its hold latch
===========================================

In the first tune_monitor, the two outputs of each clocked latch drove a cross-coupled pair of
kit NAND2 (or NOR2) cells directly, which held the decision until the register took it. A slow
ramp of vtune at the typical corner (0.5 mV a clock cycle) showed the high comparator switching
8.6 mV above its ladder tap on the way up and 8.1 mV below it on the way down.

The cause is the hold latch. Its input that would flip the held state drives a gate whose output
switches, while the other input sits in a gate held by the opposite output and sees a different
load. The latch output that repeats the previous decision therefore falls faster, and the
comparator favours its last answer.

Each latch output now drives a kit inverter first, and the hold latch is driven by the
inverters. Only the winning side's inverter switches in every decision, whatever the previous
one was, so both sides see the same load. The same ramps of the present schematic, at 1 mV a
cycle, find both thresholds of both comparators within 1.2 mV of the tap at each corner, which is
the resolution of the ramp.
