div8 slave latch too slow at the slow corner
============================================

The first div8 used transmission-gate latches whose clear was a NOR gate in the forward path of
both the master and the slave. At the slow corner the slave node charged from the master's NOR
output through its two series PMOS devices and a 0.4 um pass gate, while the counter clock was high
for only 220 ps of its 625 ps period. The slave node took about 100 ps to rise, its own feedback
pulled it back when the clock fell, and its output then hung near 0.3 V for about 150 ps. The
slave lost some captures, the recovery run at slow showed undecided states, and the counter never
settled into the legal sequence within the 31 cycles simulated (the bench printed 31 as a lower
bound).

The master now clears through a NAND gate, so the node that drives the slave is charged by one
PMOS device, and the slave is a plain inverter whose input a PMOS device pulls high while en is
low. The pass gates, the NAND and the clock drivers were widened, which is still within the
0.5 mW budget. The recovery run then gave 5 cycles at all three corners.
