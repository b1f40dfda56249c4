Model bench CPU time by step
============================

The model bench has a budget of 12 CPU minutes a corner, and CI runs it twice at every corner,
once in the sign-off and once more for the planted fault loop_filter_one_plate. On commit 464ca6a
it took 883 s of CPU at typical, 859 s at slow and 871 s at fast. Three of its own steps were cut
where their runs did work that no figure uses. The block runs (band search, tuning, divider chain
and the kick set) are shared with the loop bench and were left as they are.

Cuts
----

The start-up run went on to 1152 cycles after en at every corner, although the start had settled
long before. The run now pauses 768 cycles after en and applies the start's own proof there: the
tank swing and both bias currents must be flat within 1% over the last 256 cycles and must have
reached 90% of that level before those cycles began. If the proof holds, the run ends at the
pause, and if it does not, the run goes on to 1152 cycles and is judged as before. A check at 640
cycles would have been too early at slow, where the pump's bias current still rose by 2.8% over
the 40 ns before that point in the full run. The startup bench keeps its full run.

The core's .noise sweeps ran from 1 kHz to 10 GHz, but their spectra are read only at the offsets
of 1 kHz to 1 GHz. They now end at 1 GHz, which leaves 31 of 36 points a sweep and the same values
at every offset. The pump's sweep still goes to 10 GHz, because its noise is folded down from the
harmonics of the reference. An offset outside a sweep now fails the bench instead of being read
at the sweep's last point.

The calibration hold ran a band that the walk had not run at a supply and temperature end at the
preset first. That run only placed the next one. The first run now goes where the gain puts the
target, from the band's frequency at the preset as told by the nearest band run there and the
band spacing of the corner's own search. This saved one run at each corner, and the lock
voltages are now read from pairs of runs nearer the crossing.

Results
-------

Every run was ``signoff sim signoff/pll.toml model --corner CORNER`` on the schematic, timed with
/usr/bin/time, two at a time while other work kept the load average at 7 to 8 on the 8 cores.
Before is commit 464ca6a and after is commit 3856aeb. The step times are the wall times that the
bench prints, and the last rows are the bench's CPU time and the user and system time of the
whole signoff run.

===================================  =========  =========  =========  =========  =========  =========
Step (s)                             Typical    Typical    Slow       Slow       Fast       Fast
                                     before     after      before     after      before     after
===================================  =========  =========  =========  =========  =========  =========
band search                          35         46         35         33         36         37
tuning                               48         50         61         44         55         50
divider latency and pump current     63         57         63         54         62         66
window gains                         41         42         54         42         45         45
neighbouring bands                   0          0          9          8          11         9
filter, vctl node and detector       14         14         14         11         12         10
start-up run                         78         52         73         48         91         57
cold start                           1          1          1          1          1          1
kick set                             314        299        308        270        301        290
noise and supply spur                110        96         103        95         95         101
calibration hold                     228        184        218        190        162        172
hold, oscillator runs (count)        22         21         23         22         19         18
bench CPU                            881        818        857        794        869        838
signoff run, user and system         883        820        859        796        871        840
===================================  =========  =========  =========  =========  =========  =========

The start-up run ended at the check at all three corners, and its transient took 52, 48 and 56 s of
ngspice CPU at typical, slow and fast, against 78, 72 and 91 s before. The wall times of the other
steps move by up to 15% from run to run under this load (the unchanged kick set took 270 to 314 s),
so the saving is better judged from the runs that were left out: 384 cycles of the start-up
transient, 5 of 36 points in each of the core's 37 baseband sweeps, and one oscillator run of the
hold at each corner. The bench's CPU time fell by 63 s at typical and slow and by 31 s at fast.

Every figure that the bench prints came out the same to its printed digits at every corner, with
one exception. At slow calibration_hold_c moved from 87.77 to 87.88 C. Its worst case is the lock
point at 1.26 V and 125 C of the band calibrated at -40 C, which lies at 0.906 V, beyond the runs
that find it, and is extended along the line through the last two. Those runs were 0.835 and
0.895 V before and are 0.851 and 0.888 V now, so the line is taken over a shorter piece of a
bending curve. The move is 0.1% of the span, and well inside the 0.5 C that note 190 saw when the
hold read its lock points from other pairs of runs.

The start times (start_us) came out as 0.03502, 0.04878 and 0.02678 us at typical, slow and fast,
the same as from the full runs, because the swing's final level differs by less than 0.1% between
the check and the end of the full run.

With the fault of tests/faults/loop_filter_one_plate.patch applied to a copy of commit 3856aeb,
the bench gave phase_margin_deg = 46.51 at typical, under the row's 55 deg. That run was stopped
after the figure was printed, during the kick set.

What is left
------------

The kick set (about 300 s), the block runs (about 150 s) and the hold's 18 to 22 oscillator runs
(about 180 s) still take most of the bench's time. Every oscillator run of the window, the hold and
the noise goes through the shared block runs, so a shorter oscillator run there shortens those
steps as well. The startup bench could end its own run at the same check, which was not done here.
