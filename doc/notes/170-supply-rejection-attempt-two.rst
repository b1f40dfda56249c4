Second supply-rejection attempt as built
========================================

This note records the second attempt of the note on the tail gate's following at 50 MHz as it
was built into vco_core and capbank, with the figures of the benches on the final core (commit
5c64e51, schematic). The spur rows are still missed, and the note on the third attempt gives the
reason and the next step.

Core
----

The tail mirror takes ibias through a 1 um diode into a thirtyfold stage (300 uA), whose boost
node reaches the sink gate through a 2 us low-pass (about 400 kOhm of rppd and 5 pF of cap_cmim).
The tail diode and the tail are 0.5 um long, at a ratio of twelve. The varactor bias keeps the
first cut's replica and divider, and reaches the varactor gate resistors through a second 2 us
low-pass (about 200 kOhm and 10 pF). Both filter capacitors are cap_cmim, because the gate
leakage of a MOS capacitor through these resistors moved the filtered nodes by 12 to 100 mV.

A start-up bypass shorts both filter resistors until the node settle, charged from ibias by 5 uA
into 1.5 pF against a 1 uA leak, crosses an inverter's threshold. No new port was needed. The
leak empties settle once the bias stops, so a later start is bypassed again.

============================  ==========================================================
Block                         Change from the first cut
============================  ==========================================================
Tail mirror                   1 um diode, 300 uA stage with 2 um NMOS, filtered sink gate,
                              tail 1440 um by 0.5 um at twelve times its diode
Start-up bypass               settle timer, inverter, transmission gate on the sink filter,
                              PMOS switch on the varactor bias filter
Varactor bias                 2 us filter between the replica and the gate resistors
capbank                       4.1 um unit, 16 fingers a unit switch, 12.2 um fixed share
============================  ==========================================================

The bank follows attempt 2's sizing except the fixed share, which was cut from 12.43 um to
12.2 um so that band 0 at slow and band 15 at fast keep similar margins with the final tail.

Results
-------

Every figure below comes from ``signoff sim signoff/pll.toml BENCH --corner CORNER`` on commit
5c64e51 (schematic), one bench and one corner a run.

==========================================  ============  ============  ============
Figure                                      Typical       Slow          Fast
==========================================  ============  ============  ============
range_low, f_low (GHz)                      5.999         5.891         6.039
range_high, f_high (GHz)                    6.668         6.634         6.629
band_overlap (%)                            45.8          46.0          49.1
Band gain over the window (MHz/V)           140 to 177    156 to 196    133 to 164
Lock band, tune voltage                     5, 0.520 V    4, 0.629 V    5, 0.561 V
Smallest swing (V)                          1.05          0.74          1.18
Core current at the lock point (mA)         3.44          2.91          3.74
startup_time, start_us (us)                 0.091     0.129         0.063
supply_spur_bench, clk_out (dBc)            -26.9         -27.5         not read
Spur of the tank phase (dBc)                -27.9         -32.2         not read
supply_spur_model (dBc)                     -28.2         -33.5         not read
supply_spur_agreement (dB)                  -1.4          -6.1          not read
Tail path (MHz/V at deg)                    411 at -177   248 at -176   597 at -177
Varactor bias path (MHz/V at deg)           2.3 at -72    0.6 at -83    3.2 at -66
Whole supply on clk_out (MHz/V at deg)      452 at 170    423 at 168    604 at 178
PPV of vdd_vco, residual at next kick (%)   1.65          3.78          failed
==========================================  ============  ============  ============

The varactor bias path is gone at every corner (it was 11 to 28 MHz/V at 50 MHz and 0.48 of the
ripple at its divider), and the kick extraction works again: the kick run finds the core within
0.12 MHz of the frequency that it read at the start. The tail path now carries nearly all of the
spur, because at twelve times its diode the tail runs out of saturation at every corner. The
sink gate follows only 0.001 of the ripple, so the mirror no longer adds to it.

At fast the ripple bench stopped in the kick extraction ("the kick at phase 0.658 departs by
1.334e+08 from the others"), because the kick run found the core 0.46 MHz from the frequency read
at the start, so no spur row was read there. Its clk_out phase swung 120.8 mrad peak in the
ripple transient, which is about -24.4 dBc. The deeper triode of the twelvefold tail at fast makes
the tail node settle more slowly after a start than at the other corners.

At slow, clk_out still adds 4.7 dB to the tank's spur, so the agreement row is missed there. The
typical band gain falls to 140 MHz/V at its lowest band, below the 145 MHz/V of the oscillator
gain window, and the core draws 3.4 mA at typical (4.1 mW) against the plan's 3.6 mW for vco_core. The start-up
bypass does not yet do its job (see the note on the start-up bypass), although the startup row is
met at every corner.

Two intermediate builds are on the branch. With the tail at 1 um (749158e) the tail gate settled
too slowly for the kick extraction (see the note on the tail gate's settling). With the tail at
eight times its diode (b9fd6f7) the ripple bench gave -33.6 dBc at typical and -32.2 dBc at fast
on clk_out (tank -35.1 and -32.6 dBc, tail path 176 and 238 MHz/V, agreement -3.7 and -2.3 dB),
but vco_buffer dropped cycles at slow (see the note on lost clk_out cycles).

Model bench and runs not made
-----------------------------

The model bench at typical (same commit, schematic) gives jitter_rms_ps 0.349 with a bias and tail
share of 0.298 ps, against 3.3 ps for the first cut (oscillator 0.090, pump 0.125, filter 0.092,
divider 0.028 ps). The bias share is still about three times the plan's 0.10 ps. It also gives
phase_margin_deg 68.2 and calibration_hold_c 165.

The model bench at slow and fast, the pump and refspur benches, and the loop bench at slow and
fast were not run on this core.

One loop bench run at typical was made on this core with the bench trims of the note on the
loop and model CPU trims (schematic, 2026-12-22). It met every loop row: lock error 1.735 ps, 32
cycles a reference cycle, correction ratio 0.8724, step agreement 5.385% and 13.28 mW. The same
run on the first build (commit 749158e, 1 um tail) gave a step agreement of 31.7%, because its
slow tail gate added memory to the tuning path.

Withdrawn
---------

The core of commit 5c64e51 was withdrawn from main in the commit that follows its merge, and
vco_core and capbank are back at the first cut. It missed the three spur rows by as much as the
first cut, and it brought three faults of its own: the start-up bypass opens before the two
filtered nodes have settled, so the varactor bias creeps for microseconds into the band search
(see the note on the weak start-up bypass); the lowest band gain fell to 140 MHz/V at typical and
133 MHz/V at fast, below the plan's window of 145 to 200 MHz/V; and the ripple bench's kick
extraction failed at fast, so the spur rows gave no figure there. Its one clear gain, the bias
and tail share of the jitter (0.298 ps at typical against 3.3 ps), comes from the filtered sink
gate and returns with the third attempt.
