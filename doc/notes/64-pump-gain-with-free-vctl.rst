Pump gain and offset with vctl free
===================================

The settling run with the PPV macromodel locked with fb 22 to 28 ps behind the reference at the
typical corner, and the first ten-cycle run on transistors gave a correction ratio of 0.40 for a
20 ps reference step, against 0.5 to 2.

The loop was first closed on behavioural blocks (a digital detector, an ideal pump, plain R and C,
ideal bias currents) and the transistor cells were then put in one at a time. Each row below is
one settling run of 2.05 us at typical, from the same macromodel fit, and gives the error at 1 us
and the largest error over the last 20 cycles (fb late is positive).

=================================  ================  ========================
Blocks on transistors              At 1 us (ps)      Last 20 cycles (ps)
=================================  ================  ========================
none                               38.6              15.6
pfd                                -2.6              7.3
pfd, cp                            11.4              26.9
pfd, cp, loop_filter               13.6              28.5
and bias                           13.7              28.2
and vtune_preset                   13.1              27.8
and refbuf                         14.4              28.3
and tune_monitor                   14.4              28.3
=================================  ================  ========================

The offset comes in with the pump. The leakage of the pump, the preset and the monitor on vctl
was measured with vctl and vtune held (60 ns, typical) and is under 30 pA, so it cannot move the
lock point by more than a fraction of a picosecond. The detector and pump alone with vctl held at
0.62 V give a charge of 103 uA times the phase error, with zero charge at fb 4 ps late. With vctl
behind the loop filter, as in the loop, the slope falls to 78 uA and zero charge moves to 17 ps
late (21 ps with the preset and the monitor on the node). In the ten-cycle run on all transistors
the cycle charges against the phase error give 60 uA and 26 to 29 ps. The pump's output current
therefore depends on the movement of vctl during its own pulse, and the charge for a small phase
error is about 60% of what the DC pump current predicts.

The pump was then changed, as the note on pump charge with vctl free describes. The loop bench
at typical, with the same 20 ps reference step, then locked within 3.2 ps in the settling run and
gave a correction ratio of 0.71 in the ten-cycle run.
