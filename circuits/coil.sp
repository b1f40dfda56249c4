* Differential coil pi model
.subckt coil tank_p tank_n vss

* series branch
lhalf_p tank_p mid_p 0.5n  ; half of the 1 nH coil, split for symmetry
rseries mid_p mid_n 4.02 tc1=3.9e-3  ; Q of 10 at 6.4 GHz and 27 C, aluminium top metal tempco
lhalf_n mid_n tank_n 0.5n  ; other half

* shunt to substrate
cshunt_p tank_p vss 25f  ; winding to substrate at each end
cshunt_n tank_n vss 25f  ; winding to substrate at each end
.ends coil
