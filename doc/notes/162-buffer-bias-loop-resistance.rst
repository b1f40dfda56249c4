Buffer bias loop resistance
===========================

With the bias resistor taken from the third inverter, a smaller resistor would give more loop gain
at 50 MHz. At slow, 15.8 kOhm lowered the common-mode sensitivity from 0.27 to 0.20 ps per mV in
the sine-driven deck. At 10.5 kOhm and 5.3 kOhm the three inverters and the resistor oscillated on
their own. At 10.5 kOhm clk_out gave 105 rising edges in 40 ns instead of 256. The resistor was
kept at 21 kOhm, which ran without that ring in the same deck at slow and at fast, at fast also
with the drive cut to 0.15 V per side.
