CPU time of the startup, divider and pump benches
=================================================

Two cuts take CPU out of the startup and divider benches. The divider's toggle edge is found by
bisection of its frequency grid, and the startup bench ends its run at a check once the start has
settled. A third, for the pump bench, was tried and taken out. start_us, recovery_cycles and
max_toggle_ghz came out exactly as in the baselines. The bisection takes a pass at one frequency
to mean that every lower one passes, where the old sweep ran every point up to the first failure;
it still runs the bottom of the grid, 6.4 GHz, first. The startup bench's bias and frequency figures move by under 0.1%, because they are
read over the last 256 cycles of a shorter run.

Divider toggle search
---------------------

The bench tried the grid of 6.4 to 13 GHz from the bottom and stopped at the first failure, so it
made 11 toggle runs at typical, 5 at slow and 12 at fast, and as many again in the rerun for the
planted fault div8_no_correction. ``toggle.search`` now tries 6.4 GHz first and then halves the
gap between the highest pass and the lowest failure, which takes at most five runs on the
12-point grid (4 at typical and slow, 5 at fast). The figure is still the highest tried frequency
below which every tried frequency passed, and the tried set still holds the lowest failure above
it. The search takes a pass at one frequency to mean a pass at every lower one, where the sweep
had checked each of them. In the sweeps of the CI run on f28651c every corner passed at every
point below its edge, so the edge is the same.

The recovery run and its figures are unchanged. With the fault's patch applied to a copy of this
branch, the bench gave recovery_cycles = 30 (no recovery in the 30 cycles simulated) at typical,
so divider_recovery still catches it.

Startup run
-----------

The startup bench ran 1152 cycles after en. It now pauses 896 cycles after en and ends there if
the start already passes the settling proof, which is the same pause and proof that the model
bench uses at 768 cycles (note 83). A start that has not settled at the pause runs on to 1152
cycles and then to the longer runs, as before. The model bench's call is unchanged.

The proof reads each level over the last 256 cycles of the run, so a shorter run reads the bias
currents and the frequency before the end of their slow creep at slow (note 83). The CI tables of
f28651c, cut at the pause and measured again, give the moves below. At 768 cycles the bias
currents at slow would move by 0.4% and the frequency by 4.2 MHz, so 896 cycles was chosen.

=============  ==============  ==============  ==============
Figure         Typical         Slow            Fast
=============  ==============  ==============  ==============
start_us       no change       no change       no change
onset_us       no change       no change       no change
bias_cp_ua     -0.01%          -0.07%          -0.00%
bias_vco_ua    -0.01%          -0.07%          -0.00%
bias_start_us  no change       -0.04 ns        no change
frequency_ghz  +0.41 MHz       +1.11 MHz       +0.13 MHz
swing_v        +0.00%          +0.02%          +0.00%
=============  ==============  ==============  ==============

settled_cycles and run_cycles count the cycles of the shorter run, and fall by 251 to 256.

Pump refinements
----------------

Where the first pair of offsets does not bracket zero charge, the bench runs a refined pair at
that level. Each refined pair is a deck and an ngspice process of its own, and 16 of the 20
samples of the CI run on f28651c needed 25 of them. A trial ran the first pair in one interactive
ngspice session and each refined pair there, by altering the fb source (``alter
@vfeedback[pwl]``), which saved the parse of the netlist and the kit's models. The refined tables
were identical, byte for byte, to those of a deck of their own, but the saving was 18 s of the
bench's 366 s, and the session needed a driver of its own beside ``centerstrobe.spice``, so it
was taken out again. The bench runs its refined pairs as before.

Runs
----

Every run was ``signoff sim signoff/pll.toml BENCH --corner C`` on the schematic, timed with
/usr/bin/time, the pump bench with ``-j 1``. The baselines ran on b150737 (a tree of the same
decks as f28651c), and the cuts on this branch. Other work kept the load average between 0.3
and 7 on the 8 cores. The CI run on f28651c ran with every core busy, and took 25 to 35% more
CPU for the same runs.

=====================================  ==============  ==============  =============
Bench and corner                       CI, f28651c     b150737         this branch
=====================================  ==============  ==============  =============
startup, typical                       100 s           74 s            61 s
startup, slow                          82 s            71 s            56 s
startup, fast                          89 s            not run         71 s
divider, typical                       128 s           99 s            53 s
divider, slow                          77 s            55 s            51 s
divider, fast                          136 s           131 s           60 s
divider with the fault, typical        117 s           not run         53 s
pump, 20 samples at slow               494 s           366 s           348 s (trial)
=====================================  ==============  ==============  =============

The pump runs needed the same 25 refined pairs as the CI run. In the trial with one session the
samples that needed any took 0.3 to 2.7 s less each (5% of the bench). The bench as committed
runs the pump as on b150737. The startup transient took 73 and 71 s at typical
and slow before, and 61 and 55 s after (70 s at fast, with a load average of 6). The divider's recovery run takes 18 to 21 s and each
toggle run 7 to 9 s, so the search saves 7 runs at typical and fast and 1 at slow.

Every figure that the divider and pump benches printed was the same as in the baselines at each
corner and sample run. The startup figures are those of the table above, and the runs gave the
same moves as the cut CI tables.
