Tail node capacitor and the output range
========================================

The supply-rejection rework put a MOS capacitor of 1000 um by 10 um from the tail node to vss,
to keep the tail node still at 50 MHz. In the first whole sign-off run with it, the vco bench read
range_low at fast as 6.245 GHz against at most 6.24 GHz, where the first-cut core had 6.215 GHz.

Runs of the oscillator bench deck at the range's ends (band 15 at 0.30 V, band 0 at 0.85 V, 20 ns
at 2.5 ps steps, frequency over the last 8 ns) separated the changes of the rework:

===========================================  ====================  ====================
Core                                         band 15, 0.30 V,      band 0, 0.85 V,
                                             fast (GHz)            slow (GHz)
===========================================  ====================  ====================
First cut                                    6.2144                6.5930
Rework as landed                             6.2446                6.5725
Rework with the first cut's tail mirror      6.2162                not run
Rework without the tail capacitor            6.2027                6.5915
Rework without the gate capacitor            6.2446                not run
===========================================  ====================  ====================

The tail capacitor shorts the tail at twice the oscillation frequency, which changes how the
PMOS pair loads the tank. It raised the lowest band at fast by 42 MHz and lowered the highest band
at slow by 19 MHz, so both range rows lost margin at once. The capacitor was removed. The rework
without it keeps range_low 37 MHz clear at fast and range_high 32 MHz clear at slow in these runs,
and at typical the ends read 6.177 and 6.646 GHz, as the first cut did.

The tail path's supply coupling at 50 MHz that the capacitor held back is therefore open again,
and the supply spur rows stay on the pending list. A capacitor that holds the tail node at 50 MHz
without shorting it at 12.8 GHz (one behind a series resistor, for example) has not been tried.
