Lock offset at slow with the drawn bank
=======================================

With the drawn bank, the loop bench's settling run at slow locks in band 5 at 0.596 V and ends
with lock_offset_ps at 13.4 ps and lock_phase_error_ps at 14.35 ps, where typical and fast read
about 2 ps. This note shows that about 9.7 ps of it is the static offset of the settling deck at
that tune voltage and about 3.7 ps a tail of the loop's slow pole that has not died out by 1.6 us.
The limit of 50 ps holds either way.

Every figure here comes from the extracted bank at slow. The bench run is ``signoff sim
signoff/pll.toml loop --corner slow`` on the loop bench of commit df18ea6. The longer run is a copy
of that run's settling deck, run by hand with ngspice on one thread to 3.2 us in place of 1.6 us,
with the pump's output current probed. Its first 1.6 us give the bench run's last 20 offsets to
0.01 ps, although single edges during acquisition differ by up to 3.9 ps, since the probe and the
later stop time change the time grid.

The settling run at slow
------------------------

The run starts from the preset level of 0.547 V, 11.2 MHz below lock, so C1 (26.4 pF behind R1 of
22.4 kOhm at slow, as the bench's filter run reads them) must charge by about 49 mV. The offset falls fast at first and then
follows the loop's slow pole. The table reads the longer run at every 0.4 us. Each row is taken
over the 20 reference cycles before that time, as lock_offset_ps and lock_phase_error_ps are at
the end of the bench's run. The slope is that of a straight line through those 20 offsets, and
the pump current is its mean into vctl over the same cycles.

=========  ===========  ===========  ============  ==========  ========
Time (us)  Mean offset  Worst of 20  Slope         Pump        vctl - C1
           (ps)         (ps)         (ps/cycle)    current     (mV)
                                                   (nA)
=========  ===========  ===========  ============  ==========  ========
0.8        +23.62       24.50        -0.075        +283.7      +6.38
1.2        +16.40       16.74        -0.039        +133.3      +2.99
1.6        +13.40       14.35        -0.045        +66.9       +1.51
2.0        +10.68       10.85        -0.013        +27.1       +0.66
2.4        +10.16       12.74        -0.003        +11.8       +0.32
2.8        +9.82        9.85         +0.001        +3.0        +0.13
3.2        +9.71        9.73         -0.001        +0.4        +0.07
=========  ===========  ===========  ============  ==========  ========

From 0.4 us on, the offset follows 9.25 ps plus 25.7 ps times exp(-(t - 0.4 us) / 0.594 us) with
a residual of 0.47 ps rms, and 0.594 us is R1 C1 at slow (0.591 us). The same fit over 0.4 to 1.6 us
alone gives 9.96 ps and 0.564 us.

What the offset is made of
--------------------------

- The tail. At 1.6 us the pump still feeds 66.9 nA into vctl on the mean, which charges C1. That
  charge needs fb later than the pump's zero-charge offset by 66.9 nA x 5 ns / 91 uA = 3.7 ps (91
  uA is the pump gain of the pump bench at slow), which is the difference of 13.40 and 9.71 ps.
  The same reading from the drop across R1 (+1.512 mV over the bench run's last 20 cycles, or
  67.5 nA) gives 3.71 ps, and 13.40 - 3.71 = 9.69 ps, so the bench run alone can tell the static
  share.
- The static offset. At 3.2 us the pump current is 0.4 nA, the slope is under 0.001 ps a cycle,
  and the offset stays at 9.7 ps. This is the settling deck's own zero-charge offset at 0.596 V.
- The pump. The pump bench's nominal run at slow (``signoff sim signoff/pll.toml pump --corner
  slow --samples 0``, no mismatch) reads zero charge at +5.95 ps at 0.596 V, against +7.71 ps at
  its lock level of 0.547 V, +1.55 ps at 0.30 V and -5.00 ps at 0.85 V. So the pump's own error
  falls by 1.8 ps from the preset level to the slow lock voltage and does not explain the rise.
- The detector and the macromodel. The settling deck sits 3.8 ps above the pump bench at the same
  voltage. The pump bench drives fb through a copy of refbuf, as div8's output stages do, and the
  settling deck drives the detector from the macromodel's 500 Ohm source, so the detector sees
  another fb edge. That share was not measured apart.

Typical has a tail as well, of the other sign. The run after the change of note 321 at typical
(band 7, lock at 0.518 V, start 10.4 MHz above lock) ends with lock_offset_ps at -0.49 ps, a slope
of +0.110 ps a cycle and vctl 2.717 mV below C1, which is -136 nA through R1 (19.96 kOhm) or
-6.5 ps with the pump's 105.1 uA. Its static offset is thus near +6.0 ps, an estimate from the
drop that no longer run checked. The small offset at typical is a tail that happens to cancel the
static offset, and the large one at slow is a tail that adds to it.

The lock error at slow is therefore mostly static, and its tail share shrinks by half in 0.41 us.
The slope at the end of the bench's run is -0.045 ps a cycle, under the 0.2 ps a cycle that the
bench allows the transistor cycles before the step, so a settling run that ran until its slope met
that limit would have ended at 1.6 us as well.

What the bench does now
-----------------------

- The loop bench prints settle_slope_ps_per_cycle, the slope of the last 20 offsets of the settling
  run, beside lock_offset_ps.
- The settling run pauses at 1.6 us (320 reference cycles) and ends there if that slope is under
  0.2 ps a cycle. Otherwise it goes on to 3.2 us (640 cycles) and fails if the slope is still over
  the limit. The pause keeps the time grid, so a run that ends at the pause costs what it did.
- The nominal run of the pump bench at slow reads the zero-charge offset at 0.596 V as well and
  prints it as zero_offset_loop_lock_ps. The 20 mismatch samples do not run that level, and
  static_phase_error_ps and overlap_ps are still read at the three levels that they were.
- The loop bench prints settle_vctl_above_c1_mv, the mean drop across R1 over the settling run's
  last 20 cycles (+1.51 mV at slow), and sets C1 of the transistor cycles below the held run's
  lock by that drop (note 321).

Runs
----

=====================================================================  ===================
Run (extracted bank, slow)                                             CPU (s)
=====================================================================  ===================
loop bench, df18ea6, whole bench                                       1281
settling deck of that run, 3.2 us, pump current probed                 570
pump bench, nominal sample with the level at 0.596 V                   22.7
=====================================================================  ===================

What was not run: the settling deck with a refbuf copy on fb, which would split the 3.8 ps between
the detector's fb edge and the macromodel, and any run before the bank at slow for the same split.
