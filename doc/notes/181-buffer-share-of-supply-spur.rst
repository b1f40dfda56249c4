Buffer share of the supply spur
===============================

The oscillator core is being redesigned for a tank spur of -45 to -50 dBc. The buffer's own
conversion of tank ripple into clk_out phase will then set the clk_out spur. A -50 dBc sideband is
6.3 mrad peak, or 157 fs at 6.4 GHz. The buffer adds under 1 dB to it only if its share stays below
19 fs peak when it is in phase with the tank's, or 80 fs when it is in quadrature.

Conversion of the present buffer
--------------------------------

The buffer was driven alone from an ideal differential 6.4 GHz source, with the 100 fF tree and
tspc_div2 as loads (0.39 V per side about 0.50 V at slow, 0.46 V about 0.55 V at typical). Three
modulations at 50 MHz were applied one at a time: 10 mV of common mode, 10 mrad of differential
phase, and 10 mV of amplitude on each side. The rising clk_out edges over five ripple periods were
fitted at 50 MHz. The deck is a scratch deck under build/ and was not committed. The figures are
for the schematic at commit 615abd1. Commit 12e0a0f has the same clk_out path, and its common-mode
run gave the same figures at both corners.

.. list-table::
   :header-rows: 1

   * - Modulation
     - Slow
     - Typical
   * - Differential phase, clk_out against source (mrad for 10 mrad)
     - 10.005
     -
   * - Common mode (fs per mV)
     - 272
     - 129
   * - Amplitude on each side (fs per mV)
     - 66
     - 51

The phase run shows that the fit reads a known modulation to 0.05%. The common-mode response lies
90 degrees from the ripple and moves rising and falling edges in opposite directions, so it is a
duty-cycle change. The amplitude response is in phase with the ripple (a larger swing gives
earlier edges) and moves both edges in the same direction, so it is a delay change.

In the ripple bench at slow on today's core (commit 12e0a0f, band 4, schematic), clk_out gave
-27.20 dBc against -32.34 dBc on the tank, the same 5.1 dB as before the power change. Note that
the new core's tank ripple is not known yet. Suppose its common mode and swing ripple fall by the
19 dB between the -30.9 dBc run in the note on the buffer's offset gain and -50 dBc, from 2.8 mV
and 16.2 mV to about 0.3 mV and 1.8 mV. The buffer would then add about 80 fs through common mode
and 120 fs through amplitude, 90 degrees apart, or about 145 fs. That is more than seven times the
in-phase budget, so both conversions must come down by about ten times.

Why the bias loop cannot remove the common mode
-----------------------------------------------

The tank common mode drives a current of jωC·v through the 0.49 pF coupling cap. To hold in_p
still, the bias loop must return that current through the 21 kOhm resistor, so the mean of third_p
has to move by ωRC times the common mode. At 50 MHz that is 3.6 times, independent of the loop
gain. In the common-mode run at slow, in_p moved by 0.55 mV while the mean of third_p moved by
38.5 mV. That mean is third_p's duty cycle, and 38.5 mV out of 1.14 V shifts each clk_out edge by
about 2.6 ps, close to the 2.7 ps measured.

The error therefore scales with the resistor. The 15.8 kOhm run in the note on the bias loop
resistance gave 0.20 ps per mV, which is 21 kOhm's 0.27 ps per mV scaled by the resistance. A
resistor ten times smaller would make the loop oscillate (see that note). A separate amplifier
that drives the resistor instead of third_p does not help either. Any common mode left on in_p is
amplified about 64 times by the three stages at slow, so the loop would need its crossover near
the carrier frequency.

Attempts that failed
--------------------

Three ways of averaging the complementary edges of the two chains were run in the same deck, on
the sizing before commit 615abd1, where common mode gave 274 fs per mV at slow and 132 fs per mV
at typical.

.. list-table::
   :header-rows: 1

   * - Change
     - Typical (fs per mV)
     - Slow
   * - Cross-coupled 4/2 um inverters between first_p and first_n
     - 114
     - clk_out lost edges
   * - 1 kOhm rppd from first_n to second_p and from first_p to second_n
     - 95
     - clk_out gave 42 of 640 edges
   * - 8/4 um inverters from first_n to third_p and from first_p to clk_div
     - 145
     - clk_out lost edges

Each averaging element loads stages that do not reach the rails at slow, as with the latches in
the note on cross-coupled buffer stages.

What is left
------------

The clk_out path must compare tank_p with tank_n ahead of its first gain stage, so that common mode
never becomes an offset. A differential input stage is the obvious candidate. Another is to average
the two chains' complementary edges at a stage that reaches the rails at slow, with a delay-matched
element that does not invert. Either changes the buffer's structure and power. The amplitude
conversion of 66 fs per mV at slow, which comes from the first stage's delay depending on the input
slope, must also fall by about ten times. Neither has been designed or run.
