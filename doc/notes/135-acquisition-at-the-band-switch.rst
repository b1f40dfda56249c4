Acquisition model at the band switch
====================================

With parameter sets other than the first stand-in, the band override case found no lock within the
6 us timeout, because the offset read 4, 2, 2 and 1 counts in its lock windows. The logic sets the
last band and releases hold in the same cycle. The analog model took its acquisition time constant
from the frequency error at the release, when the bank was still settling from the old band and the
error read near zero. It therefore used the slowest time constant for a full band step of error.

The model now takes that error from the new band's settled frequency, and the override case locked
4.0 to 5.0 us after its start with every parameter set. The logic was not changed, since the bank
settles well inside the 1.5 us acquisition wait.
