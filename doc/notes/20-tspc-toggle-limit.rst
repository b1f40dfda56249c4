Plain TSPC stage too slow at the slow corner
============================================

The first tspc_div2 was the nine-transistor TSPC flip-flop of a p latch, a precharged stage and an
n latch, with the output inverter on the n latch. A random search over its widths in scratch runs
of the schematic found no sizing that divided above 6.2 GHz at the slow corner behind a stand-in
clock buffer, and it failed at 6.9 GHz with a sharp-edged clock, against a target of 7.8 GHz. The clock
high phase has to discharge the precharged node through two series NMOS devices and then charge
the output node, and the clock low phase charges the first node through two series PMOS devices.
A five-stage ring of 0.5 um by 1 um inverters in the kit gives 39 ps a stage at slow (27 ps at
typical), so those two delays alone take more than the 64 ps half period.

The stage is now an E-TSPC flip-flop. Its first two stages are ratioed, with one clocked device
each and no series pair, and only the output latch keeps a series pair. With the output taken
from s3 it divided to 8.2 GHz at slow in the same scratch runs. The ratioed stages draw a static
current, so both stages together take 0.4 to 0.8 mW, which the divider budget allows.
