Oscillator gain over every band
===============================

The gain over the tune window must lie between 145 and 195 MHz/V in every band at every corner,
a ratio of 1.34. Three designs were run through the vco bench's tune staircase, and none holds the
whole ratio.

The gain follows the cube of the frequency across the bands, and the varactor's C-V step is
smeared by the gate swing, so a smaller swing gives a steeper curve. The slow corner has the
smallest swing (0.7 to 0.8 V) and the fast corner the largest (1.15 V).

=================================================  ======================  ======================  ======
Design                                             Lowest (MHz/V)          Highest (MHz/V)         Spread
=================================================  ======================  ======================  ======
0.26 pF coupling cap, 32 um varactor, large pairs  139, band 15 at fast    223, band 0 at slow     1.61
0.49 pF coupling cap, 112 um and 56 um pairs       144, band 15 at fast    196, band 0 at slow     1.36
0.49 pF coupling cap, 96 um and 48 um pairs        145.3, band 15 at fast  195.7, band 0 at slow   1.35
=================================================  ======================  ======================  ======

The larger coupling cap passes more of the swing to the varactor gate and cut the vtune input
capacitance by 30% at the same gain. Splitting each varactor into two halves whose gates
were biased from 70 to 580 mV apart was also run at slow. It left the ratio of peak to mean slope
near 1.2, because the gate swing, not the C-V step, sets the width of the curve.

The last design misses by 0.7 MHz/V at band 0 at slow (195.7 MHz/V), and its lowest figure,
145.3 MHz/V at band 15 at fast, leaves no room to lower the varactor. Meeting the ratio would need a
varactor slice switched with each bank bit, which the capbank ports do not allow, or amplitude
control in the core.
