Model bench run time
====================

The model bench has a budget of 12 CPU minutes a corner. Its first run at typical took 29.4
minutes, of which the start-up transient took 1381 s. That transient is the startup bench's own
run, 2 us after en at 2.44 ps steps, while bias and oscillator start in under 0.1 us at every
corner. The block runs, the window of tuning runs, the neighbouring bands, the filter, the vctl node
and the detector took the other 6.4 minutes.

The bench leaves out the PPV of vtune that the shared block runs make, because the model takes its
gain from the static tuning curve and a run of 25 kicks takes about 16 minutes. The start time now
comes from centerstrobe.startup, which runs only until the start has settled. With it the bench
took 8.3 minutes at fast, of which the start-up run took 103 s.

Once the one-transient PPV of vtune, vdd_vco and the tank and the noise runs are added, the bench
will need about 6 more minutes, so the budget will be missed by a few minutes unless the block runs
share their tuning points with the window runs.
