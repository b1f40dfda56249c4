* Cross-coupled LC core
.subckt vco_core tank_p tank_n vtune ibias vdd_vco vss

* tail mirror
* The sink gate sits behind a 2 us low-pass, so the boost node's share of the supply ripple and
* the bias block's noise do not reach the tail. The tail gate follows vdd_vco through the tail's
* own gate-source capacitance.
xdiode ibias ibias vdd_vco vdd_vco sg13_lv_pmos w=1.2u l=1u ng=1  ; 1 um like every mirror device on ibias, 10 uA
xboost_source boost ibias vdd_vco vdd_vco sg13_lv_pmos w=36u l=1u ng=30  ; thirty fingers of the diode, 300 uA
xboost_diode boost boost vss vss sg13_lv_nmos w=12u l=2u ng=6  ; 2 um for a low drain conductance
xboost_filter boost sink_gate vss rppd w=0.5u l=770u  ; about 400 kOhm, with xboost_hold a 2 us pole
xboost_hold sink_gate vss cap_cmim w=57.5u l=57.5u  ; 5 pF, cap_cmim because a MOS gate leaks through 400 kOhm
xboost_sink tail_gate sink_gate vss vss sg13_lv_nmos w=12u l=2u ng=6  ; as xboost_diode, 300 uA
xtail_diode tail_gate tail_gate vdd_vco vdd_vco sg13_lv_pmos w=120u l=0.5u ng=12  ; 0.5 um so the tail gate settles within 10 ns of a start
xtail tail tail_gate vdd_vco vdd_vco sg13_lv_pmos w=1440u l=0.5u ng=144  ; twelve times the tail diode, enough swing at slow for vco_buffer at band 15

* start-up bypass
* Both filters are shorted until settle crosses the inverter's threshold, about 0.2 us after the
* bias starts, so the core starts at full current within the sequencer's wait. The leak empties
* settle once the bias stops, so every new start is bypassed again.
xsettle_source settle ibias vdd_vco vdd_vco sg13_lv_pmos w=0.6u l=1u ng=1  ; half the diode, 5 uA
xsettle_leak settle vdd_vco vss vss sg13_lv_nmos w=0.15u l=20u ng=1  ; about 1 uA, well below the source
xsettle_cap settle vss cap_cmim w=31.5u l=31.5u  ; 1.5 pF, sets the bypass time with the 4 uA left over
xsettle_invert_p bypass settle vdd_vco vdd_vco sg13_lv_pmos w=1u l=0.13u ng=1  ; drives two small gates
xsettle_invert_n bypass settle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives two small gates
xsink_pass_n boost bypass sink_gate vss sg13_lv_nmos w=2u l=0.13u ng=1  ; charges xboost_hold within tens of ns
xsink_pass_p boost settle sink_gate vdd_vco sg13_lv_pmos w=2u l=0.13u ng=1  ; as xsink_pass_n
xgate_pass gate_bias settle replica_bias vdd_vco sg13_lv_pmos w=4u l=0.13u ng=2  ; PMOS only, the node sits near 1 V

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
xccenter center vss cap_cmim w=63u l=63u  ; 6 pF, holds center through vtune steps
xsource replica_bias ibias vdd_vco vdd_vco sg13_lv_pmos w=1.92u l=1u ng=2  ; 1.6 times the diode, 16 uA
xreplica replica_bias replica_bias center vss sg13_lv_nmos w=2u l=0.3u ng=1 rfmode=1  ; one varactor finger, centres the C-V step in the tune window

* varactor bias filter
* The filter holds the whole supply path out of the varactor bias (80 kHz pole), and its
* capacitor is large so that the tank's own charge moves the node by well under 1 mV.
xgate_filter replica_bias gate_bias vss rppd w=0.5u l=385u  ; about 200 kOhm
xgate_hold gate_bias vss cap_cmim w=81u l=81u  ; 10 pF, no MOS gate leakage through the resistor

* varactors
xcouple_p tank_p gate_p cap_cmim w=18u l=18u  ; 0.49 pF, about four times the varactor, so most of the swing reaches the gate
xcouple_n tank_n gate_n cap_cmim w=18u l=18u  ; as xcouple_p
xrgate_p gate_bias gate_p vss rppd w=0.5u l=9.4u  ; 4.9 kOhm, 3 ns with the coupling cap, loads the tank by under 2%
xrgate_n gate_bias gate_n vss rppd w=0.5u l=9.4u  ; as xrgate_p
xvar_p vtune gate_p vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; inversion mode, 2 um fingers, window gain 145 to 195 MHz/V
xvar_n vtune gate_n vtune vss sg13_lv_nmos w=22.35u l=0.3u ng=11 rfmode=1  ; as xvar_p
.ends vco_core
