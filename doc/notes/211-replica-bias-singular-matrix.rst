Singular matrix at the varactor bias replica
============================================

The ripple bench at slow on commit 6fa1ac6 stopped in the kick set's static run with the core
supply 30 mV high (kicks_vdd_vco+1, band 4, vtune held at the pin at 0.503272 V, vdd_vco at
1.17 V). The operating point printed "singular matrix: check nodes xcore.replica_bias and
vcore_supply#branch", then finished by gmin stepping, and the bench treats that line as an error.
The same deck at 0.503067 V, the lock voltage of the run on 464ca6a, passed. The lock voltage had
moved by 0.2 mV because the lock runs now start from settled values, so the failure lies in the
operating point of the oscillator deck and not in the new starts. The ripple bench's split netlist
had met the same node before and seeds it.

Every oscillator deck that starts from the kick now seeds xcore.replica_bias at 1.1 V with a
.nodeset. The failing deck then passes. The deck of 464ca6a gave 6.385259704 GHz from 8 to 14 ns
with and without the seed, a difference of 0.02 Hz. A deck that starts from settled values sets
that node with its .ic and needs no seed.
