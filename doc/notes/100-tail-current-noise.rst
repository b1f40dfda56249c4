Bias noise on the oscillator's tail current
============================================

The first noise estimate of the loop gave 3.3 ps rms from 10 kHz to 100 MHz at typical, 1.3 ps at
slow and 3.8 ps at fast, against the specification's 1.5 ps. The bias and tail share alone was
3.3, 1.3 and 3.8 ps, where the plan allows 0.10 ps. Every other source stayed within its budget
at every corner (oscillator 0.08 to 0.10, pump 0.10 to 0.17, filter resistors 0.08 to 0.12,
divider, detector and buffers 0.02 to 0.06 ps).

The tail of vco_core copies the 10 uA of ibias_vco 300 times, through the 1.2 um diode, the
tenfold current stage and the tail diode, with no filter on the way. The tail current therefore
carries the noise of the beta multiplier and of the small mirror devices, scaled by 300. The
noise runs put it at 1.4 nA/rtHz at 1 MHz and 26 nA/rtHz at 1 kHz, on about 2.6 mA. The core's
frequency moves by -92 MHz per mA of its supply current, through the amplitude and the core's
own capacitance, so the bias noise becomes about 130 Hz/rtHz of frequency noise at 1 MHz
(-80 dBc/Hz of phase noise). The loop removes it only below its 1.8 MHz crossover.

The fix belongs to vco_core and bias, and must keep the core's bias settling that a filter on the
tail gate once spoiled. In the model, the bias share falls to 2.1 ps with the bias noise low-passed
at 1 MHz, to 0.58 ps at 100 kHz and to 0.09 ps at 10 kHz, and to 1.1 ps if the noise power is
cut by ten. A filter ahead of the tenfold stage, where no large gate sees the tail node, a larger
and quieter reference current, or a core whose frequency follows its current less are the ways
open. The jitter row stays unmet until one of them lands.

The figures come from the model, the phase-domain loop with the filter values measured at each
corner, and its noise sources come from .noise runs of the schematic at each corner's lock point
(band 8 at typical and fast, band 5 at slow). The filter what-if figures are at typical.
