centerstrobe datasheet
======================

centerstrobe is a 6.4 GHz integer-N charge-pump PLL for the clock path of a DRAM interface PHY, on
SG13G2 1.2 V CMOS. A 200 MHz reference is multiplied by a fixed 32. An LC oscillator with a 4-bit
switched capacitor bank covers the process spread, a tri-state detector and a replica-biased pump
of 100 uA drive a passive third-order filter, and the loop crosses over near 2 MHz. The control
logic that picks the band and watches the lock is described in the control logic page and is not
built yet.

Every figure on this page comes from the schematic, simulated in ngspice 45 with the kit's
junction areas and the wire-load estimates marked in each cell. No block is drawn yet, so no
figure comes from an extracted layout. Unless a line says otherwise, a figure comes from
``signoff sim signoff/pll.toml BENCH --corner CORNER`` runs of 2026-12-21, and a figure called a
hand run comes from a scratch deck of the same cells that is not part of the project.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - typical
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.14 V
     - 125 C
     - worst case (rppd and cap_cmim high)
   * - fast
     - ff
     - 1.26 V
     - -40 C
     - best case

Analog top
----------

circuits/pll_analog.sp instantiates the cells. Its ports are listed below. vdd_vco feeds vco_core
alone, and both supplies sit at the corner's vdd.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ref_in
     - in
     - 200 MHz reference
   * - en
     - in
     - enables the bias and releases div8 from clear
   * - hold
     - in
     - holds the detector in reset and presets vctl to 0.48 vdd
   * - band0 to band3
     - in
     - bank code, a higher code adds capacitance
   * - clk_out
     - out
     - 6.4 GHz clock into 100 fF of clock tree
   * - fb, phase0 to phase3
     - out
     - 200 MHz feedback and div8's Johnson state, for the logic
   * - clk_logic
     - out
     - 100 MHz logic clock
   * - tune_low, tune_high
     - out
     - vtune below 7/24 or above 2/3 of vdd (0.35 V and 0.80 V at 1.2 V), registered on clk_logic
   * - vdd, vdd_vco, vss
     - supply
     - 

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typical
     - slow
     - fast
     - Run
   * - range_low (GHz)
     - at most 6.24
     - 6.177
     - 6.072
     - 6.215
     - vco
   * - range_high (GHz)
     - at least 6.56
     - 6.646
     - 6.593
     - 6.634
     - vco
   * - band_overlap (%)
     - at least 20
     - 64.5
     - 63.9
     - 66.0
     - vco
   * - divider_recovery (cycles)
     - at most 8
     - 5
     - 5
     - 5
     - divider
   * - startup_time (us), project row
     - at most 0.5
     - 0.070
     - 0.083
     - 0.064
     - startup
   * - lock_typical and lock_every_corner (ps)
     - at most 50
     - 25.5
     - 22.2
     - 26.5
     - loop, settling run
   * - lock_count
     - 32
     - 32
     - 32
     - 32
     - loop, ten cycles on transistors
   * - power (mW)
     - at most 35
     - 12.8
     - 9.5
     - 15.2
     - loop, ten cycles on transistors

The rows of the ripple, pump, refspur and model benches, the logic and the flow are not built
yet and stand on the pending list.

Oscillator
----------

The tank is a 1 nH differential coil (a pi model with a Q of 10 at 6.4 GHz, outside any drawn
block), the core's own capacitance, 0.26 pF of fixed cap_cmim, the binary bank and two MOS
varactors. The core is an NMOS and PMOS cross-coupled pair under a PMOS tail from vdd_vco, which
a tenfold current stage mirrors from the bias block's 10 uA. The varactors are sg13_lv_nmos
devices in inversion mode, with source and drain on vtune and their gates fed from the tank
through 0.49 pF. A replica varactor device sets the gate bias, so the C-V step follows the
threshold over temperature.

The core's own capacitance is a large share of the tank. It rises at the fast corner and falls at
slow, the opposite of cap_cmim, so the pairs and the fixed capacitance were balanced to cancel at
band 0. The band step is therefore about 25 MHz rather than the 55 MHz of the plan, and the
typical lock point sits at band 7 or 8 rather than 6.

.. list-table:: vco bench
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - gain over the window, all bands (MHz/V)
     - 154.9 to 179.5
     - 170.7 to 195.7
     - 145.3 to 167.0
   * - band nearest 6.4 GHz at the preset, tune voltage at 6.4 GHz
     - 8, 0.666 V
     - 4, 0.498 V
     - 8, 0.578 V
   * - smallest swing per side (V, peak to peak)
     - 0.99
     - 0.71
     - 1.15
   * - core current at lock (mA)
     - 2.75
     - 2.44
     - 2.99
   * - varactor input at the lock point (fF)
     - 130
     - 151
     - 148
   * - bank Q with switches on
     - 86.7
     - 48.3
     - 151
   * - vco_buffer power (mW)
     - 8.05
     - 5.49
     - 9.70
   * - clk_out and clk_div edges, 10% to 90% (ps)
     - 21.2, 17.7
     - 32.8, 24.9
     - 15.6, 12.8
   * - run time, one core
     - 8 min 11 s
     - 6 min 15 s
     - 6 min 27 s

The gain over the tune window misses the plan's 145 to 195 MHz/V by 0.7 MHz/V at band 0 at slow,
after three recorded attempts. vco_buffer draws 8.0 mW at typical against a budget of 4.8 mW,
because a smaller chain gave edges over 35 ps at slow. The loop bench measures a static pushing of
-377 to -556 MHz/V, far above the 100 MHz/V that a -40 dBc supply spur allows. These three misses
are on the pending list as budgets of the plan.

Dividers
--------

tspc_div2 is an extended TSPC stage whose output is taken from its second node, which gives a
duty cycle near 50%. A plain nine-transistor TSPC stage did not divide above 6.2 GHz at slow.
div8 is a 4-bit Johnson counter of static master-slave flip-flops at 1.6 GHz. The input of its
first stage is not q3 and (q0 or not q2), which leaves the legal sequence alone and breaks the
second closed cycle of a plain Johnson counter. en low clears it to all zero with fb low.

.. list-table:: divider bench
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - recovery from the worst illegal state (cycles)
     - 5
     - 5
     - 5
   * - highest toggle rate of tspc_div2 (GHz)
     - 11.0
     - 8.6
     - at least 13.0
   * - div8 power (mW)
     - 0.152
     - 0.134
     - 0.172
   * - both TSPC stages (mW)
     - 0.575
     - 0.414
     - 0.807

The worst start is div8 in 1001 with both TSPC stages at (s1, s2, s3) = (0, 1, 1). Hand runs
of every illegal state and all 64 TSPC start states at each corner, and at slow and cold and fast
and hot at 1.14 V, gave at most 5 cycles. The planted fault div8_no_correction removes the
correcting term, and the divider bench then prints at least 30 cycles (its run length) at
typical.

Detector, pump and filter
-------------------------

The detector has two custom fast-reset flip-flops and a reset gate of two stacks in swapped order,
which also takes hold. upb and dnb are made as NORs, so their pulses enclose up and dn and the
pump's transmission gates make before they break. The pump steers 100 uA between vctl and a dummy
node. A replica branch with an amplifier of complementary input pairs holds up equal to down over
the tune window, and a symmetrical buffer holds the dummy node at vctl. The PMOS halves of the
switches sit in their own n-well, held at vctl by a small follower, which keeps their junction
leakage off vctl.

The filter is R1 24 kOhm (rppd) and C1 16 pF (cap_cmim), C2 0.5 pF in all at vctl and R3 8 kOhm
into the vtune node, whose 0.15 pF is mostly the varactor input. vtune_preset is an rppd divider
to 0.48 vdd behind a T-switch whose middle node a follower holds at vctl while hold is low.

.. list-table:: hand runs of the detector and pump (vctl 0.576 V unless stated)
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - pump current at 0.30, 0.60 and 0.85 V (uA)
     - 98.8, 105.7, 110.1
     - 97.4, 103.0, 106.2
     - 100.7, 109.3, 114.5
   * - up and dn overlap at the pump inputs (ps)
     - 152
     - 208
     - 114
   * - zero-charge offset (ps)
     - 8.5
     - 10.4
     - 8.5
   * - filter zero (MHz)
     - 0.415
     - 0.336
     - 0.517
   * - preset level (V)
     - 0.576
     - 0.547
     - 0.605

Twenty mismatch samples at slow gave a worst up-down mismatch of 2.14% and a zero-charge offset
from -21.5 ps to +23.8 ps over the tune window. The pump and preset put at most 24 pA onto vctl
at slow. A hand run with an earlier vco_core found that the varactor adds about 165 pA at 0.30 V,
which misses the 0.1 nA budget of the whole node.

Bias, reference buffer and tune monitor
---------------------------------------

bias is a beta multiplier of 2.5 uA in moderate inversion with a 23 kOhm rppd resistor, so the
pump current times R1 follows absolute temperature within 2.6% at the typical process. Each
output is a cascoded NMOS mirror that sinks 10 uA, and a start-up circuit compares a copy of the
core current against a fixed sink. refbuf squares the reference with an inverter chain whose last
two stages equal div8's fb driver, and a kit flip-flop divides it by 2 for clk_logic.
tune_monitor has two clocked comparators behind cascoded preamplifiers on an rppd ladder.

.. list-table:: startup bench and hand runs
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - bias current (uA), startup bench
     - 10.26
     - 11.27
     - 9.87
   * - en to 90% of the tank swing (us), startup bench
     - 0.070
     - 0.083
     - 0.064
   * - ref_in to ref delay (ps), hand run
     - 154
     - 209
     - 118
   * - ref less fb edge, 10% to 90% rise (ps), hand run
     - -1.5
     - -1.9
     - -1.1
   * - tune_monitor charge on vtune a cycle (aC), hand run
     - 3.0
     - 3.1
     - 3.8
   * - tune_monitor thresholds against the ladder taps (mV), hand run
     - within 1.2
     - within 1.2
     - within 1.2

At the crossings the bias current is 6.5 uA at slow and cold and 15.7 uA at fast and hot at
1.14 V (startup bench at those conditions, hand runs), which puts the pump at about 65 to 157 uA
there. The start time stays under 0.1 us at both.

Changes from the published design
---------------------------------

The published synthesizer ran at 2.48 GHz with a fractional option and extracted its oscillator
and divider macromodels with periodic steady-state and periodic noise analysis. This port runs at
6.4 GHz with a fixed divide ratio of 32 and no modulator, and divides with two TSPC stages and a
Johnson counter, because a 6.4 GHz input needs dynamic logic in its first stages. It adds a band
search and lock logic, because a 4-bit bank must cover the process spread of an LC tank in this
process. ngspice has no periodic analysis, so the loop bench extracts the PPV from 25 small
impulses on the vtune pin in one transient and fits it with six Fourier harmonics. Device noise
will come from .noise at bias points along the cycle, once the model is built.
