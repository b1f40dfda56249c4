Pump bench lost mismatch samples at the operating point
=======================================================

The first 20-sample runs of the pump bench at the slow corner lost two to three samples each. In
some samples ngspice reached the operating point only through gmin stepping, and that stepping
printed a singular matrix at the internal nodes of the preset divider's rppd units, which voids
the run. With gmin stepping switched off (gminsteps=0) the operating point went through source
stepping, but source stepping then failed outright in other samples (trouble at ref_in, band0 and
xrefbuf.input_b). No sample reached its operating point by plain Newton iteration, with or
without the oscillator on vtune.

The decks now set rshunt=1e12, a 1 TOhm shunt from every node to ground, and keep ngspice's
default order of gmin and then source stepping. All 20 samples then reach every operating point
without a warning. The shunt adds under 1 pA to vctl, against a node leakage of 0.19 nA at 0.30 V
and a budget of 20 nA.

The operating point is also not unique to the last few picoamperes. The same deck gives a node
current of -40 pA at 0.85 V when it is solved first and -56 pA when it follows the point at
0.30 V. Later runs of a sample are therefore not compared by their currents. Each run prints the
threshold shifts that eight devices drew, from the bias cell to the preset, and the bench refuses
a run whose shifts differ from the first run's.
