Supply pushing by path
======================

vco_core takes vdd_vco at two groups of devices, and each group moves the frequency by its own
path. The ripple bench splits them by copying the core with each group on a supply source of its
own, and ripples one source at a time.

================  =====================================================  =====================================
Path              Devices on vdd_vco                                     How it moves the frequency
================  =====================================================  =====================================
Tail              xdiode, xboost_source, xtail_diode, xtail, xcgate      Tail current, and with it the swing
                                                                         and the core's MOS capacitance
Varactor bias     xrtop, xvar_diode, xsource                             Gate bias of the varactors
================  =====================================================  =====================================

The swing (amplitude) path of the plan is not a separate path in this core, because the pairs
take their supply from the tail node. It is the second half of the tail path.

First cut
---------

Scratch runs of the split oscillator bench with band 8 and vtune at 0.576 V through 100 Ohm gave
the static pushing with each source moved by plus and minus 30 mV.

=====================================  ==================  ===============
Path                                   Typical (MHz/V)     Slow (MHz/V)
=====================================  ==================  ===============
Whole supply                           -467                n/a
Tail path                              -282                n/a
Tail device alone                      -1108               -457
Tail mirror alone                      +857                +339
Varactor bias path                     -184                n/a
Divider alone                          -60                 -58
Replica source alone                   -125                -150
=====================================  ==================  ===============

Both paths were fixed. The notes on the tail's headroom, on supply coupling through the tail and
on the varactor bias give the causes and the changes.

Redesigned core
---------------

The ripple bench (``signoff sim signoff/pll.toml ripple --corner C``) ripples each path alone by
10 mV at 50 MHz with vtune behind the loop filter at the lock voltage, and fits the tank phase
over five ripple periods. The whole supply is rippled through 1 Ohm and the spur is read from the
clk_out edges. The angle is that of the frequency against the ripple, so 180 deg is a plain
negative pushing.

===========================================  ==============  ==============  ==============
Figure (ripple bench, schematic)             Typical         Slow            Fast
===========================================  ==============  ==============  ==============
Band, lock voltage                           8, 0.662 V      4, 0.579 V      10, 0.586 V
Tail path (MHz/V at deg)                     110 at 109      100 at 117      46 at 100
Varactor bias path (MHz/V at deg)            28 at 112       11 at 116       25 at -69
Whole supply on clk_out (MHz/V at deg)       126 at 95       783 at 73       55 at 87
spur_measured_dbc, clk_out                   -38.0           -22.1           -45.1
Spur of the tank phase (dBc)                 -39.1           -40.0           -45.9
Ripple at the vdd_vco pin (mV)               9.93            9.90            9.95
===========================================  ==============  ==============  ==============

The tail path is the larger one at every corner and keeps the spur near -40 dBc at typical and
slow. At slow the clk_out edges carry far more phase modulation than the tank (see the note on
the buffer's share at slow).

The PPV prediction needs the kick extraction, which is not in this branch yet, so no predicted
spur is given here.
