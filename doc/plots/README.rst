Plots
=====

The plots are generated, copied here by ``make plots`` from the last bench runs in build/. Each
comes from the schematic.

.. list-table::
   :header-rows: 1

   * - File
     - Generator
     - Run
   * - lock_transient.png
     - benches/loop.py, settling run with the PPV macromodel around the transistor pump
     - loop bench at typical
   * - tuning_curves.png
     - benches/vco.py, 16 bands at six tune voltages
     - vco bench at typical
