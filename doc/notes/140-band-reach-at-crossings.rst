Band reach at the passive crossings
===================================

The end-band run of the crossing runs (benches/vco_ends.py, schematic) sweeps band 0 and band 15
over the tune window at each crossing. At both crossings of passives against transistors the
oscillator can't reach 6.4 GHz in any band, so the loop can't lock there.

==================  =====================  =====================  =======================
Crossing            Band 15 at 0.30 V      Band 0 at 0.85 V       Rows
==================  =====================  =====================  =======================
slow_cold           6.120 GHz              6.629 GHz              both met
fast_hot_low        6.255 GHz              6.695 GHz              range_low missed
slow_fast_passives  6.444 GHz              6.926 GHz              range_low missed
fast_slow_passives  5.910 GHz              6.364 GHz              range_high missed
==================  =====================  =====================  =======================

The core pairs were sized so that the MOS capacitance and the cap_cmim capacitance shift in
opposite directions at the sign-off corners, which pair ss with wcs passives and ff with bcs
passives. At a crossing both shifts point the same way. With the same ss models, the bcs passives
of slow_fast_passives (125 C) raise band 15 by 5.3% and band 0 by 4.5% over slow_cold (-40 C).
With the same ff models, the wcs passives of fast_slow_passives (1.26 V, -40 C) lower band 15 by
5.5% and band 0 by 4.9% against fast_hot_low (1.14 V, 125 C). At fast_hot_low itself the bcs
passives with the hot, low supply leave band 15 15 MHz above the range_low limit.

No circuit was changed for this note. To cover the crossings, band 15 must reach 6.24 GHz with
about 6.7% more tank capacitance at slow_fast_passives, and band 0 must reach 6.56 GHz with about
6% less at fast_slow_passives. That roughly doubles the switched share of the bank. With four bits
the step would grow to about 50 MHz against a fine range of about 90 MHz a band, which keeps the
overlap above 20% on paper, but the gain spread over the bands grows with the cube of the wider
frequency span. A fifth bank bit keeps the step and costs one more search window in the sequencer
and a new capbank port. Until one of these is built and run at every crossing, the case stands
on the pending list.
