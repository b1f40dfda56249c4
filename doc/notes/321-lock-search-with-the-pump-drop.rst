Lock search with the pump's drop on R1
======================================

The loop bench runs its reference cycles on transistors from a C1 that its lock search finds. A
held run (detector held, vctl floating on C1) reads the frequency against the mean of vctl, and a
secant step with the pin-driven gain gives the vctl of lock. Up to now C1 was set to that vctl. If
the cycles then drifted by 0.2 ps a cycle or more before the step, the bench stopped them at the
pause, retuned C1 by the drift, found fb again and ran all sixteen cycles anew. That retune cost
the first cycles to the pause and an alignment run, about 140 s a corner.

C1 is now set below the held run's lock vctl by settle_vctl_above_c1_mv, the mean of vctl - C1 over
the last 20 cycles of the bench's own settling run. The retune stays as it was, for cycles that
still drift by the limit or more.

Why the drop
------------

The cycles place ref at the settled offset of the settling run, whose detector, pump, filter and
bias are the same transistors. The mean current that the pump gives at that offset when the
settling run ends flows through R1 into C1, and the cycles get about the same current. So vctl
in the cycles sits above C1 by the drop that the settling run ends with, while the held run, with
no pump current, sees none. Note 320 shows that the settling run ends on the tail of the loop's
slow pole at slow (+67.5 nA, +1.512 mV) and at typical (-136 nA, -2.717 mV), with slopes under the
drift limit. Before the bank (note 201) the pump's draw after the detector's release was found to
set most of the drift, and no source of that current inside the bench was found. The drop needs no
new run, because the settling run already holds it.

The drop does not hold the decaying current that note 201 measured just after the release. In the
cycles at slow, the pump's mean current over the first six cycles rose from 29 to 145 nA (cycles
after the retune in the run before the change), where the settling run's tail alone is 67 nA, so
the cycles carry both a sink that decays after the release and a source larger than the tail. The
drop predicted the retuned C1 within 0.3 mV at slow, and the cycles drifted by -0.115 ps a cycle at
typical, 0.085 ps a cycle inside the limit.

Figures
-------

Every run was ``signoff sim signoff/pll.toml loop --corner CORNER`` on the extracted bank. Before is
the loop bench of df18ea6, after is commit c05c8dc. The typical runs and the fast run ran from
copies of the worktree under /tmp, since a second run in the same folder would empty the first.

==================================  ===========  ===========  ===========  ===========  ===========
Figure                              slow         slow         typical      typical      fast
                                    before       after        before       after        after
==================================  ===========  ===========  ===========  ===========  ===========
lock_phase_error_ps                 14.35        14.35        1.893        1.893        2.065
lock_offset_ps                      13.4         13.4         -0.4907      -0.4907      -0.6512
settle_slope_ps_per_cycle           none         -0.04461     none         +0.1103      +5.5e-05
settle_vctl_above_c1_mv             none         +1.512       none         -2.717       -0.09221
first cycles' drift (ps/cycle)      -0.205       +0.043       +0.265       -0.115       +0.059
retune                              yes          no           yes          no           no
deck_lock_voltage_v                 0.6157       0.6154       0.5436       0.5444       0.6739
vco_cycles_per_reference            32 (15)      32 (15)      32 (15)      32 (15)      32 (15)
power_mw                            9.364        9.364        12.41        12.41        14.66
ten_cycles_vctl_v                   0.6175       0.6172       0.5421       0.5429       0.6744
drift_before_step_ps_per_cycle      -0.01233     +0.04253     +0.001847    -0.1151      +0.05943
correction_ratio                    0.9141       0.9156       0.8705       0.8833       0.8896
step_agreement_pct                  1.041        0.7278       1.262        4.993        0.5408
==================================  ===========  ===========  ===========  ===========  ===========

Every figure before the lock search is the same before and after at both corners, and no corner
retuned after the change. C1 lands 0.3 mV below the retuned C1 at slow and 0.8 mV above it at
typical, where the drop over-corrects because the decaying sink after the release is left out.
At typical the cycles before the step then drift by -0.115 ps a cycle against +0.002 ps a cycle
after the retune, and step_agreement_pct reads 4.99% against 1.26%. That lies inside the 1.2 to
6.1% that typical has read in earlier runs and in the starts 0.6 mV apart of note 201, and far
under the limit of 20%, but it is the start and the pre-step line that move it, as note 201 found.
The fast corner ran in lock from the first start, as it did before the change, since its settling
run ends settled (drop -0.09 mV).

CPU time
--------

The laps are the wall times that the bench prints for each step, and the whole bench is the
``bench cpu:`` line of the command log (user and system). Each run shared the machine with one
other run of this work and with other workers' simulations, so steps that did not change moved by
up to 17% between runs (the settling run took 353 s and 302 s at slow with the same deck).

=================================================  ===========  ===========  ===========  ===========  ===========
Step (s)                                           slow         slow         typical      typical      fast
                                                   before       after        before       after        after
=================================================  ===========  ===========  ===========  ===========  ===========
band search                                        22           20           31           22           24
tuning curve                                       53           49           66           54           56
PPV from 16 kicks                                  223          207          212          224          237
divider and reference buffer timing                59           48           51           53           61
pump current and node loads                        2            2            2            3            3
macromodel check                                   2            2            2            3            2
settling run with the macromodel                   353          302          324          347          352
lock search                                        182          161          190          198          195
first cycles, to the pause if a retune follows     102          268          122          252          268
alignment and sixteen cycles after the retune      282          none         313          none         none
whole bench, user and system                       1281         1058         1293         1136         1198
=================================================  ===========  ===========  ===========  ===========  ===========

The bench took 223 s less at slow and 158 s less at typical. The retune's share is the first
cycles to the pause and the alignment run, 102 + 282 - 268 = 116 s at slow and 122 + 313 - 252 =
183 s at typical by the laps, and the rest is the load on the machine. The fast run took 1198 s, and no
run at fast was made before the change.

What is left
------------

- The decaying sink after the detector's release is still not in the lock search. It leaves
  typical at -0.115 ps a cycle, 0.085 ps a cycle inside the limit, and a corner whose drift reaches
  the limit still retunes and pays for it.
- The fast corner ran once after the change and not before it. Each corner ran once, so the spread
  of the first cycles' drift under the change is not known beyond these three runs.
- No whole sign-off run and no CI run were made with the change, and the pump bench's 20 samples
  were not run.
