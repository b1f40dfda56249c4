Margin bench
============

The phase margin row of the specification is judged on the model bench, which also runs the cold
start, the kick set, the noise and the calibration hold, about 600 s of CPU a corner. The planted
fault loop_filter_one_plate reran that whole bench at each corner, although a filter change moves
only the margin. The margin bench (``benches/margin.py``) runs the block runs that the loop's gain
needs and nothing else: the band search, the tuning points near the preset with the varactor's
input capacitance, the lock point, the divider latency, the pump current, the window runs that
give the local gain over 0.30 to 0.85 V, the filter values of the netlist, the vctl node's added
capacitance and the detector delay. It builds the same loop as the model bench, whose code it
shares in ``centerstrobe/loopfit.py``, and prints phase_margin_deg for the project row
margin_phase, which holds 55 deg at every corner. The two benches share no results.

Runs on commit 5c6ad51 (schematic with the extracted capbank, ``signoff sim`` at one corner, the
machine shared with three other ngspice jobs):

======================================  ===========  ============  ===================
Run                                     margin       CPU (s)       model bench's margin
                                        (deg)                      (CI run of 29227d1)
======================================  ===========  ============  ===================
typical, product                        67.54        157           67.54
fast, loop_filter_one_plate applied     40.62        201           63.81 with three plates
======================================  ===========  ============  ===================

At typical the steps took 24 s for the band search, 41 s for the tuning points, 53 s for the
divider and pump, 27 s for the window and 12 s for the filter, vctl node and detector. With one
plate of C1 the margin at fast falls to 40.62 deg, so the fault misses the row by 14 deg.
