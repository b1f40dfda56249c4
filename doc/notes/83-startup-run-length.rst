Start-up run length and the bias creep at slow
==============================================

The startup bench used to run 2 us after en at 2.44 ps steps, for a start that ended after 36 ns
at typical, and took 991 to 1109 s a corner. ``centerstrobe.startup.start`` now runs 1152 cycles
of 6.4 GHz after en at 50 steps a cycle. The start counts only if the tank swing and both bias
currents are flat within 1% over the last 256 cycles and reached 90% of that level before those
cycles began. If they are not, the run is repeated at 2304 and then 3584 cycles, which covers the
sequencer's 0.5 us wait. A start that has not settled in the longest run fails the bench.

A first trial with 640 cycles failed this proof at slow. The tank had held 90% of its swing from
56 ns after en, but the pump's bias current still rose from 10.88 to 11.19 uA over the last 40 ns
of the run. A run of 1280 cycles passed, with the current flat at 11.27 uA over its last 256
cycles. The run length of 1152 cycles is meant to leave room for that creep at slow, so that one
run serves every corner.

With 1152 cycles the bench took 109 s of ngspice CPU at typical and 89 s at slow, through
``signoff sim`` on the schematics, and measured start_us of 0.0356 and 0.0563 us.
