Varactor bias on the core supply
================================

The varactor gates of the first cut were biased from the replica node, whose level is center
(0.48 vdd_vco from an rppd divider) plus the replica's gate voltage. Both parts followed
vdd_vco. The divider moved center by half the ripple, and the 16 uA replica source had only
0.10 V (typical) and 0.07 V (slow) of headroom, so it sat in triode and its current followed the
supply as well. The static pushing of this path alone was -184 MHz/V at typical, of which the
divider gave -60 MHz/V and the source -125 MHz/V. At slow the two parts were -58 and -150 MHz/V.

The fix keeps the divider, because the C-V step must still sit in the tune window at every
corner, and keeps the path out of the 50 MHz band instead:

* The replica source is a wide 0.5 um PMOS with a diode of its own, fed with 10 uA from the
  boost stage. At low current density it holds its current with about 0.1 V of headroom, and
  the 10 uA matches what the first cut's source really delivered.
* The varactor gates take their bias through a 6 kOhm and 10 pF low-pass (2.6 MHz) from the
  replica node. Its time constant of 60 ns is short enough for the bias to settle well inside the
  sequencer's 0.5 us wait after en.
* The filter capacitor is large and the resistor small, because each vtune step pushes charge
  through the varactors into the filter node. A 0.6 pF node would move by about 40 mV for a
  0.1 V step and take 60 ns to recover, which the tune staircase would read as a gain error.

The static pushing of the path is still about -90 MHz/V at typical and -140 MHz/V at slow
(scratch runs with the tail of that time), but at 50 MHz the ripple bench measures the path on
its own at 28, 11 and 25 MHz/V at typical, slow and fast.
