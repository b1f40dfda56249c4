Dummy node collapsed during acquisition
=======================================

With a 1 pF dummy capacitor and 10 uA follower tails, a long up pulse drew the down current out of
the dummy node faster than the buffer could supply it, and the node fell as far as 0.1 V. When
the down switch closed again its common node had to charge back to vctl, which took up to 40 fC
from vctl at once. A scratch transient at slow with a 180 MHz feedback clock against the 200 MHz
reference gave a mean pump current of 25 uA for a net up duty of 35%, 71% of the expected value.

The dummy node now has 4 pF and its buffer 10 uA tails with 1:2 output mirrors, so a 500 ps up
pulse moves it by 12 mV. The same run then gave 89% of the expected current. At a steady 500 ps
phase offset the pump still delivers 87% of its current times the offset on the up side and 94%
on the down side, because the buffer settles with a few tens of mV of offset under that load.
