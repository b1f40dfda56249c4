Supply coupling through the tail at 50 MHz
==========================================

Static runs do not show how the tail passes the ripple at 50 MHz. With the wide tail of the note
on the tail's headroom (7200 um by 0.5 um), the tail path's static pushing fell to -151 MHz/V at
typical, but the first run of the ripple bench measured 370 MHz/V at 50 MHz on clk_out
(-28.6 dBc), and 319 MHz/V for the tail path alone. The wide tail couples the supply into the
tail node by its gate-drain and drain-well capacitance, and the node carried 6.2 mV of the 10 mV
ripple. The tail gate followed only 9.4 mV of it, so the tail's gate-source voltage moved as
well.

The fix holds both nodes where they belong at 50 MHz. A MOS capacitor from the tail node to vss
keeps the tail node still, and a second one from the tail gate to vdd_vco makes the gate follow
the supply. The capacitors are drawn as fingers 10 um long or shorter, so that each finger's
channel resistance stays well below the capacitor's impedance at 50 MHz. The kit's compact model
is quasi-static and does not show that resistance, so runs with 100 um and 10 um fingers of the
same area agree.

With the wide tail at typical (split oscillator bench, band 7, vtune 0.527 V held at the pin,
10 mV at 50 MHz on the tail path's source, phase fitted over five ripple periods, capacitors
given as total width by length):

=====================================================  ==========================  ================
Capacitors                                             Tail path at 50 MHz         Tail node ripple
=====================================================  ==========================  ================
None                                                   319 MHz/V                   6.2 mV
100 by 20 um on the tail node                          251 MHz/V                   5.0 mV
1000 by 10 um on the tail node                         135 MHz/V                   2.0 mV
and 1000 by 5 um on the gate                           82 MHz/V                    1.1 mV
and 1000 by 10 um on the gate                          70 MHz/V                    0.9 mV
=====================================================  ==========================  ================

The wide tail did not stay, because it broke the range at slow. The first-cut tail runs in
triode and has a far larger output conductance, so more ripple current reaches the tail node.
With 1000 by 10 um on its tail node and 1000 by 5 um on its gate, the ripple bench measured
-38.0 dBc at typical (126 MHz/V on clk_out, 110 MHz/V for the tail path alone). Doubling the
tail node capacitor to 2000 by 10 um gave only -38.9 dBc (114 MHz/V), so it was not kept. The
gate capacitor stays at 1000 by 5 um, because the 300 uA sink must pull the gate down through it
within the sequencer's 0.5 us wait. A shortened scratch run of the startup bench at slow (20
steps a cycle and 0.7 us instead of 64 steps and 2 us) holds 90% of the final swing from 0.157 us
after en, against 0.083 us for the first cut. The spur row of -40 dBc is therefore not met with the
first-cut tail, and the wide tail that met it at typical (-41.6 dBc) breaks range_high at slow.
