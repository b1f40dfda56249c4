Tuning staircase in 34 ns a band
================================

The vco bench stepped vtune through six levels in each band with 35 ns for start-up and 15 ns a
level, at 2.5 ps steps, and took 917 to 1004 s a corner. The run of each band now holds the first
level for 14 ns, the next four for 3 ns each and the last for 8 ns, and each frequency comes from
the last 1.5 ns of its level.

After a step of vtune the core bias creeps. A scratch run of band 8 at typical, held 12 ns a level
and read in 1 ns windows, rose by 1.3 MHz from the first to the twelfth nanosecond after each
step, and by about 0.1 MHz a nanosecond at the end. The intermediate levels therefore read up to
about 2 MHz below a settled value. The first level is settled within 0.1 MHz after 14 ns, and the
last level, held for 8 ns, is within a few tenths of a MHz, so the gain over the tune window from
0.30 to 0.85 V, the band limits and the overlaps keep their accuracy.

The bench prints staircase_drift_mhz, the largest change of any level's frequency from the 1.5 ns
before its window, and staircase_error_mhz, a fresh run of the lock band held at the level nearest
the lock point, against the staircase.

The bench on the schematics through ``signoff sim`` gave these figures.

=========================  ==========  ==========
figure                     typical     slow
=========================  ==========  ==========
f_low_ghz                  6.1772      6.0721
f_high_ghz                 6.6442      6.5913
overlap_min_pct            64.0        63.5
gain_min_mhz_per_v         153.0       168.9
gain_max_mhz_per_v         177.3       193.3
staircase_drift_mhz        1.07        0.99
staircase_error_mhz        3.13        3.74
ngspice CPU                395 s       385 s
=========================  ==========  ==========

The staircase error is the creep of the intermediate level nearest the lock point, and it no
longer stays within the 1 MHz that the longer dwell gave.
