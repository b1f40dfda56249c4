Drift before the step at slow, and the retune
=============================================

In the run of .ci/run on commit cd115ec the ten transistor cycles at slow drifted by -0.30 ps a
cycle before the reference step, against the 0.2 ps a cycle that the bench requires. The held runs
had put the deck within 0.17 MHz of 6.4 GHz, but with the detector released the cycles ran about
0.38 MHz fast. The bench then stopped, and every loop figure of that corner was lost with it.

The bench now retunes the deck once when the drift is too large. A drift of d a reference cycle is
a frequency error of -6.4 GHz times d times 200 MHz, and the deck's own gain (214 MHz/V at slow)
turns it into a tune voltage. A held run finds fb again at that voltage, and the cycles run anew.
At slow the tune voltage moved from 0.6181 to 0.6163 V, and the drift fell to -0.011 ps a cycle
(``signoff sim signoff/pll.toml loop --corner slow``, 2026-12-22, schematic). The correction ratio
is then 0.913 and the step agrees with the model within 1.7%. If the drift is still too large after
the retune, the bench keeps the lock, count and power figures and gives no correction ratio or
step agreement, so those two rows read as not measured.
