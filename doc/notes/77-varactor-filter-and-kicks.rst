Varactor bias filter and the kick extraction
============================================

The supply-rejection rework fed the varactor gates through a 6 kOhm and 10 pF low-pass (60 ns).
The oscillation itself pumps charge into that node through the varactors, so after a start the
frequency creeps for a few hundred nanoseconds. The band search, the tuning runs and the kick
placing all read the frequency within 26 ns of the start.

In the ripple bench at typical (band 8, vtune at 0.662 V, rework with the tail node capacitor,
2026-12-22) the kick run placed its kicks at 6.3966 GHz, the frequency read 16 to 26 ns after the
start, while the core averaged 6.3985 GHz over the 316 ns run. The kicks slid against the cycle and
left a gap of 0.16 cycles in phase, too wide for three harmonics, and the extraction stopped. The
model and loop benches take their PPVs from the same extraction, so the rework would have stopped
the phase margin, lock time and lock rows as well.

The rework was withdrawn from vco_core, which is again the first-cut core, and the supply spur rows
stay on the pending list. A second attempt must keep every node of the core settled within the
first tens of nanoseconds after a start, or place the kicks after the slow node has settled and
read the frequency there. The figures of the rework are kept in the notes on the pushing by path
and on the tail node capacitor.
