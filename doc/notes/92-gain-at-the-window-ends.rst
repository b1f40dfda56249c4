Gain at the ends of the tune window
===================================

The filter of the note on the margin at the highest pump current was sized for oscillator gains of
145 to 225 MHz/V. The model bench measures the local gain of the band in use at eight tune levels
from 0.30 to 0.85 V, and at the low end of the window it reads less than 145 MHz/V at every
corner.

==========  ==============================  ==========================  ==================
Corner      Local gain over the window       Lock point gain             Margin (model)
==========  ==============================  ==========================  ==================
typical     117.4 to 181.8 MHz/V             173.0 MHz/V                 67.5 deg
slow        86.8 to 229.4 MHz/V              224.6 MHz/V                 65.2 deg
fast        113.7 to 167.4 MHz/V             163.9 MHz/V                 63.7 deg
==========  ==============================  ==========================  ==================

The ranges come from the model bench's runs, the typical one from a repeat of its window runs by
hand. At the three corners the margin holds, because the pump current is 106 to 113 uA. The crossings
reach 65 uA, and a low pump current with a low gain puts the crossover close to the zero. With the
fast corner's measured filter, delay and varactor input and 65 uA typed in, the model gives 56.7 deg
at 113.7 MHz/V and 52.0 deg at 86.8 MHz/V. The high crossing keeps 60.3 deg (157 uA with the slow
corner's parts at 229.4 MHz/V).

No crossing run measured the gain at the window's low end, so whether a cold, slow part reaches
65 uA and 87 MHz/V together is not known. The low gain comes from the varactor's C-V curve
flattening near 0.30 V, which the varactor bias moves over temperature.

Two fixes were computed and neither is applied yet. Holding at least 145 MHz/V over the whole window
is a change of vco_core, and with it the present filter keeps 60.5 deg at 65 uA. A larger C1 of
36 pF (five 7.2 pF plates, R1 unchanged) gives 60.4 deg at 65 uA and 86.8 MHz/V and 61.4 deg at the
high crossing. It also moves the zero to 0.22 MHz and slows the settling tail, so the loop bench
must run with it before it is taken.
