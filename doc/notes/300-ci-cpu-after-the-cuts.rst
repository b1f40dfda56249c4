CI's CPU time after the cuts
============================

A run of .ci/run on a clean clone of commit 087f6c1 (empty HOME, ../shared beside it, 8 cores,
schematic) finished green in 2588 s with SIGNOFF OPEN. make test took 43.1 minutes and 157.5 CPU
minutes against the budget of 170, where the run on f28651c took 58.9 minutes and 219.6 CPU
minutes (note 240). The longest bench run, the loop bench at typical, took 1110 s against 15
minutes, so that budget is still missed and stays in signoff/pending as budget-bench-cpu.

Each bench run
--------------

CPU of each bench run as .ci/run printed it (user and system of the bench and its ngspice runs).

=====================================  ==================  ==================
Bench                                  f28651c, CPU (s)    087f6c1, CPU (s)
=====================================  ==================  ==================
loop, typical / slow / fast            1473 / 1334 / 1345  1110 / 1060 / 1054
model, typical / slow / fast           851 / 839 / 840     555 / 554 / 577
model again for loop_filter_one_plate  785 / 787 / 842     565 / 562 / 582
ripple                                 520 / 501 / 522     371 / 351 / 390
vco                                    258 / 242 / 280     217 / 204 / 224
startup                                100 / 82 / 89       59 / 55 / 68
refspur                                90 / 87 / 105       59 / 56 / 63
divider                                128 / 77 / 136      47 / 46 / 58
divider again for div8_no_correction   117 / 59 / 122      52 / 48 / 58
pump, 20 samples at slow               494 in all          352 in all
logic, and again for its fault         6 and 6             5 and 5
whole make test                        219.6 CPU min       157.5 CPU min
=====================================  ==================  ==================

The run on 087f6c1 kept fewer benches busy at once than the run on f28651c, because the benches
are shorter, so part of the fall in the benches that did not change (the vco bench's decks are the
same) is the lighter load, which was 2 to 6 here.

The cuts
--------

* Oscillator runs that read only the tank's frequency or swing step at 2.5 ps and are referred to
  the 2 ps grid of the kick set, and those runs and the kick set load clk_div with the divider's
  input capacitance in place of tspc_div2 (note 250). The divider chain's run ends at 21 ns.
* The model bench reads the tank's cycle from its kick run, and steps its overlap and detector
  runs by the truncation error (note 260). Its detector run now reads the delay at the second
  ref edge, which the operating point had made 36 to 45 ps short at typical and fast (note 261).
* The loop bench's lock search uses one held run and a short lift run, with the pin-driven gain
  of the block runs, and its held and alignment runs end at a pause (note 270).
* The startup bench ends at 896 cycles and the divider bench finds its toggle edge by bisection
  (note 280). The run on 087f6c1 also ran the pump bench's refined pairs in one ngspice session,
  which was taken out after it because it saved about 18 s for a driver of its own (note 280).

A second run of .ci/run on a clean clone of a0a07c7 (the pump session taken out, and documents,
tests and the pending list changed; HOME a fresh temporary folder, a copy of ../shared beside it)
finished green in 2532 s with SIGNOFF OPEN and the same figures for every row. make test took
42.2 minutes and 154.7 CPU minutes, the loop bench 1102, 1066 and 1044 s, the model bench 551 to
575 s and 544 to 570 s again for the fault, and the pump bench 344 s for its 20 samples.

Tried and not kept: the kick set at 2.5 ps, which ppv.consistent refuses at fast (note 290), and
the model's kick set without the vdd_vco kicks, whose vtune mean swings by up to 33% with the kick
phase (note 291).

Figures
-------

Every row met before is still met, and the three planted faults are caught. The figures that
moved by more than their last digit are the loop's (lock_phase_error_ps 3.783, 4.042 and 1.599 ps
against 3.636, 4.45 and 1.518; step_agreement_pct 3.203, 17.21 and 3.268% against 6.068, 17.57
and 1.218; correction_ratio 0.8651, 0.9 and 0.8931 against 0.8741, 0.9037 and 0.8888), which
follow the start of the ten cycles within the spread of note 201, and the model's phase margin
and jitter, which follow the detector delay of note 261 (phase_margin_deg 63.86 against 63.78 at
fast, jitter_rms_ps 3.777 against 3.742 at fast). The loop bench no longer prints
deck_gain_mhz_per_v, since its lock search no longer measures the deck's own gain.

The longest bench
-----------------

The loop bench at typical took 1110 s (make loop runs the same bench). Its steps in this run
were the block runs and macromodel check (313 s, of which 195 s the kick set), the settling run
with the macromodel (290 s), the lock search (149 s), the first cycles to the pause (100 s) and
the retune's alignment and sixteen cycles (257 s). The block runs are repeated from the model
bench, as the plan asks, the settling run resolves every logic edge (note 200), and the sixteen
cycles on transistors are the rows' own run. At fast, where the first cycles ran in lock and no
retune followed, the bench took 1054 s, so a lock search that sees the pump's draw after release
(note 201, not built) would still leave the bench near 1000 s. The 900 s budget cannot be reached
without a change of what the bench runs.
