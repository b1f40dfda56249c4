Divider latency in the macromodel
=================================

The loop bench reads the dividers' latency from a transistor run by adding each stage's delay
from the clock edge before its output edge. Taken from the latest rising clock edge, the latency
read 256 ps at slow, 973 ps at typical and 814 ps at fast. At slow the counter's stage read 7 ps
and the second prescaler 36 ps, which no stage can switch in, so both stages had taken longer than
one period of their clock and were read from the wrong edge. Taking the latest edge of either
polarity instead gave 234 ps at slow and 507 ps at typical, which was no more consistent.

Each stage's delay is now read from the rising clock edge before it, and a delay under a quarter
of that clock's period is taken to belong to the edge before. At typical the stages read 64 ps
(buffer), 79 ps and 293 ps (prescalers) and 536 ps (counter), and the latency reads 1193 ps at
slow, 973 ps at typical and 814 ps at fast in the bench runs.

The same check showed that the macromodel used the latency only as a fixed phase offset, which the
initial phase of the settling run absorbs. The rebuilt fb edge now takes the excess phase back by
the latency through its rate, so the latency acts as a loop delay.
