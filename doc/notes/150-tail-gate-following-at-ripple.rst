Tail gate and supply ripple at 50 MHz
=====================================

This is the second attempt at the supply spur rows. No circuit has changed yet. The figures
below come from scratch runs of the oscillator bench deck (schematic, 10 mV at 50 MHz on
vdd_vco through 1 Ohm, tank phase fitted over five ripple periods), not from the ripple bench.

A tail in saturation alone did not remove the tail path. With a 1280 um by 1 um tail at a mirror
ratio of 16 (about 1.9 mA at typical), the tail path still pushed by 97 MHz/V at typical and
177 MHz/V at fast. The mirror gates did not follow the supply at 50 MHz. ibias followed 0.92 of
the ripple and the boost node moved by 0.12 of it, so the tail current followed the supply
through the mirror rather than through the tail's drain.

The following changes brought the tail path to 47 MHz/V at typical (tank spur -46.6 dBc with the
varactor bias held quiet, -44.8 dBc with it):

* The 10 uA diode and the tenfold stage were lengthened to 1 um, and the boost diode and sink to
  2 um, to cut their drain conductance.
* The sink gate was placed behind an rppd resistor with a MOS capacitor to vss, so the supply
  ripple that reaches the boost node is filtered before the tail diode.
* A 1000 um2 MOS capacitor was placed from the tail gate to vdd_vco.

The lower current raised the bands. A bank with a 4.1 um unit, switches of 16 fingers a unit and a
12.43 um fixed share gave 6.6216 GHz for band 0 at 0.85 V at slow and 6.1580 GHz for band 15 at
0.30 V at fast, but band 15 at slow then swings only 0.43 V.

Open items before this can land: the filter on the sink gate (0.8 us as tried) needs a bypass
at start-up to keep the start inside the 0.5 us wait, the varactor bias path still takes 0.48 of
the ripple through its 10 MHz divider pole, and the ripple, vco, startup and model benches have
not been run on the changed core.
