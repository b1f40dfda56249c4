Kick signs in step on two pins
==============================

The first run of the kick set at typical gave kicks of both pins the same sign in each round,
changing from one round to the next. The record then fitted to 6.05 fs rms against 0.6 fs for a
quiet stretch, with the misfit in the 64 cycles after every vdd_vco kick. The slow settling of the
supply path carried on into the following vtune kick, and because the two pins changed sign
together it shifted every vtune response the same way. With exponentials for the settling added
to the fit, the vtune mean moved from -44 to 231 MHz/V as their time constants changed, against a
static gain of 176.6 MHz/V.

Each pin now takes its signs from its own Walsh row, and the rows of any two pins are orthogonal,
so the settling of one pin cancels in the mean of the other. A run with these signs fitted to
0.62 fs rms, and the means came within 2.1% of the static figures.

A train of vtune kicks alone, 32 cycles apart, read a mean of 189.4 MHz/V, or 7.2% over the static
gain, because every kick still settled from the one before. ``extract_ppv`` therefore takes vtune
from the kick set of vtune and vdd_vco, which leaves 96 cycles between vtune kicks.
