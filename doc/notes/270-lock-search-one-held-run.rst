Lock search from one held run
=============================

The loop bench finds the lock voltage of the whole transistor deck before it runs the reference
cycles on transistors. The search now takes one held run at the block runs' lock point and steps C1
from it with the pin-driven gain of the block runs (tuning_gain_direct_mhz_per_v). A short held run
at the stepped C1 measures the tank's lift of vctl again, and the alignment run then finds fb with
the cycles' own start. The second held run of the earlier search is gone. The cycles, the judge at
the pause after the sixth edge, the retune by the drift and the rule that the step's figures are
only given from cycles that start in lock are unchanged. The retune steps with the pin-driven gain
as well.

The held and alignment runs keep their decks and stop times and only pause. A held run ends at its
pause (31 ns) if fb ran in order by 5.8 ns, which fills the window over which its frequency is read,
and an alignment run ends at its pause (7 ns) if fb already ran in order. Otherwise they run on to
their stop times as before. A pause leaves the time grid as it is, and at every corner the runs with
the pauses printed every figure but cpu_s and every offset of the runs without them to the last
digit.

Why one held run is enough
--------------------------

The second held run refined the deck's gain and the lock voltage. The deck gain that it gave (176.6,
221.4 and 152.7 MHz/V at typical, slow and fast in the CI run of f28651c) lay within 2.5% of the
pin-driven gain (172.9, 216.5 and 155.9 MHz/V), so the step from the held run moves C1 by 0.3 to
0.4 mV against the secant through both held runs. The released cycles miss the held runs' lock by
0.27 to 0.36 ps a cycle at typical and slow anyway, because the pump sinks current from vctl after
the detector's release (note 201), and the retune corrects that miss from the cycles themselves.
The short run at the stepped C1 keeps the cycles' lag, since its start is the start of the second
held run up to the detector's release, and it gave the CI lags to 0.1 mV (15.8, 10.2 and 24.9 mV).

The deck's own gain is no longer measured, and deck_gain_mhz_per_v is no longer printed. No row or
test reads it. The bench prints the gain it steps with instead.

Runs
----

Every run was ``signoff sim signoff/pll.toml loop --corner CORNER`` on the schematic, two at a
time on the shared machine, against the CI run of commit f28651c (8 cores busy). Commit 4d5877f has
the one-held-run search, and commit 6895efa adds the pauses. Every corner was run on both commits.
The slow and fast columns of the second table hold the figures of both, which were the same.

======================================  =========  =========  =========
Figure (typical)                        f28651c    4d5877f    6895efa
======================================  =========  =========  =========
lock_phase_error_ps                     3.636      3.636      3.636
deck_offset_at_block_lock_mhz           -3.251     -3.251     -3.251
drift of the first cycles (ps/cycle)    +0.356     +0.267     +0.267
deck_lock_voltage_v                     0.5234     0.5232     0.5232
fb in order from (ns)                   7.304      5.428      5.428
vco_cycles_per_reference                32 (15)    32 (15)    32 (15)
power_mw                                12.41      12.41      12.41
ten_cycles_vctl_v                       0.5215     0.5213     0.5213
drift_before_step_ps_per_cycle          -0.0496    -0.0002    -0.0002
correction_ratio                        0.8741     0.8651     0.8651
step_agreement_pct                      6.068      3.119      3.119
======================================  =========  =========  =========

======================================  =========  =========  =========  =========
Figure                                  slow       slow       fast       fast
                                        f28651c    6895efa    f28651c    6895efa
======================================  =========  =========  =========  =========
lock_phase_error_ps                     4.45       4.45       1.518      1.518
deck_offset_at_block_lock_mhz           -3.78      -3.78      -2.453     -2.453
drift of the first cycles (ps/cycle)    +0.349     +0.282     +0.057     +0.087
deck_lock_voltage_v                     0.5258     0.5258     0.6156     0.6153
fb in order from (ns)                   4.713      5.338      5.583      6.208
vco_cycles_per_reference                32 (15)    32 (15)    32 (15)    32 (15)
power_mw                                9.364      9.364      14.66      14.66
ten_cycles_vctl_v                       0.5235     0.5235     0.6158     0.6156
drift_before_step_ps_per_cycle          -0.0300    -0.0212    +0.0571    +0.0869
correction_ratio                        0.9037     0.9035     0.8888     0.8878
step_agreement_pct                      17.57      17.62      1.218      1.023
======================================  =========  =========  =========  =========

Every figure printed before the lock search is the same at each corner. At typical and slow the
first cycles still drift by more than 0.2 ps a cycle and are retuned, and the retune lands C1
within 0.2 mV of the CI run's. The typical start now begins with fb in order from 5.4 ns rather
than 7.3 ns, and step_agreement_pct moves from 6.07 to 3.12%, inside the spread of 2.9 to 6.1% that
note 201 found for starts 0.6 mV apart. At fast the cycles run in lock from the first start, as in
CI, with a drift of +0.087 ps a cycle against +0.057, and no retune follows.

CPU time
--------

Each step's time is as the bench printed it (one core). The CI run had every core busy, and the runs
here shared the machine with two to four other simulations, so the steps that did not change (the
block runs and the settling run) took 5 to 30% less than in CI. Compare the lock search steps with
that in mind.

========================================  ========  ========  ========
Step (s)                                  typical   typical   typical
                                          f28651c   4d5877f   6895efa
========================================  ========  ========  ========
block runs and macromodel check           450       399       402
settling run with the macromodel          344       315       300
lock search on the whole deck             255       180       154
first cycles on transistors               107       109       105
retune and sixteen cycles again           317       321       265
bench CPU (user and system)               1473      1321      1227
========================================  ========  ========  ========

========================================  ========  ========  ========
Step (s)                                  slow      slow      slow
                                          f28651c   4d5877f   6895efa
========================================  ========  ========  ========
block runs and macromodel check           430       384       365
settling run with the macromodel          306       282       276
lock search on the whole deck             227       163       137
first cycles on transistors               101       107       94
retune and sixteen cycles again           269       285       235
bench CPU (user and system)               1334      1221      1107
========================================  ========  ========  ========

========================================  ========  ========  ========
Step (s)                                  fast      fast      fast
                                          f28651c   4d5877f   6895efa
========================================  ========  ========  ========
block runs and macromodel check           452       421       399
settling run with the macromodel          334       309       313
lock search on the whole deck             273       191       157
cycles on transistors, through the step   286       246       244
bench CPU (user and system)               1345      1167      1112
========================================  ========  ========  ========

The search lost its second held run (about 115 s) and gained a short run (about 36 s), so it takes
about 70 s less a corner. The pauses save a further 26 to 34 s of the search, and they also
shorten the retune's alignment run where fb runs in order by 6.7 ns. Against CI the search takes
101, 90 and 116 s less at typical, slow and fast, and the transistor part of the bench (search,
cycles and retune) 155, 131 and 158 s less, of which part is the lighter load.

What is left
------------

- The retune still runs at typical and slow, and costs the first cycles to the pause and an
  alignment run (about 140 s a corner). Only the pump's draw after release, measured inside the
  bench before the search, would save it (note 201).
- The short run at the stepped C1 only measures the lift again. A lag predicted from the first
  held run would save it, but would change the cycles' start.
