Calibration hold short of the temperature range
===============================================

The plan expected the lock point to drift by 16 to 19 MHz over -40 to 125 C, so that one
calibration would hold over the whole range. The model bench measures about twice that drift on
the present core. At a fixed tune voltage a band runs 29 to 40 MHz faster at -40 C than at 125 C,
which is more than one band step of about 25 MHz. The search therefore picks bands two codes apart
at the two ends, for example band 9 at -40 C and band 7 at 125 C at 1.14 V and typical process.

A calibration at one end then carries the lock point 0.16 to 0.26 V along the tune curve when the
part moves to the other end. A calibration at 125 C moves the lock point down toward the low end
of the window, where the local gain is lowest (about 117 MHz/V at typical), so the voltage travels
farthest there.

==========  ========  ============  =================  =================  ========
Corner      Supply    Calibrated    Lock point there   Lock point after   Span
                      at            (V)                the move (V)       (C)
==========  ========  ============  =================  =================  ========
typical     1.14 V    125 C         0.490              0.261 at -40 C     101
slow        1.26 V    -40 C         0.647              0.876 at 125 C     110
==========  ========  ============  =================  =================  ========

The rows are the worst case at each corner from ``signoff sim signoff/pll.toml model`` on the
schematic. The span is measured against the 0.35 to 0.80 V window of tune_monitor, so the monitor
flags the part for recalibration before the lock point reaches the 0.30 to 0.85 V tune window.

The cause lies in the tank's temperature coefficient, not in the model. A fix belongs to vco_core.
Its varactor bias could follow temperature so that the varactor's capacitance cancels the drift
of the core's own capacitance, or the core's MOS capacitance could be made a smaller share of the
tank. A larger bank step would not help, because the drift is set by the tank and not by the
step.
