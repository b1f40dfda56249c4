Narrow clock pulses from the E-TSPC output latch
================================================

In the E-TSPC stage the output latch node s3 rises in the clock low phase and falls in the clock
high phase, so an output taken from s3 is high for about one input period in every two. The
second stage then gave div8 a clock that was high for only 27% of its period at the slow corner,
about 170 ps at 6.4 GHz in. A scratch run of the vco_buffer, both stages and div8 at slow divided
by 32 at 7.0 GHz but stalled at 7.4 GHz, with the counter's internal clock reaching only 0.8 V and
its first master never capturing. Stronger clock drivers in div8 alone did not help enough, and a
retiming TSPC n latch after s3 could not pass the signal within the 64 ps clock high phase at slow.

The output is now taken from s2, which switches only on falling clock edges and so divides with
a duty cycle near 50%. A near-minimum inverter on s2 keeps that node fast, and two more inverters
taper up to the next stage's clock input. In scratch runs at slow the second stage's output duty
stayed between 47% and 57% from 1 GHz to 8.2 GHz in, the whole chain divided by 32 up to 7.8 GHz
in, and the stages toggled up to 8.2 GHz, or 8.6 GHz in the divider bench's own sweep.
