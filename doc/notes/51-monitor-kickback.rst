Tune monitor kickback onto vtune
================================

An earlier tune_monitor had a cascoded preamplifier in front of each clocked latch, with 1 um
latch inputs and no capacitance on the preamplifier tails. Hand transient runs of that schematic
at the typical corner, with the vtune pin on a held source and the monitor clocked by refbuf,
showed a charge swing on vtune of 29 aC in one clk_logic cycle at 0.30 V, which is 194 uV on the
0.15 pF of the tune node.

The cause is the latch's clocked tail. When it switches, the tail node swings nearly rail to rail,
and the gate-source capacitance of the latch inputs pushed about 100 mV onto the preamplifier
outputs. The cascodes passed about 6 mV of this to the pair drains, the preamplifier tail then
moved by about 4 mV, and the gate-source capacitance of the vtune device carried it onto vtune.

The latch inputs are now 0.5 um wide, the cascodes 1 um long, and each preamplifier tail has
55 fF of cap_cmim to vss, which holds it still. The same runs of the present schematic give a
worst swing of 3.0 aC (20 uV) at typical, 3.1 aC (21 uV) at slow and 3.8 aC (25 uV) at fast, over
tune voltages of 0.30 V, both ladder taps, 0.575 V and 0.85 V. The net charge is under 0.03 aC a
cycle. With the vtune pin behind 8 kOhm and 0.15 pF instead, the ripple on vtune is 16 uV peak to
peak at 0.30 V and typical.
