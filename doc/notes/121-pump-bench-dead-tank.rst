Unpowered tank in the pump bench's transients
=============================================

The first pump bench kept the whole oscillator on vtune in its periodic runs and took its supply
to 0 V, so that the tank would not oscillate. At the slow corner a run of four reference cycles
took about 8 s. At the typical corner a run of six cycles took 114 s, because the pump's ripple
rang the unpowered tank at about 6 GHz and the time step fell to 1.7 ps for the whole run. The
unpowered varactor also loaded vtune with only about 36 fF, against 63 fF to 220 fF over the tune
window with the core biased.

The periodic runs now leave the oscillator out. A capacitor on vtune stands for the varactor
input, valued at each tune level from an AC run at 10 MHz of the biased core at its balanced
operating point, and the core's DC current at vtune enters the charge from that same operating
point. The whole bench then takes 28 s of CPU at typical. At the slow corner, sample 1,
the zero-charge offset at the lock level moved from 11.25 ps with the unpowered tank to 11.20 ps
with the capacitor.

The capacitor is the small-signal input of a core that is not oscillating. It is 165 fF at the
lock level at slow and 175 fF at typical, against the 134 fF to 143 fF that the loop bench reads
from a step of vtune on a running core. The reference spur depends on it through the third pole.
