Lost clk_out cycles at slow with the eightfold tail
===================================================

The first build of the second supply-rejection attempt (commit b9fd6f7) ran its tail at eight
times the tail diode, about 2.4 mA at typical. At slow it swung too little for vco_buffer. The
ripple bench at slow stopped on its clk_out fit ("edges are out of order or one is missing"), and
the vco bench at slow still passed its range rows, because those read the tank and not clk_out.

Counting rising edges from 15 to 30 ns in the oscillator bench deck at slow (schematic, scratch
runs) showed the loss:

================================  =====================  =====================  ==================
Core                              Band 4 at 0.50 V       Band 15 at 0.30 V      in_p swing, band 4
                                  (clk_out / tank)       (clk_out / tank)
================================  =====================  =====================  ==================
First cut (band 4 at 0.58 V)      97 / 96                n/a                    0.73 V
Tail at 8 times its diode         55 / 96                19 / 88                0.64 V
Tail at 10 times its diode        96 / 96                88 / 89                0.72 V
Tail at 12 times its diode        95 / 95                88 / 89                0.77 V
================================  =====================  =====================  ==================

vco_buffer drops cycles once the swing at in_p falls below about 0.65 V at slow. The tail was
raised to twelve times its diode (1440 um by 0.5 um), which leaves some margin over the tenfold
tail. A tail at 16 times a 100 uA diode, as first planned for this attempt, swung only 0.27 to
0.28 V per side at band 15 at slow, and switches of 24 fingers a unit did not raise that swing.

Note that no row reads clk_out at every band. A swing or edge-count check on clk_out in the vco
bench would have caught this at once.
