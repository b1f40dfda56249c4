Model kick set without vdd_vco
==============================

The model bench's noise model reads only the tank's PPV from its kick set, and the PPV of vdd_vco
gives only the printed supply_spur_model_dbc, whose row is judged on the ripple bench's own kick
set. Leaving the vdd_vco kicks out would cut the kick run from 398 to 222 ns and save about 100 s
of CPU a model bench run, six times in CI. Note 93 had already dropped vtune instead and seen the
tank's residual grow, so this trial keeps vtune and the tank.

Runs
----

A scratch script called ``kicks.extract_set`` with the pins vtune and tank at 2 ps, from a frozen
copy of commit 28c0d4a, with the header and cells of the CI run of f28651c (schematic), band 7 at
0.49795 V at typical and band 8 at 0.593405 V at fast. The first kick was placed as in the bench
and moved by 0.3 of a cycle. The three-pin range is that of three 2 ps runs of the full set with
the first kick at 0, 0.3 and 0.6 of a cycle (note 290).

==========================  =====================  ==============  ==============
Figure                      three pins, 2 ps       two pins,       two pins,
                            (range of 3 runs)      first kick      +0.3 cycle
==========================  =====================  ==============  ==============
typical, vtune mean         166.7 to 174.2 MHz/V   172.8           147.4
typical, vtune error        -3.3 to +1.1%          +0.2%           -14.5%
typical, tank h1            134.4 to 137.7 GHz/A   135.2           137.2
typical, tank h3            8.95 to 9.35 GHz/A     10.48           11.16
typical, tank h6            3.04 to 3.65 GHz/A     0.97            0.68
typical, tank residual      2.0 to 4.2%            1.45            3.71
fast, vtune mean            144.0 to 148.2 MHz/V   179.7           104.3
fast, vtune error           -7.2 to -4.6%          +15.8%          -32.8%
fast, tank h1               121.4 to 126.0 GHz/A   122.4           126.3
fast, tank residual         3.2 to 7.7%            4.23            2.63
CPU of the set              225 to 259 s           148 (typical),  120 (typical),
                                                   153 (fast)      124 (fast)
==========================  =====================  ==============  ==============

Result
------

Without the vdd_vco kicks between them, each vtune kick has 56 cycles to the next vtune kick in
place of 120, and the vtune mean swings by up to 33% against its static gain with the kick phase.
The tank's first and second harmonics stay within the three-pin range, but its third and sixth
move outside it in both runs at typical. The bench therefore keeps all three pins, as note 93
concluded for the other pin. The kick set of the model bench was not changed.
