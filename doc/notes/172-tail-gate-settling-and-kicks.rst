Tail gate settling and the kick extraction
==========================================

With a 1920 um by 1 um tail and its 240 um by 1 um diode (commit 749158e), the ripple bench at
typical stopped in the kick extraction: "the kick at phase 0.624 departs by 1.056e+08 from the
others". The kick run found the core 1.79 MHz above the frequency read 8 to 14 ns after the start,
so the kicks slid against the cycle, as in the first attempt with a filtered varactor bias.

The tail gate carries about 13 pF of gate capacitance, and the 300 uA diode drives it through
roughly 0.3 kOhm. When the oscillation starts, the tail node falls by about 8 mV and the tail
gate moves by 2.4 mV, with a time constant near 8 ns. Scratch runs of the oscillator bench deck
(typical, vtune held at the pin, frequency over 5 ns windows from the given time) gave:

=================================================  ==============  ============  ============  ============
Tail and diode                                     Band, vtune     From 5 ns     From 15 ns    Settled
=================================================  ==============  ============  ============  ============
1920 um by 1 um, 100 uA diode, 10 pF gate cap      7, 0.576 V      6.3697 GHz    6.3711 GHz    6.3750 GHz
1920 um by 1 um, 300 uA diode (749158e)            7, 0.576 V      6.3717 GHz    6.3745 GHz    6.3755 GHz
960 um by 0.5 um, 300 uA diode (b9fd6f7)           6, 0.50 V       6.4052 GHz    6.4055 GHz    6.4055 GHz
1440 um by 0.5 um, 300 uA diode (5c64e51)          7, 0.646 V      6.3436 GHz    6.3437 GHz    6.3436 GHz
=================================================  ==============  ============  ============  ============

The tail and its diode were shortened to 0.5 um at the same ratio, which cuts the gate capacitance
by four and settles the core within 10 ns. The ripple bench at typical then placed its kicks at
the frequency it read ("the core runs -0.00 MHz from the given frequency") and extracted both
PPVs. A capacitor on the tail node (1000 um by 10 um MOS) held the tail node at 50 MHz, but the
node then took more than 50 ns to move from its operating point to its level in oscillation,
which spoils both the kicks and the ripple fit, so it was not kept.
