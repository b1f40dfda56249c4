Slow settling of the core bias
==============================

A staircase of vtune read the tuning curve up to 2 MHz low against separate runs, and a single
run drifted by 2 to 8 MHz over its first 100 ns. Three nodes of vco_core settled slowly. The RC
filter on the tail gate (50 kOhm, 2 pF) took charge through the tail's gate-drain capacitance
whenever the tail node moved, and released it over 150 ns. Without the filter, the 10 uA diode
alone held the tail gate, and it recovered in about 20 ns. The replica node took the charge that
each vtune step pulls through the gate resistors, and recovered in about 10 ns.

The tail gate is now driven by a tenfold current stage (100 uA), which holds it within 1 kOhm,
the replica node lost its own capacitor, and the center node got 6 pF. A run now settles within
0.1 MHz in 30 ns. The runs that showed it were scratch runs of 100 to 200 ns at slow with band 5.
The vco bench's staircase of 34 ns a band and its separate run at the lock point are described in
doc/notes/84-tuning-staircase-dwell.rst.
