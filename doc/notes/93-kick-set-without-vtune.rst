Kick set without vtune in the model bench
=========================================

The model bench uses the kick run only for the tank's PPV, which weighs the core's noise, and for
the mean PPV of vdd_vco, which gives the supply spur. The PPV of vtune is printed but enters no
figure, so leaving vtune out of the kick set looked like a saving of about 145 s of CPU a corner.

A trial at typical on the schematic (kicks.extract_set on band 8 at 0.659 V with the pins vdd_vco
and tank) took 239 s of CPU against 339 to 384 s for the set of three pins. The means barely moved,
but the checks on the extraction got worse.

==========================  ================  ===================
Figure                      vtune, vdd_vco,   vdd_vco and tank
                            tank
==========================  ================  ===================
vdd_vco PPV mean            -488.8 MHz/V      -492.5 MHz/V
tank PPV first harmonic     1.357e11 Hz/A     1.363e11 Hz/A
harmonics fitted            6                 4
tank residual at next kick  2.01%             6.97%
vdd_vco residual            8.77%             11.89%
==========================  ================  ===================

Without the vtune kicks between them, the vdd_vco and tank kicks follow each other more closely,
so each has less time to settle, and the bias drift leaves wider gaps in kick phase. The tank's
residual then breaks the 2% that the plan asks of a PPV extraction. The bench therefore keeps all
three pins. A shorter kick set needs longer gaps for vdd_vco and the tank in centerstrobe.kicks,
which would give back most of the saving.
