Extraction with merged fingers
==============================

Magic extracts every finger of a switch as a device of its own, so the extracted bank holds 165
switch devices where the schematic holds four. In the vco bench at slow this tripled the size of
the oscillator decks (237 kit transistors against 76) and each band's run took 33 s against 11 to
16 s, which the CI budget can't carry across the vco, ripple, model, loop and startup benches.

The project therefore extracts capbank itself and simulates that netlist (``extracted`` in both
configurations). ``layout/extract.tcl`` runs Magic with the kit's rc file on the flattened GDS,
capacitance only, as the sign-off extraction does, and ``layout/merge_fingers.py`` joins the
fingers that share drain, gate, source, bulk and length into one instance with the summed width,
``ng`` equal to their count and the summed junction areas and perimeters, with ``pre_layout=0``.
That is the form the kit's transistor subcircuit asks an extractor for. Every capacitor is kept,
and the total wiring (350.8 fF) equals that of the sign-off extraction. signoff's LVS and pex
checks compare this netlist with the schematic and with its own extraction.

The two forms do not simulate alike. PSP reads eleven devices of one finger with the same total
areas as more capacitance than one device of eleven fingers: an off unit switch at 0.6 V reads
14.0 fF from drain to ground as eleven fingers, 10.1 fF merged, 10.4 fF as the schematic's device
with the kit's own areas and 17.1 fF as one finger of 22 um. The merged form is the one that agrees
with the kit's model of the drawn device, so the benches use it. With a switch off, the bank
differs by 8 to 9 fF at code 0, while code 15 agrees within 0.02 fF (bank bench, layout of commit
913c730, before the last trim of note 310):

=========  =====================  =====================  =================
Corner     code 0, merged (fF)    code 0, fingers (fF)   DNL merged/fingers
=========  =====================  =====================  =================
typical    307.0                  315.4                  0.353 / 0.309
slow       333.6                  342.6                  0.334 / 0.294
fast       280.4                  288.2                  0.373 / 0.325
=========  =====================  =====================  =================

The merged form gives the larger step error, so bank_step_linearity is judged on the harder of
the two. For range_high the fingers' form is the harder one, so the fixed share was trimmed until
range_high held 20 MHz on both forms. The vco bench at slow (``signoff sim`` of the vco bench with
and without ``extracted``):

=========  ===================  ===========  ===========  ==========  ===========
Layout     Form                 lowest       highest      switched Q  CPU
=========  ===================  ===========  ===========  ==========  ===========
913c730    merged               6.047 GHz    6.620 GHz    32.7        213 s
913c730    every finger         6.047 GHz    6.569 GHz    29.1        556 s
1d91ff2    merged               6.059 GHz    6.637 GHz    32.7        207 s
1d91ff2    every finger         6.059 GHz    6.585 GHz    29.1        554 s
=========  ===================  ===========  ===========  ==========  ===========

On 1d91ff2 range_high is 77 MHz clear at slow on the merged form and 25 MHz on the fingers' form.

The vco bench probes the plate nets by their schematic names, so the layout puts text on the
plate tracks and the bias drivers' outputs (plate_p0 to plate_n3, bandb0 to bandb3), which Magic
keeps as net names. Nets of capacitors alone (the resistor bodies) get 1e15 Ohm to ground, as in
the sign-off extraction.
