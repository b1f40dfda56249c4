Phase margin at the highest pump current
========================================

The first-cut filter (R1 24 kOhm, C1 16 pF) was sized for the window's end gains. The oscillator
gain peaks in the middle of the tune window, where the lock point sits, and reads 225 MHz/V at the
slow lock point. The loop also sees 1.44 ns of divider, detector and pump delay at slow and half a
reference period of sampling delay. The crossover then moves up with the pump current while the
zero stays put, so the margin falls at the top of the pump current spread.

The margins below come from model/loop.py with the figures of each case typed in (C2 0.5 pF and
C3 0.15 pF nominal, every passive moved together where marked). They are model figures, not
transistor runs.

==========================================================  ===========  ===========
Case                                                        First cut    Changed
==========================================================  ===========  ===========
103 uA, 225 MHz/V, 1.44 ns, passives +10%                   60.4 deg     66.1 deg
140 uA, 225 MHz/V, 1.44 ns, passives +10%                   55.4 deg     62.2 deg
157 uA (crossing), 225 MHz/V, 1.44 ns, passives +10%        53.2 deg     60.3 deg
65 uA (crossing), 145 MHz/V, 1.44 ns, passives -10%         57.8 deg     60.5 deg
100 uA, 170 MHz/V, 1.0 ns, typical passives                 64.3 deg     68.4 deg
Least over the grid below                                   53.2 deg     60.3 deg
==========================================================  ===========  ===========

The grid takes every combination of pump current (65 and 157 uA), gain (145 and 225 MHz/V), rppd
and cap_cmim each at -10% and +10% on their own, and delay (0.8 and 1.44 ns). The margin is lowest
at one end of each range, so the ends bound it.

The zero was moved down and the crossover with it. R1 is now 20 kOhm and C1 is 24 pF, three
cap_cmim plates of 73 um by 73 um (8 pF each, inside the kit's 75 um side). The zero sits at
0.33 MHz, and the typical crossover falls from 2.0 to 1.7 MHz. The least margin over the grid is
60.3 deg at the high end and 60.5 deg at the low end, so neither end dominates and 2 deg are left
above the 58 deg aim for the spread of C2, C3 and the measured delay. Other pairs were tried in the
same grid: 21 kOhm with 22 pF gives 58.5 deg, 22 kOhm with 22 pF gives 57.1 deg and 20 kOhm with
26 pF gives 60.6 deg for a larger plate area.

C2 stays a 16 um plate (0.39 pF), which with the pump, the preset, the R1 end and the wire makes
about 0.5 pF, and R3 stays 8 kOhm for the third pole with the varactor input.

C1 built from one plate instead of three leaves 8 pF. The same grid then gives 36.8 deg at the low
end and 50.1 deg at typical, so the phase_margin row catches that slip at every corner.
