CPU time of the loop bench after the trim
=========================================

The loop bench now settles for 1.6 us in place of 2 us, since the phase error settles within 1%
of the start error by 1.26 us at the latest, and the bench fails if it is still settling inside
the 20 cycles that it judges. The third held run, and the held run of the retune, only served to
find fb's first regular edge at the voltage that the ten cycles start from. Each is now a short
held run with the same start, which ends 0.5 ns after the latest edge allowed, at 9.5 ns. Up to
the detector's release the ten cycles see the same deck, so fb comes out where that run found it.

The table gives the wall time of each step as the bench printed it, from
``signoff sim signoff/pll.toml loop --corner typical`` and ``--corner slow`` on the schematic,
run two at a time on a machine otherwise near idle.

=============================================  ===========  ==========
Step                                           typical (s)  slow (s)
=============================================  ===========  ==========
band search                                    37           36
tuning curve, pushing and input step           84           83
gain with the pin driven                       19           20
PPV, 16 kicks a pin                            269          259
divider and reference buffer timing            72           66
settling run with the macromodel, 1.6 us       489          467
two held runs and the alignment run            264          259
sixteen reference cycles on the deck           257          255
retune: alignment run and sixteen cycles       none         272
whole bench, cpu_s                             1502         1720
=============================================  ===========  ==========

The bench stays under 30 minutes at both corners, but it does not meet the 22 minutes a corner of
the plan. At slow the first sixteen cycles drifted by -0.37 ps a cycle, and the retune that
brought the drift to -0.074 ps a cycle costs 272 s. The last CI run, with every bench at once,
took about 450 s for the sixteen cycles at typical against 257 s here, so you should expect a
higher CPU time in CI than in the table.
