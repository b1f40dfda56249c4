Cross-coupled buffer stages
===========================

Cross-coupled inverters between first_p and first_n, and between second_p and second_n, were
tried first against the common-mode ripple at slow. They should pull each pair of complementary
edges together and load the common mode like a diode. In the sine-driven deck at slow they did not
help. A pair of 4 um and 2 um inverters on the first stage alone raised the common-mode sensitivity
from 3.7 to 5.5 ps per mV, and on both stages gave 2.9 ps per mV. With 8 um and 4 um inverters on
both stages the latch held its state against the first stage, the buffer drew 2.4 mW and clk_out
lost most of its edges.

The latches load stages that already fail to reach the rails at slow, so the edges become slower
and each stage's offset gain rises more than the latch can average out. The approach was dropped.
