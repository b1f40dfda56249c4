Tail current source out of saturation
=====================================

The first-cut tail (360 um by 0.3 um at a mirror ratio of 30) had about 0.15 V between vdd_vco
and the tail node in oscillation at typical and 0.13 V at slow, against a saturation voltage of
0.23 to 0.28 V. It ran in triode, so its current, the swing and through the core's MOS
capacitance the frequency all followed vdd_vco. Fed from a source of their own, the tail device
alone pushed by -1108 MHz/V at typical and its mirror by +857 MHz/V. Together the tail path gave
-282 MHz/V of the core's -467 MHz/V.

The stack of the two pairs (0.87 V of thresholds plus their overdrive) leaves no more headroom at
1.14 V, and wider pairs would add to the tank. The tail was therefore made wide and long and its
current lowered, so that it stays near saturation. Static runs of the tail path alone (band 8,
vtune 0.576 V, plus and minus 30 mV) gave:

==========================  ===========  =====================  ==================  ======================
Tail                        Mirror       Typical (MHz/V)        Slow (MHz/V)        Fast, band 15 at 0.30 V
==========================  ===========  =====================  ==================  ======================
360 um by 0.3 um (first)    30           -282                   n/a                 6.215 GHz
2400 um by 0.3 um           22           -158                   -127                n/a
7200 um by 0.5 um           20           -97                    -106                n/a
7200 um by 0.5 um           16           -71                    -44                 6.314 GHz
7200 um by 0.5 um           25           -160                   -195                6.239 GHz
14400 um by 0.5 um          25           n/a                    -188                6.238 GHz
==========================  ===========  =====================  ==================  ======================

The lower current is what helps, and it is what the range cannot afford. The core's MOS
capacitance falls with the swing, most of all at the fast corner, so a mirror of 16 lifted
band 15 at 0.30 V to 6.314 GHz at fast, 74 MHz above the limit of 6.24 GHz. A mirror of 25 kept
fast inside the range, but with the wide tail in saturation the slow corner then drew its full
PTAT current (3.18 mA for the whole core), swung 0.91 V and brought band 0 at 0.85 V down to
6.558 GHz, below the limit of 6.56 GHz (vco bench at slow, stopped after band 0). The first-cut
tail balances the corners only because it runs short of headroom at slow.

The tail therefore stays as in the first cut, and the supply ripple is kept out of the core at
50 MHz instead (see the note on supply coupling through the tail). The capacitor on the tail node
raised the swing at slow from about 0.76 V to 0.84 V at band 0, so range_high at slow is now
6.574 GHz, 14 MHz clear of its limit rather than 33 MHz (vco bench at slow). A core current that falls
with temperature, or a bank whose fixed share moves the fast corner down by about 100 MHz without
moving slow, would let the current drop. Neither is in this change. The runs above were scratch
runs of the split oscillator bench at typical, slow and fast.
