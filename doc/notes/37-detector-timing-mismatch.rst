Detector timing mismatch dominated the static phase error
=========================================================

The first detector used 0.5 um to 2 um wide devices in its clock-to-output path. Twenty mismatch
samples of a scratch transient of the detector and pump at the slow corner (vctl at 0.576 V) gave
zero-charge offsets with a sigma of 8 ps and a worst sample of +29 ps. With mismatch switched off
in the pump and in the two clock drivers of the bench, the detector alone still gave 4.8 ps of
sigma. The clock-to-output stack, the output inverter and the output drivers are now two to three
times wider, and the pump's gate inverters twice as wide. Together with the symmetrical dummy
buffer of the dummy node offset note, the same twenty samples now give a mean of +10.9 ps, a
sigma of 6.0 ps and a worst sample of +23.8 ps.
