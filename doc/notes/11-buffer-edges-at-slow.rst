Buffer edges at the slow corner
===============================

The first vco_buffer tapered by about three per stage toward the 100 fF clock tree. At the slow
corner its stages no longer reached the rails at 6.4 to 7 GHz, so clk_out stayed between 0.06 and
0.95 V and had no 10% to 90% edge at all. Each stage at ss, 125 C and 1.14 V needs most of a half
period to swing at that fan-out.

Three sizings were run with a sine drive of the slow tank's swing. A three-stage chain at fan-out
two gave 42 ps edges at slow. A four-stage chain at fan-out 1.5 with a 24 um first stage gave
34 ps but lost swing again when the core was trimmed and the tank swing at slow fell to 0.74 V.
The final chain has a 36 um first stage, fan-out 1.5 throughout and a 0.49 pF input coupling cap,
and gives 33 ps at slow.

The cost is power. The chain switches about 0.6 pF of its own capacitance besides the 100 fF
load, so it draws 8.0 mW at typical against the 4.8 mW budget. Edges were kept under 35 ps at
every corner, and the power is listed as a miss.
