PPV of several pins from one kick run
=====================================

``centerstrobe.kicks.extract_set`` takes the PPV of vtune and vdd_vco, and of a charge kick into
tank_p if you ask for the pin ``tank``, from one transient of the oscillator bench at 2 ps steps.
Each pin gets 16 triangular kicks of 20 ps base, 0.15 V high on vtune and on the core supply, and
5 fC into the tank. The kicks of the pins take turns, and each pin's kicks step through the cycle
in sixteenths. A vtune kick is followed by 32 cycles, a vdd_vco kick by 64 and a tank kick by 24
before the next kick. The kicks start 36 ns after the start-up kick of the tank.

Static runs and kick spacing
----------------------------

Two runs with the pin driven 30 mV either side give the static gain of vtune and the static
pushing of vdd_vco. The mean of each PPV must lie within 5% of them. The first pair runs to 26 ns
and its mean frequency over the last 10 ns spaces the kicks, because the frequency handed to
``extract_set`` can lie a few MHz from the core's own with the pins driven. The other pair runs to
14 ns.

Reading the phase record
------------------------

The rising zero crossings of the tank are fitted in one least-squares problem. A cubic spline in
time takes the drift of the core bias after start-up, with knots 12 ns apart at the start that
spread to 128 ns. Each kick adds one lasting step, and each pin adds three exponentials of 1, 3
and 10 ns that every kick of that pin starts with its own sign. The first 8 cycles after a kick
are left out.

The sign of each pin's kicks follows a Walsh row of high sequency, a different row for each pin.
A slow settling after the kicks of one pin then adds nothing to the mean of another pin, and
every row changes sign too often to be mistaken for the drift of the bias.

The bias still drifts by about 0.1 MHz after the spacing is measured, which moves the last kicks
by a few hundredths of a cycle. Each PPV therefore takes as many harmonics, up to six, as the
largest gap between its kick phases allows, and at least three. A kick whose response departs
from a four-harmonic fit of the others by more than half the PPV's rms stops the extraction, so a
kick that never reached the oscillator is caught.

Residual at the next kick
-------------------------

The middle round holds one probe kick for each pin, followed by 160 quiet cycles. Only the last
32 of them enter the fit. The crossings before that, less the fit without the probe's own
exponentials and averaged over 16 cycles, show how the phase settles. The largest phase still to
come from the time of the next kick on, as a share of the step that a kick leaves at the PPV's
mean, is the residual at the next kick. It must stay under 2% for the PPV to stand for the pin.

Results
-------

The figures below come from ``extract_set`` on the schematics at band 8, run by hand at each
corner with vtune held at the pin, 0.576 V at typical and 0.547 V at slow. The CPU time covers
the four static runs and the kick run.

========  =======  ============  ============  ==========  =========  ==========  =======  =====
corner    pin      PPV mean      static        difference  harmonics  residual    fit rms  CPU
========  =======  ============  ============  ==========  =========  ==========  =======  =====
typical   vtune    172.5 MHz/V   176.1 MHz/V   -2.0%       6          10.9%       0.62 fs  318 s
typical   vdd_vco  -474.9 MHz/V  -481.6 MHz/V  -1.4%       6          7.3%
slow      vtune    214.1 MHz/V   218.1 MHz/V   -1.8%       4          3.5%        0.28 fs  320 s
slow      vdd_vco  -294.2 MHz/V  -343.5 MHz/V  -14.3%      4          13.4%
========  =======  ============  ============  ==========  =========  ==========  =======  =====

With the tank as a third pin at typical, the run of 398 ns and its static runs took 359 s. The
tank's PPV had a first harmonic of 1.38e11 Hz/A, and a re-reading of that record put its residual
at 2.6% of the step at that amplitude. The tank's residual is taken against its first harmonic
because its mean lies near zero.

The former extraction of vtune alone, with 25 kicks 100 cycles apart at 0.5 ps steps, took 992 s.
The residuals and the supply mean at slow miss their limits, and the note on the phase residual of
the first-cut core gives the cause.
