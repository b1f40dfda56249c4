capbank drawn, and resized for its wiring
==========================================

capbank is drawn by ``layout/capbank.py`` from the kit's PCells: the switches of the 15 units on
the axis, the bit plates' tracks beside them, the unit caps in one column on each side under a
TopMetal1 tank strap, the plate bias resistors outside the columns, and the fixed share above as
two mirrored halves, so that each tank node carries one bottom plate. Each bit's units lie in the
rows 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3, centred on row 7. The cell measures 4372 um2.

Failure
-------

The first draw kept the schematic's sizes (3.3 um units, a 13.08 um fixed plate, 22 um switches,
77 um rppd bias resistors). Its extraction (Magic through ``signoff sim``, capacitance only, every
finger its own device) moved the bank far past the room that the range rows leave. The bank bench
at 6.4 GHz read:

=========  ==================  ===================  ============  ======
Corner     code 0 (fF)         code 15 (fF)         step (fF)     DNL
=========  ==================  ===================  ============  ======
typical    340.6 (311.1)       396.5 (385.2)        3.72 (4.94)   0.41
slow       370.8 (339.8)       434.5 (423.2)        4.25 (5.56)   0.39
fast       310.3 (282.5)       358.5 (347.2)        3.21 (4.31)   0.43
=========  ==================  ===================  ============  ======

The schematic's figures are in parentheses. Code 0 gained about 30 fF across the tank and the
span lost about a quarter. The schematic left range_high 26 MHz clear at slow and range_low 27 MHz
clear at fast, 53 MHz in all against the 40 MHz that the two 20 MHz margins need, and the range
moves by about 5.6 MHz for each fF across the tank. So wiring that loads every code alike can be
trimmed from the fixed share at no cost, but wiring that cuts the span may take at most about
13 MHz, or 2.3 fF of span. The first draw took about 18 fF.

The causes, from the extracted netlist: the drain and source strips of each switch face each
other along its whole width (21 fF between plate_p3 and plate_n3), each bit's plates carry
7 to 15 fF of track, via and bias resistor to vss, and each tank node 10 fF of strap and plate
tab. With a switch off these load the series path of the unit caps, so a unit adds less when it
is switched on. The rppd bias resistors also add the same load to every bit whatever its weight,
which sets most of the step error at code 7 to 8.

Fix
---

- Unit caps 3.62 um (20.4 fF) in place of 3.3 um, so the step is back above the schematic's.
- Bias resistors rhigh 0.5 by 15 um (39 kOhm) in place of rppd 0.5 by 77 um, a fifth of the
  area to the substrate.
- The fixed share trimmed to two halves of 8.63 um (about 0.23 pF across the tank), which also
  takes up the tank straps' 10 fF a node.
- Rows 5.2 um apart to fit the larger units.

A first trim to halves of 8.68 um left range_high 60 MHz clear at slow on the benches' extraction
but only 9 MHz on the extraction with every finger its own device (note 311), so the halves were
trimmed to 8.63 um, about 2.9 fF less across the tank. On the extraction that the benches
simulate, the bank bench and the vco bench give for the layout of commit 1d91ff2:

=========  ========  =========  ========  =====  ====  ==========  =========  =========  =======
Corner     code 0    code 15    step      DNL    Q on  switched Q  lowest     highest    overlap
=========  ========  =========  ========  =====  ====  ==========  =========  =========  =======
typical    304.4 fF  387.8 fF   5.56 fF   0.353  195   50.8        not run    not run    not run
slow       330.7 fF  425.0 fF   6.29 fF   0.334  130   32.7        6.059 GHz  6.637 GHz  57.4%
fast       278.1 fF  350.7 fF   4.84 fF   0.373  255   71.1        6.197 GHz  6.653 GHz  60.3%
=========  ========  =========  ========  =====  ====  ==========  =========  =========  =======

range_high is 77 MHz clear at slow and range_low 43 MHz clear at fast. A code moves the frequency
by 32 MHz at slow and 25 MHz at fast (bands 0 and 15 at 0.52 V). The switched part's Q at slow is
32.7, against 48 on the schematic, because the units are 20% larger on the same switches. The
bank's Q with every switch on stays at 130 or more. Switches of 2.6 um fingers raised the switched
Q at slow to 39.4 but cost 9 fF at code 0, about 50 MHz of range_high's margin, so the 2 um
fingers were kept.

Runs
----

Bank bench: ``signoff sim`` of the bank bench at each corner on the layout of commit 1d91ff2,
with ``extracted`` pointing at ``build/pex/capbank.spice`` (merged fingers), and without it for
the first draw. The switched Q: the vco bench's bank run. Ranges and overlap: ``signoff sim
signoff/pll.toml vco --corner CORNER`` on 1d91ff2 (extracted bank, merged fingers, the other
blocks schematic), 207 and 228 s of CPU at slow and fast against 204 and 224 s in the CI run of
a0a07c7. The first trim's 60 and 54 MHz come from the same bench on 913c730.
