* Cross-coupled LC core
.subckt vco_core tank_p tank_n vtune ibias vdd_vco vss

* tail mirror
* A current stage of thirty times the bias drives the tail gate, which the 10 uA diode alone
* could neither hold against the tail node nor pull down in time at start.
* The tail runs in triode at slow, and its current follows vdd_vco there. Keep it so, because
* that lower current at slow is what holds the bands' corner balance. A capacitor from the gate to
* vdd_vco makes the gate follow the supply. Its fingers are 5 um, so that the channel resistance
* stays small against the capacitor's impedance at 50 MHz.
* The tail node has no capacitor of its own. One of 1000 um by 10 um shorted the tail at twice
* the oscillation, raised the lowest band at fast by 42 MHz and lost range_low there.
xdiode ibias ibias vdd_vco vdd_vco sg13_lv_pmos w=1.2u l=0.3u ng=1  ; one 1.2 um finger at 10 uA, 0.6 V vsg keeps the bias output in saturation
xboost_source boost ibias vdd_vco vdd_vco sg13_lv_pmos w=36u l=0.3u ng=30  ; thirty fingers of the diode, 300 uA
xboost_diode boost boost vss vss sg13_lv_nmos w=12u l=0.5u ng=6  ; long enough to mirror within a few percent
xboost_sink tail_gate boost vss vss sg13_lv_nmos w=12u l=0.5u ng=6  ; as xboost_diode, 300 uA, so that the large tail gate comes down soon after start
xtail_diode tail_gate tail_gate vdd_vco vdd_vco sg13_lv_pmos w=36u l=0.3u ng=30  ; a tenth of the tail at 300 uA, its conductance helps the gate follow vdd_vco
xtail tail tail_gate vdd_vco vdd_vco sg13_lv_pmos w=360u l=0.3u ng=300  ; 3 mA with about 0.15 V of headroom
xcgate vdd_vco tail_gate vdd_vco vdd_vco sg13_lv_pmos w=1000u l=5u ng=100  ; MOS capacitor, makes the tail gate follow vdd_vco at 50 MHz

* cross-coupled pairs
xpp tank_p tank_n tail tail sg13_lv_pmos w=96u l=0.13u ng=48  ; own n-well at the tail, swing above 0.7 V per side at slow
xpn tank_n tank_p tail tail sg13_lv_pmos w=96u l=0.13u ng=48  ; as xpp
xnp tank_p tank_n vss vss sg13_lv_nmos w=48u l=0.13u ng=24  ; no wider, so the MOS and cap_cmim shares balance the corners at band 0
xnn tank_n tank_p vss vss sg13_lv_nmos w=48u l=0.13u ng=24  ; as xnp
cw_tank_p tank_p vss 8f  ; wire load estimate, tank routing to bank, coil and buffer
cw_tank_n tank_n vss 8f  ; wire load estimate, tank routing to bank, coil and buffer

* varactor bias replica
xrtop vdd_vco center vss rppd w=1u l=20u  ; 5.2 kOhm, with xrbottom puts center at 0.48 vdd_vco like the preset
xrbottom center vss vss rppd w=1u l=18.5u  ; 4.8 kOhm, 2.5 kOhm source for the replica current
xccenter center vss cap_cmim w=63u l=63u  ; 6 pF, 10 MHz pole against supply ripple, holds center through vtune steps
xvar_sink var_ref boost vss vss sg13_lv_nmos w=0.4u l=0.5u ng=1  ; a thirtieth of xboost_diode, 10 uA
xvar_diode var_ref var_ref vdd_vco vdd_vco sg13_lv_pmos w=40u l=0.5u ng=20  ; low current density, so xsource holds its current with about 0.1 V of headroom
xsource replica_bias var_ref vdd_vco vdd_vco sg13_lv_pmos w=40u l=0.5u ng=20  ; as the diode, 10 uA
xreplica replica_bias replica_bias center vss sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1  ; one varactor finger, centres the C-V step in the tune window

* varactor bias filter
* The bias still follows vdd_vco at DC, so the filter keeps that path out of the 50 MHz band.
* A lower pole would still be settling when the band search starts 0.5 us after en.
* Every vtune step pushes charge through the varactors into varactor_bias, so the capacitor is
* large and the resistor small. A 0.6 pF node would move by about 40 mV for a 0.1 V step.
xrfilter replica_bias varactor_bias vss rppd w=1u l=23u  ; 6 kOhm, 2.6 MHz pole with xcfilter
xcfilter varactor_bias vss cap_cmim w=82u l=82u  ; 10 pF

* varactors
xcouple_p tank_p gate_p cap_cmim w=18u l=18u  ; 0.49 pF, about four times the varactor, so most of the swing reaches the gate
xcouple_n tank_n gate_n cap_cmim w=18u l=18u  ; as xcouple_p
xrgate_p varactor_bias gate_p vss rppd w=0.5u l=9.4u  ; 4.9 kOhm, 3 ns with the coupling cap, loads the tank by under 2%
xrgate_n varactor_bias gate_n vss rppd w=0.5u l=9.4u  ; as xrgate_p
xvar_p vtune gate_p vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; inversion mode, 2 um fingers, window gain 145 to 195 MHz/V
xvar_n vtune gate_n vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; as xvar_p
.ends vco_core
