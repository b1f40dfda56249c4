Macromodel edges under a long time step
=======================================

The first constant-input check of the macromodel ran with a maximum time step of 100 ps. Its
excess phase was exact, but the fb edges read from the waveform scattered by up to 30 ps a cycle,
because the behavioural edge source holds no charge that the step control can watch and the
simulator stepped across whole edges.

With a 20 ps limit the scatter fell to 0.16 ps at worst over 80 cycles (a hand run at a constant
tune voltage 1 MHz off the target), and with 5 ps to 0.014 ps. The settling run uses the 20 ps
limit, because there the transistor detector refines the steps around each edge anyway, and it
takes about 3 minutes for 2 us. The bench's own model check uses the 5 ps limit.

A second trap showed in the check itself. At the lock voltage the period is exactly 5 ns, a whole
number of maximum steps, so every edge falls at the same point of the time grid and the check
reads a perfect period whatever the model does. The check now holds vtune 10 mV away from the lock
voltage and compares the period with the static curve at that voltage. At typical it gives a mean
error of 2e-5 ps and a worst cycle of 0.014 ps.
