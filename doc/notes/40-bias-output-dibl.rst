Bias output current followed the pin voltage
============================================

The first bias had a plain NMOS mirror on each output (sg13_lv_nmos, L of 2 um). A hand DC sweep
of that schematic at the typical corner showed the sink current rise from 14.2 uA to 18.3 uA as the
pin went from 0.35 V to 1.05 V, a change of 29%. The cause is drain-induced barrier lowering in the
low-threshold devices near weak inversion. A lone device at 8 um length still changed by 11% over
the same range, so longer channels alone could not fix it.

Each output now has a cascode, and the cascode gate comes from a diode standing on an rppd drop
equal to the core resistor at twice the core current. Every mirror device then sits at 2 I R
(about 0.12 V at typical), which follows absolute temperature as the saturation voltage does. The
same sweep of the present schematic moves the current by 3.7% at typical, 4.3% at slow and 3.2% at
fast over the pin range from 0.35 V to vdd less 0.15 V.
