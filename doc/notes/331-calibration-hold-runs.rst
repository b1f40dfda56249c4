Runs of the calibration hold
============================

The model bench's calibration hold (``centerstrobe.hold.lock_voltages``) picks a band at each of
the four supply and temperature ends (1.14 and 1.26 V, -40 and 125 C) by a walk at the preset, and
then finds the lock voltage of each calibrated band at its own temperature and at the other one.
This note gives where the step's runs go, the one cut that keeps the figure, and the cuts that
were looked at and left.

Runs
----

Every run in this note is on the schematic with the extracted capbank, at typical, on commit
df18ea6 (before) and 36da1da (after). A scratch driver outside the project took the corner's
header and cell netlist from ``signoff sim signoff/pll.toml ripple --corner typical``, ran the
model bench's band search, tuning points, lock point and window gains once, and then called
``hold.lock_voltages`` and ``model.hold.calibration_hold`` with that fit, as the bench does. The
settled starts were marked as checked, as they are by the time the bench reaches the hold. ngspice
ran on one thread with one other run of this work beside it.

Where the runs go
-----------------

At typical none of the four ends is the corner's own point, so no tuning run of the bench is
reused. Before the cut the step made 20 oscillator runs:

=========================================  =====  ======================
Runs                                       Count  Length
=========================================  =====  ======================
first band of the walk at each end         4      14 ns from the kick
further bands of the walk, at the preset   7      6 ns, settled start
lock voltage runs                          9      14 ns from the kick
=========================================  =====  ======================

Every lock voltage but one was pinned down by a single run within 3 MHz of the target and the
walk's run of the band at the preset. The exception was band 5 at 1.26 V and -40 C, the band
chosen at 125 C, which the walk at -40 C had not run. Its first run landed 0.8 MHz from the target
and a second run 4 mV away was needed to give a pair.

The cut
-------

A band that the walk has not run at the other temperature now takes the local slope of the same
band at the calibration temperature of the same supply (the straight line through its two runs
nearest the target, if they lie within 0.15 V of each other). One run within 3 MHz of the target
then gives the lock voltage along that slope. A band whose slope isn't known, or whose run lands
farther away, takes runs as before. This is the same straight-line reading that a close run and
its preset partner already get. There the slope is the secant to the preset run, up to 0.23 V
long, and here it is the band's secant at the other temperature (0.04 V long for band 5). Within
3 MHz of the target a slope 15% off moves the lock voltage by at most 3 mV.

=====================================  ================  ================
Hold step at typical                   df18ea6           36da1da
=====================================  ================  ================
oscillator runs                        20                19
simulated points                       90054             84427
CPU of the step (s)                    127               108
calibration_hold_c                     139.207           139.207
worst case                             1.14 V, 125 C     1.14 V, 125 C
band 5 at 1.26 V, -40 C (V)            0.3942            0.3950
=====================================  ================  ================

The points are the rows of the runs' tables, which do not depend on the machine's load. The CPU
figures are the driver's and include the load of the other run beside it. The one lock voltage
that changed belongs to a case that holds over the whole 165 C either way, and the figure is the
same to the last digit. The cut saves one 14 ns run, or 6% of the step's points.

Cuts left
---------

* Interpolating the lock voltage from the bench's tuning curve at 1.2 V and 27 C, shifted to one
  run at each end, would save the lock runs. The slopes of the ends' pairs lie between 155 and
  201 MHz/V, against 168 to 182 MHz/V from the tuning curve over the same levels, so a lock
  voltage 0.23 V from the preset would move by up to 20 mV and the figure by about 13 C.
* The walk needs the chosen band and the next code at each end for the search's nearer-of-two
  choice, and its first run places the jump. Skipping the next code where the spacing makes the
  choice safe saves one 6 ns run at typical and may choose another band where the ladder is
  uneven (24 to 32 MHz a code here).
* The lock voltage runs, 9 of the 13 runs of 14 ns, start from the kick because no earlier run at
  each end had their tune level. Starting them from a settled start at another level, or reading
  them over a shorter window, would save about a third of the step's points, but both belong to
  ``blocks.tank_run`` and were not tried.
* The hold needs the lock voltage at both temperature ends and takes it as linear in temperature
  between them, so it has no inner temperature point to drop.

Not run
-------

The cut was run at typical only. At slow and fast the corner's own point is one of the four ends
and reuses the bench's tuning runs, so the count there was not measured. The whole model bench
was run once, ``signoff sim signoff/pll.toml model --corner typical`` on commit 5736001, with the
shorter kick set of note 330. Its hold made 19 runs in 111 s of CPU and printed
calibration_hold_c 139.2 with the same four lock point moves as above. No CI run was made.
