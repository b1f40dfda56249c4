Third-pole capacitance at vtune
===============================

The Blocks section of the architecture puts 0.15 pF at vtune, the varactor input included, for a
third pole at 130 MHz with R3 of 8 kOhm. The first filter carried an 82 fF cap_cmim plate there,
sized for a varactor input of about 60 fF. The loop bench measures the varactor input of vco_core
at the lock point as 134 fF to 143 fF over the three corners, so the node held about 0.23 pF and
the third pole sat at 86 MHz to 90 MHz.

The plate is removed. The node's capacitance is now the varactor input and the 5 fF wire load
estimate, 139 fF to 148 fF at the lock point, which puts the pole at 134 MHz to 143 MHz.
