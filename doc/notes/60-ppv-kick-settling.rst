PPV kicks and their settling
============================

The first PPV extraction on the oscillator core placed its first kick 8 ns after the start-up
kick of the tank. The phase responses of the first kicks scattered by up to 40% around the
fitted curve. The crossing times before those kicks were curved by up to 5 fs against a straight
line while the core's bias was still settling, and a kick of 50 mV for 20 ps moves the phase by
only about 30 fs. The kicks now start 20 ns after the tank kick and are 0.15 V high, and the
straight-line residual of a stretch between kicks falls below 0.1 fs rms.

With kicks 40 cycles apart and the stretch after each kick starting 1.6 ns after it, the mean of
the PPV then came out 9% under the static tuning gain at typical and 10% under it at fast
(159 against 175 MHz/V, and 141 against 156 MHz/V). A kick also moves the varactor gate through
the varactor's own capacitance, and the gate bias recovers through its 4.9 kOhm resistor and the
0.49 pF coupling capacitor in about 3 ns, so part of the lasting phase step builds up after the
fitted stretch has begun. In a hand run at fast with kicks 100 cycles apart, the mean read 143,
156 and 157 MHz/V for stretches starting 3.9, 6.3 and 9.4 ns after each kick, against a static
gain of 156 MHz/V with vtune driven the same way.

The kicks are now 100 cycles apart, and the fitted stretches start half-way between kicks.
