Five cycles before the step at slow
===================================

With five reference cycles before the step in place of six, the ten transistor cycles at slow gave
a step agreement of 15.8%, against 1.7% with six. The first pump pulse after the detector is
released lifts fb by about 4.7 ps at slow, and fb is still turning back from that lift over the
next few cycles. The trend read over the four edges from the second on was -0.014 ps a cycle,
while the last two edges before the step already fell by 0.15 ps a cycle. Carried over the ten
cycles after the step, that trend left about 3 ps of the drift in the response.

The run was ``signoff sim signoff/pll.toml loop --corner slow`` on the schematic, with a settling
step of 50 ps, after a retune from 0.6175 V to 0.6145 V. At typical the lift is 0.4 ps and the
same change gave 0.89%.

The bench keeps six cycles before the step, so that the trend is read after the lift has died
out.
