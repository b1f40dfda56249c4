Third supply-rejection attempt: tail headroom against swing at slow
===================================================================

The second attempt (see the note on attempt 2 as built) removed the varactor bias path and the
mirror's share of the ripple, but the spur rows are still missed, because the tail itself runs out
of saturation. What remains is a choice of tail current that no single mirror ratio satisfies.

Scratch runs of the split oscillator bench (tail path rippled alone by 10 mV at 50 MHz, schematic,
tank phase fitted over five ripple periods) and edge counts at slow gave:

==================================  ===================  ===================  =======================
Tail (0.5 um unless given)          Tail path, typical   Tail path, slow      clk_out at slow
==================================  ===================  ===================  =======================
8 times a 300 uA diode, 960 um      176 MHz/V            40 MHz/V             drops cycles
12 times, 1440 um (as built)        411 MHz/V            248 MHz/V            every cycle
5.3 times, 1280 um by 1 um          51 MHz/V             n/a                  band 15 swings 0.27 V
==================================  ===================  ===================  =======================

The typical and slow figures of the first two rows come from the ripple bench, the third from a
scratch run at band 7 and 0.576 V. With about 1.6 mA the tail keeps 0.30 V across it at typical
and the tail node carries 0.13 of the ripple, against 0.30 with 2.4 mA and 0.70 with 3.6 mA. The
current that keeps the tail in saturation at typical and fast is too little for vco_buffer at
slow, and the current that vco_buffer needs at slow puts the tail in triode everywhere else.

The third attempt should therefore set the tail current by the swing rather than by a fixed ratio
of the PTAT bias current:

* an amplitude loop (a peak detector on the tank against a reference, driving the filtered sink
  gate) that gives each corner and band only the current it needs for the swing that vco_buffer
  wants, so the tail stays saturated at typical and fast;
* or a tail reference that falls with temperature instead of rising, sized for slow, since the
  bias block's PTAT current gives the most current at 125 C, where the headroom is smallest;
* in either case, a vco_buffer that toggles from a smaller swing at slow would widen the window.

A capacitor on the tail node was tried again (1000 um by 10 um MOS). It held the tail node to
0.9 mV of ripple, but the node took more than 50 ns to settle after a start (see the note on the
tail gate's settling), so the capacitor needs a tail that stays saturated before it can help.
