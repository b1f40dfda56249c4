MOS-dominated tank and the corner spread
========================================

With 160 um PMOS and 80 um NMOS pairs the core's own capacitance made up most of the tank. Its
capacitance rises at the fast corner (ff, -40 C) and falls at slow, so band 0 ran 3% high at slow
and 3% low at fast, the opposite of a cap_cmim tank. The fast corner then set the top of the
range and the slow corner the bottom, and the gain, which follows the cube of the frequency,
spread from 117 to 216 MHz/V over the bands and corners.

Runs at the typical corner with one corner parameter changed at a time showed where the shift
came from. The ff models lowered band 0 by 2.3%, 125 C raised it by 0.8%, 1.14 V raised it by
0.7% and the cap_cmim worst case lowered it by 0.9%.

The pairs were cut to 96 um and 48 um and the fixed cap_cmim was raised to 0.26 pF, so the two
shifts cancel at band 0. The full bank is cap_cmim, so at band 15 the tank still leans toward
cap_cmim and slow sits about 2% below fast there. With the corners balanced, the range needs only a
25 MHz step, and the typical lock point moved to band 8, because the bank no longer has to add
more capacitance at fast than it removes at slow.
