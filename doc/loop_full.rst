Whole closed loop on transistors
================================

The whole loop runs every analog block of the analog top on transistors at the typical corner,
from the same start as the settling run of the loop bench. The tune node starts at the level that
vtune_preset holds it at, the band is the one that the band search picks, hold falls 2 ns before
the first reference edge, and fb starts 500 ps behind the reference. The reference then runs for
1.6 us, long enough for the phase error to settle, and is delayed by 20 ps for ten more cycles.

The run takes about an hour of one core, which is too long for CI, so CI runs the loop bench's two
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

The whole loop has not been run on the current design. The oscillator core and the loop filter
were still being changed when the loop bench was last updated, so no result is recorded here.
