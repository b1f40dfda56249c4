Pump charge lost to its own nodes with vctl free
================================================

The loop bench found that the pump delivers too little charge for a small phase error once vctl
is free behind the loop filter. The ten reference cycles on transistors gave a correction ratio of
0.40 for a 20 ps reference step at typical, and the settling runs locked with fb 22 ps to 27 ps
late at every corner.

A scratch transient of the schematic reproduced it in 20 s: pfd, cp, loop_filter, vtune_preset
with hold low, the bias cell and 143 fF on vtune, with ref and fb from pulse sources through the
two last-stage inverters, run for 14 reference cycles at a fixed phase offset. At typical the
charge per cycle had a slope of 0.85 times the pump current and zero charge at fb 20 ps late, and
the first cycle after a 20 ps reference step carried 0.64 of the charge that the pump current
predicts. With vctl held by a source the same deck gave 1.0 times the current and 8 ps.

Cause
-----

Every switch event moved vctl by 10 mV to 18 mV, because the n halves of the steering gates were
twice as wide as the p halves and their channel charge was not cancelled. The common node of
each current source (72 fF up, 46 fF down) follows vctl while its on gate conducts, and it hands
that charge to the dummy node when the gate turns off. Each cycle therefore moves the common
nodes' capacitance times the rise of vctl during the pulse out of vctl. The switching kick gave
the offset, and the signal charge itself gave the loss of gain.

The pump's amplifier inputs added 256 fF to vctl at 100 MHz (153 fF at 10 MHz). As vctl relaxed
through R1 after a step, these gates returned charge, so the pump pin showed 0.64 of the
expected charge where its switches delivered 0.84.

The dummy buffer's speed was not the cause. An ideal follower on the dummy node (a controlled
source in a scratch copy of the pump) moved the zero only from 20 ps to 15 ps, and an ideal well
follower changed nothing. Another 5 pF on vctl restored 0.95 of the current, zero charge at 9 ps
and a step ratio of 0.97, which showed that the motion of vctl was at fault and not the pump
current.

Fix
---

The n halves of the six steering and replica gates are now 2 um wide instead of 8 um. That
balances their channel charge against the 4 um p halves and cuts the common nodes to 61 fF and
37 fF. The n input pairs on vctl are 2 um2 (replica amplifier) and 4 um2 (dummy buffer) instead
of 16 um2 and 32 um2, and the p pairs 1 um2 and 2 um2 instead of 4 um2 and 8 um2. An offset of the
replica amplifier moves the up-down balance by only 0.04% a mV, and with the smaller common nodes
a mV of dummy buffer offset costs 0.9 ps. The pump input now measures 55 fF at 10 MHz and 73 fF at
100 MHz, so C2 grows from 0.30 pF to 0.39 pF to keep the node at 0.5 pF.

Attempts, all at typical with vctl free at 0.62 V, in the same scratch transient:

============================================  =======  =============  ==========
Pump and filter                               Slope    Zero, fb late  Step ratio
============================================  =======  =============  ==========
first pump and filter                         0.85     20.4 ps        0.64
n halves 4 um                                 0.93     8.6 ps         0.68
p halves 8 um                                 0.86     6.6 ps         0.62
n halves 4 um, small inputs, C2 0.39 pF       0.89     10.1 ps        0.82
as above with p halves 6 um                   0.89     3.5 ps         0.82
n halves 2 um, small inputs, C2 0.39 pF       0.96     2.7 ps         0.88
============================================  =======  =============  ==========

The slope is given as a share of the DC pump current, and the step ratio is the change of charge
in the first cycle after the step over that current times 20 ps. The rows after the first have no
C3 plate (see the note on the third-pole capacitance at vtune). The last row is the design.

Results
-------

==========================  =========  =========  =========
Scratch transient, 0.62 V   Typical    Slow       Fast
==========================  =========  =========  =========
Slope, first design         0.85       0.83       0.87
Slope, now                  0.96       0.90       0.94
Zero, first design          20.4 ps    20.4 ps    21.4 ps
Zero, now                   2.7 ps     5.8 ps     -1.1 ps
Step ratio, first design    0.64       0.67       0.64
Step ratio, now             0.88       0.89       0.85
==========================  =========  =========  =========

The loop bench at typical then gave a correction ratio of 0.80 with a 40 ps reference step and
0.71 with a 20 ps step, and a lock error of 3.2 ps over the last 20 cycles of its settling run with
the PPV macromodel. In the ten cycles on transistors fb drifts later by about 4 ps a cycle, so the
phase error changed by 16.1 ps across the 20 ps step, and against that change the ratio is 0.89.
Over cycles 1 to 10 of that run the charge per cycle against the phase error gives 104 uA with zero
charge at fb 3.5 ps late, where the first design gave 60 uA and 26 ps to 29 ps.

The same scratch decks show that the earlier figures hold. The overlap at slow is 208 ps, as before.
At fast the charge steps by 0.11 fC for each ps from -6 ps to +6 ps, so there is no dead zone. The
worst DC up-down mismatch of 20 mismatch samples at slow, at 0.30 V, 0.576 V and 0.85 V, is 1.7%
(before 2.1%). The pump and the preset put at most 23 pA onto vctl at slow. The zero-charge offset
over the same 20 samples at slow, with vctl free, has a mean of +9.3 ps and a worst sample of +18.8
ps at 0.576 V, +24.3 ps at 0.30 V and -16.3 ps at 0.85 V.

Near the ends of the tune window at slow the sources leave saturation (the down source has 0.21 V
against 0.27 V at 0.30 V, the up source 0.18 V against 0.23 V at 0.85 V). There the step ratio is
0.71 at 0.30 V and 0.76 at 0.85 V (0.60 and 0.63 before), and the slope 0.62 and 0.66 (0.63 and
0.69 before). These ends were not changed.
