Operating point of the split ripple bench
=========================================

The ripple bench moves each supply path of vco_core onto a source of its own. In that split
netlist the first operating point at typical stopped on a singular matrix at varactor_bias,
although the same core in the plain oscillator bench found its operating point every time.
ngspice recovered by gmin stepping, but the log check treats the warning as a failed run, so the
bench stopped.

The node sits behind 6 kOhm and 10 pF with only gate resistors and the varactor gates beyond it,
and the run with the tail path at +30 mV started the solver from a guess that left the node
undetermined. The bench now gives the solver a starting value of 1.1 V for varactor_bias with
.nodeset, which is close to its settled level at every corner. The run that showed it was a
scratch run of the split bench at typical with band 8 and vtune at 0.576 V.
