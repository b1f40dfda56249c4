Plots
=====

The first three plots are copied here by ``make plots`` from a whole sign-off run in build/, and
come from the run of .ci/run on 2026-12-23 at commit a0a07c7 (schematic, first-cut vco_core, and
the loop model for the phase noise). settling_overlap.png is drawn by ``make loop-full-plot`` from
the last ``make loop-full``. pll_ctrl_layout.png is drawn by ``make flow-plot`` from the last
flow run.

.. list-table::
   :header-rows: 1

   * - File
     - Generator
     - Run
   * - lock_transient.png
     - benches/loop.py, settling run with the PPV macromodel around the transistor pump, from the
       preset level, band 7 and a 500 ps phase error
     - loop bench at typical
   * - tuning_curves.png
     - benches/vco.py, 16 bands at six tune voltages
     - vco bench at typical
   * - phase_noise.png
     - model/noise.py, phase noise of each source and the total, estimated from .noise and the
       kick sensitivities (model)
     - model bench at typical
   * - settling_overlap.png
     - benches/loop_full.py (make loop-full-plot), phase error of the settling run with the PPV
       macromodel and of the whole loop on transistors at the same reference edges
     - make loop-full at typical on 464ca6a (schematic), 2026-12-23
   * - pll_ctrl_layout.png
     - flow/plot.py (make flow-plot), the routed pll_ctrl from the flow's final GDS in KLayout,
       without the metal fill
     - flow bench on c81b5a1, 2026-12-23 (extracted routed layout)
