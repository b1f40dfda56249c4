Replica amplifier latched above 0.70 V
======================================

The first replica amplifier of the pump had 2 um by 2 um PMOS loads on its n input pair. A DC sweep
of vctl in a scratch deck of the schematic at the slow corner showed the pump in balance up to
0.70 V, and then the replica node stuck at 1.05 V with the up current at 280 uA. The loads needed
0.73 V of source-gate voltage at 5 uA, which left the plus input device of the n pair in triode
once its source rose with the input. The amplifier then lost its gain and settled in a second,
wrong operating point.

The loads are now 6 um by 1 um (0.48 V at slow), so the n pair keeps 0.2 V across it at 0.85 V.
The same sweep then held up and down within 0.25% of each other from 0.30 V to 0.85 V.
