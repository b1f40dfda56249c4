Whole closed loop on transistors
================================

The whole loop runs every analog block of the analog top on transistors at the typical corner,
from the same start as the settling run of the loop bench. The tune node starts at the level that
vtune_preset holds it at, the band is the one that the band search picks, hold falls 2 ns before
the first reference edge, and fb starts 500 ps behind the reference. The reference then runs for
1.6 us, long enough for the phase error to settle, and is delayed by 20 ps for ten more cycles.

The run takes about 100 minutes of one core, which is too long for CI, so CI runs the loop bench's two
shorter runs in its place at every corner. You start it with

.. code-block:: sh

   make loop-full

which writes its log and run time to build/loop_full.log and its plot (tune voltage and phase
error against time) to lock_transient_full.png in the bench's run folder.

Figures
-------

The run prints the loop bench's figures, measured in the same way. The lock error is taken over
the last 20 reference cycles before the step, and the step response is compared with the
phase-domain loop over the ten cycles after the step, with the trend of the cycles before the step
taken off. The run also repeats the settling run with the PPV macromodel from the same start and
prints the largest difference of the phase error between the two runs at the same reference edge
(settling_difference_ps), which compares the macromodel with the transistors over the whole
acquisition.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - lock_phase_error_ps
     - largest phase error over the last 20 cycles before the step
   * - vco_cycles_per_reference
     - oscillator cycles in each cycle around the step
   * - drift_before_step_ps_per_cycle
     - slope of the phase error over the cycles before the step
   * - correction_ratio
     - pump charge after the step over the charge that the pump current predicts
   * - step_agreement_pct
     - largest difference of the step response from the phase-domain loop, as a share of the step
   * - settling_difference_ps
     - largest difference of the phase error from the settling run with the macromodel
   * - power_mw
     - supply power in lock

Result
------

The whole loop was run once, by ``make loop-full`` on a clean clone of commit 464ca6a
(schematic, the first-cut vco_core), on 2026-12-23 while other runs kept every core of the
machine busy. It took 6873 s wall and 6051 s of CPU, of which 5928 s (wall) went into the
whole-loop transient of 330 reference cycles and 434 s into the settling run with the macromodel.

.. list-table:: whole loop on transistors at typical, make loop-full on 464ca6a
   :header-rows: 1

   * - Figure
     - Whole loop
     - Loop bench (split runs)
   * - lock_phase_error_ps
     - 4.055
     - 1.467
   * - vco_cycles_per_reference
     - 32 in each of the 16 cycles
     - 32
   * - drift_before_step_ps_per_cycle
     - 0.083
     - under 0.2 after its retune
   * - correction_ratio
     - 0.87
     - 0.86
   * - step_agreement_pct
     - 2.6
     - 0.52
   * - settling_difference_ps
     - 48.7
     - not measured
   * - power_mw
     - 12.41
     - 12.41

The loop bench's column is its figure at typical in the whole sign-off run of 2026-12-22 on
3492750, whose circuits are those of 464ca6a. The whole loop's lock error of 4.1 ps is well
within the 50 ps of the lock rows. It lies above the split runs' 1.5 ps because the macromodel
holds the static tuning curve, while on transistors the tune node carries the varactors' RF
current. In lock vtune moves between 0.456 and 0.589 V at twice the oscillator frequency while
vctl moves 8 mV, and its mean sits at 0.521 V, 24 mV above the macromodel's 0.497 V (about 4 MHz
at the local gain), so the whole deck locks with a different static offset than the split runs.

The plot below (doc/plots/settling_overlap.png, drawn from this run's two tables by
``make loop-full-plot``) gives the phase error of the settling run with the macromodel and of the
whole loop at the same reference edges. The two agree at the start and in lock. The largest
difference, 48.7 ps, falls near the undershoot at 0.3 us, where the macromodel swings about 45 ps
further than the transistors. The reference step of 20 ps shows at the right end of the whole
loop's trace.

.. image:: plots/settling_overlap.png
