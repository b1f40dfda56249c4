Maximum step of the settling run
================================

A maximum step of 50 ps in place of 20 ps halves the CPU time of the settling run with the PPV
macromodel, but it moves the lock figures. The two settling decks that the loop bench wrote at
typical and slow, each 1.6 us long, were run again with the 20 ps step, and both were read in the
bench's way.

========  ==========  ===================  ==============  ===============  =======
Corner    Max step    lock_phase_error_ps  lock_offset_ps  settle_time_us   CPU (s)
========  ==========  ===================  ==============  ===============  =======
typical   50 ps       1.13                 1.09            1.00             264
typical   20 ps       5.73                 5.27            1.26             481
slow      50 ps       18.29                18.19           0.91             250
slow      20 ps       13.31                13.05           1.06             487
========  ==========  ===================  ==============  ===============  =======

The runs do not show which step is nearer the converged figure, only that the settled offset
depends on it, by about 5 ps at both corners. The settling run therefore keeps its 20 ps step.
