Reference watchdog margin
=========================

With the watchdog counting 16 quiet fb cycles behind its two-stage synchronizer, lock fell 95.3 ns
after the last clk edge in the bench's reference case, against 100 ns. The synchronizer adds two
fb cycles, and with the reference gone the pump pulls vtune to ground, so fb slows by about 1.5%
and each cycle is longer. A higher oscillator gain would slow fb further and use up the 5 ns left.

The quiet count now stops two cycles short of WATCHDOG_FB_CYCLES, so that the 16 cycles are counted
from the clk edge rather than from the synchronizer's output. Lock now falls 85.1 ns after the last
clk edge. A toggle is still seen at least every third fb cycle at any frequency in the bands' span,
so the watchdog does not fire while clk runs.
