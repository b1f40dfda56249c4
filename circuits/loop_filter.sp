* Loop filter
.subckt loop_filter vctl vtune vss

* zero
xr1 vctl zero vss rppd w=2u l=154.2u  ; 20 kOhm, sets 60 deg of worst margin with C1 at the highest pump current and gain
xc1a zero vss cap_cmim w=73u l=73u  ; one of three 8 pF plates, 24 pF in all for a zero at 0.33 MHz
xc1b zero vss cap_cmim w=73u l=73u  ; one of three plates, each under the kit's 75 um side
xc1c zero vss cap_cmim w=73u l=73u  ; one of three plates

* ripple capacitor
xc2 vctl vss cap_cmim w=16u l=16u  ; 0.39 pF, with 55 fF of pump, 17 fF of preset, the R1 end and the wire makes 0.5 pF
cw_vctl vctl vss 10f  ; wire load estimate

* third pole
* C3 is the varactor input of the oscillator core and the wire, about 0.15 pF, so the node has no
* plate of its own.
xr3 vctl vtune vss rppd w=1u l=30.9u  ; 8 kOhm, pole near 140 MHz with C3
cw_vtune vtune vss 5f  ; wire load estimate

.ends loop_filter
