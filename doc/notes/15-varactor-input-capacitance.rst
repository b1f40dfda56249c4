Varactor input capacitance at vtune
===================================

The loop filter plans 0.15 pF at vtune, the varactor input included. The first varactor (two
32 um devices behind 0.26 pF coupling caps) loaded vtune with 150 to 240 fF over the tune
window. The charge measurement that showed it first scattered by 100 fF, because the varactor
draws a large current at twice the oscillator frequency, and it now fits lines to the delivered
charge before and after each step.

With 0.49 pF coupling caps the same gain needs only 22 um varactors, and the input falls to 100 to
180 fF over the window, about 130 to 150 fF at the lock point. That is still above the plan's
total for the node, so the filter's third pole moves below 130 MHz unless its cap_cmim share is
dropped or R3 is lowered. The vco bench prints the figure at every corner.
