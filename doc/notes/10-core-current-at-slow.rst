Oscillator core short of current at slow
========================================

The first core had pairs of 40 um (NMOS) and 80 um (PMOS) under a 3 mA tail. At the slow corner
with band 15 it drew only 1.5 mA and swung 0.47 V per side, below the 0.6 V that the core must
reach. At 1.14 V the stacked NMOS and PMOS gate voltages left the tail in triode, so less current
gave less swing and the swing in turn drew less current.

Doubling both pairs let the stack pass 2.6 mA at slow and raised that swing to 0.90 V. The pairs
were later trimmed to 48 um and 96 um to balance the corners (see the note on the MOS-dominated
tank), which still swings 0.70 V per side at slow with band 15. Scratch staircase runs of bands 0
and 15 at every corner, first with a 10 uA stand-in for the bias cell, showed both states.
