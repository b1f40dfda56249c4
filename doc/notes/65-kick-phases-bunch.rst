PPV kicks bunched in phase at the fast corner
=============================================

The loop bench at the fast corner stopped in its PPV step with kicks that left a gap of 0.16 of a
cycle in phase, against at most 1/13 of a cycle for six harmonics.

The kicks were spaced by a whole number of periods of 6.4 GHz plus 1/25 of a period. The core
ran at the lock voltage of the tuning curve, which is measured with vtune behind the loop filter,
while the PPV run drives the vtune pin from a source, and the two drives give frequencies a few
MHz apart. Over 40 cycles between kicks that difference adds a phase step of the same size as the
intended 1/25 of a cycle, so the kicks covered some phases twice and left others out.

The bench now measures the frequency at the lock voltage with the pin driven directly (two runs
30 mV either side, which also give the gain that the PPV mean is compared with) and spaces the
kicks by that period. The failing run was the bench at the fast corner through signoff.
