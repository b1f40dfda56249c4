Slow tail sensitivity outside the tank kicks
============================================

The noise model weighs each device's noise current into the tank by the tank's impulse
sensitivity from charge kicks. Its cycle mean carries slow noise, such as flicker noise, up to the
carrier. At typical that mean read -26 MHz per mA of current into the tank, while two runs with
ibias_vco moved by 1% either way gave -92 MHz per mA of the core's supply current, 3.5 times
more.

The phase step after a kick is read from crossings that end within 5 ns of it, but the core's
bias, its tail node and the varactor gates take tens of ns to follow a change of the tail
current. The kicks see only the quick part of the response. With the mean from the kicks, the
bias and tail share came out at 1.6 ps at typical, not 3.3 ps.

The common-mode part of every device's slow current into the tank is now taken through the
static sensitivity, which the noise runs measure at each corner (-92, -62 and -91 MHz/mA at
typical, slow and fast). The differential part and the
cyclic part of the common-mode sensitivity still come from the kicks. The static figure holds for
noise slower than the core's bias settling, so above a few MHz it overstates the bias share
slightly.
