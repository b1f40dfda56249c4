* Cross-coupled LC core
.subckt vco_core tank_p tank_n vtune ibias vdd_vco vss

* tail mirror
* A tenfold current stage drives the tail gate. Fed straight from the 10 uA diode, the tail gate
* took about 20 ns to recover from each move of the tail node, and the frequency lagged by 2 MHz.
xdiode ibias ibias vdd_vco vdd_vco sg13_lv_pmos w=1.2u l=0.3u ng=1  ; one 1.2 um finger at 10 uA, 0.6 V vsg keeps the bias output in saturation
xboost_source boost ibias vdd_vco vdd_vco sg13_lv_pmos w=12u l=0.3u ng=10  ; ten fingers of the diode, 100 uA
xboost_diode boost boost vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; long enough to mirror within a few percent
xboost_sink tail_gate boost vss vss sg13_lv_nmos w=4u l=0.5u ng=2  ; as xboost_diode, 100 uA
xtail_diode tail_gate tail_gate vdd_vco vdd_vco sg13_lv_pmos w=12u l=0.3u ng=10  ; ten fingers at 100 uA, about 1 kOhm at the tail gate
xtail tail tail_gate vdd_vco vdd_vco sg13_lv_pmos w=360u l=0.3u ng=300  ; 30 times the tail diode, 3 mA with about 0.15 V of headroom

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
xsource replica_bias ibias vdd_vco vdd_vco sg13_lv_pmos w=1.92u l=0.3u ng=2  ; 1.6 times the diode, 16 uA
xreplica replica_bias replica_bias center vss sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1  ; one varactor finger, centres the C-V step in the tune window

* varactors
xcouple_p tank_p gate_p cap_cmim w=18u l=18u  ; 0.49 pF, about four times the varactor, so most of the swing reaches the gate
xcouple_n tank_n gate_n cap_cmim w=18u l=18u  ; as xcouple_p
xrgate_p replica_bias gate_p vss rppd w=0.5u l=9.4u  ; 4.9 kOhm, 3 ns with the coupling cap, loads the tank by under 2%
xrgate_n replica_bias gate_n vss rppd w=0.5u l=9.4u  ; as xrgate_p
xvar_p vtune gate_p vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; inversion mode, 2 um fingers, window gain 145 to 195 MHz/V
xvar_n vtune gate_n vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; as xvar_p
.ends vco_core
