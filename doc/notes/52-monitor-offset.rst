Tune monitor threshold offset
=============================

Ten mismatch samples of the first complete tune_monitor at the typical corner (the kit's
mismatch sections for the MOS devices and rppd, seeds 1 to 10, rising ramps of 1 mV a clock
cycle) gave a threshold spread of 11.8 mV rms for tune_low and 8.9 mV rms for tune_high, with one
sample 25 mV from its tap. The kit's mismatch coefficients give only 4.4 mV and 7.8 mV for the
input pairs alone.

The cause is the latch behind a preamplifier of low gain. A DC sweep gives a gain of 2.6 for the
low preamplifier and 3.6 for the high one at typical, because each input pair runs in moderate
inversion and a larger load would leave the cascodes without headroom at the slow corner. The
latch's minimum-size cross-coupled devices then add more offset than the input pair.

The cross-coupled devices of both latches are now 1 um by 0.26 um, which brings the same ten
samples to 9.7 mV rms for tune_low and 7.9 mV rms for tune_high. Input pairs of 2 um by 0.25 um
were also tried. They keep the area and raise the gain to 3.8 and 4.5, and the spread fell to
7.1 mV and 7.2 mV rms, but the kickback onto vtune rose to 7.7 aC (51 uV on 0.15 pF) at 0.85 V
and slow, and to 5.6 aC at 0.30 V and fast. With the whole tail current on the vtune side, that
side's cascode leaves saturation, and the wider device couples more of the latch's kick through
its gate-drain overlap. The input pairs therefore stay at 1 um by 0.5 um, and the latch inputs
stay at 0.5 um, because both set the kickback.

With the present schematic, five samples (seeds 1 to 5) at each of the other corners give
10.6 mV rms for tune_low and 11.2 mV rms for tune_high at slow, with the worst sample 25 mV below
the high tap, and 8.5 mV and 6.8 mV rms at fast.
