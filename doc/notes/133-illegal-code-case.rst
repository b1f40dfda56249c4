Illegal code case that could not fail
=====================================

A scratch copy of pll_ctrl.sv that ignored illegal phase codes still passed the bench's case with
an illegal code, which at first forced 0101 onto phase[3:0] for 30 ns in lock. Such a decoder reads
the code as some legal index, and the two wrapped steps around it summed to 8 counts at the phase
at which the run locked, so the drift sum cleared lock by chance.

The case now holds the phase bus at 0101 for 2 us while fb runs on. A decoder that ignores the code
reads a steady index, the fb count stays at 200 and lock holds, so only the code check can clear
it. The same scratch copy now fails the case.
