Start-up bypass too weak for the filtered nodes
===============================================

The startup bench meets its row on the final core (0.091, 0.129 and 0.063 us at typical, slow and
fast), but its longest run ends at 380 ns, before the bypass opens. A scratch copy of the startup
bench's slow deck, run to 700 ns at 6.25 ps steps with the core's inner nodes saved, showed that the
bypass releases 237 ns after en with neither filtered node settled:

=================  ==============  ==============  ==============  ==============
Time after en      130 ns          280 ns          480 ns          630 ns
=================  ==============  ==============  ==============  ==============
settle             0.26 V          0.73 V          1.07 V          1.11 V
boost              0.868 V         0.875 V         0.876 V         0.876 V
sink_gate          0.767 V         0.809 V         0.814 V         0.817 V
replica_bias       0.795 V         0.994 V         0.997 V         0.999 V
gate_bias          0.150 V         0.261 V         0.315 V         0.353 V
Tank amplitude     0.711 V         0.773 V         0.781 V         0.785 V
=================  ==============  ==============  ==============  ==============

Two things are wrong. The replica source gives only 16 uA, so even a closed switch charges the
10 pF varactor filter capacitor to 1 V in about 0.6 us, longer than the bypass lasts. And the
switches are too small: at slow the 2 um NMOS of the sink-gate switch sees only 0.27 V of gate
drive and the PMOS carries the charge alone. After the release both nodes creep up with the
filters' 2 us time constant, so the varactor bias, the tank swing and the frequency drift for
several microseconds, well into the band search.

The fix is not built yet. The varactor filter capacitor needs a pre-charge that does not depend
on the 16 uA replica current (a follower from the replica node while settle is low, for example),
the sink-gate switch needs a wider PMOS, and the timer must release only after both nodes are
within 1 mV. The startup bench should then run past the release, so that the row covers it.
