Tuning staircase on a slow core bias
====================================

The first tuning run of the loop bench stepped vtune through five levels in one transient, 10 ns
a level. At the preset voltage it read 6.4032 GHz, while a fresh run of the same band at the same
voltage read 6.4148 GHz, so the lock point came out 70 mV away from where the fresh runs put it.

The core's bias has a mode slower than 100 ns. A plain run of 120 ns at one tune voltage drifts
by 2 MHz over its length, and a step of vtune leaves part of its effect to that slow mode, so a
staircase reads the curve of a bias that has not caught up.

Each point of the tuning curve is now a fresh run measured over the same window as the band
search (8 to 14 ns), so the band choice and the lock point are read in the same way. The
difference between the fast gain (the mean of the PPV) and the gain of fresh runs stays visible
in the bench's printout, because the bench prints both.
