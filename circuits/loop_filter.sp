* Loop filter
.subckt loop_filter vctl vtune vss

* zero
xr1 vctl zero vss rppd w=2u l=185.5u  ; 24 kOhm, zero at 0.41 MHz with C1
xc1a zero vss cap_cmim w=59.5u l=59.5u  ; one of three plates, 16 pF in all
xc1b zero vss cap_cmim w=59.5u l=59.5u  ; one of three plates
xc1c zero vss cap_cmim w=59.5u l=59.5u  ; one of three plates

* ripple capacitor
xc2 vctl vss cap_cmim w=16u l=16u  ; 0.39 pF, with 55 fF of pump, 17 fF of preset, the R1 end and the wire makes 0.5 pF
cw_vctl vctl vss 10f  ; wire load estimate

* third pole
* C3 is the varactor input of the oscillator core and the wire, about 0.15 pF, so the node has no
* plate of its own.
xr3 vctl vtune vss rppd w=1u l=30.9u  ; 8 kOhm, pole near 140 MHz with C3
cw_vtune vtune vss 5f  ; wire load estimate

.ends loop_filter
