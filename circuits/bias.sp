* Beta-multiplier bias
.subckt bias en ibias_cp ibias_vco vdd vss

* enable
xenable_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; minimum inverter, drives four gates
xenable_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; minimum inverter

* core
xdiode nbias nbias vss vss sg13_lv_nmos w=10u l=0.5u ng=2  ; W/L 20 at 2.5 uA, moderate inversion so I*R tracks kT/q
xwide pbias nbias degen vss sg13_lv_nmos w=40u l=0.5u ng=8  ; 4 times the diode, 5 um fingers as in the diode
xdegen degen vss vss rppd w=1u l=90u  ; 23 kOhm gives 2.5 uA at typical
xpdiode pbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1  ; W/L 2 keeps pbias light, so the core settles in under 0.1 us
xpreturn nbias pbias vdd vdd sg13_lv_pmos w=2u l=1u ng=1  ; 1:1 with the p diode

* cascode bias
xpcascode cascode pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2  ; twice the core current, so the cascode gates charge ahead of the mirror
xcascode_diode cascode cascode cascode_source vss sg13_lv_nmos w=4u l=1u ng=1  ; same current density as every cascode below
xcascode_drop cascode_source vss vss rppd w=1u l=90u  ; equal to the core resistor, 2*I*R (0.12 V, PTAT) across each mirror device

* output mirror
xpmirror mirror pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2  ; 5 uA into the output diode
xmirror_cascode mirror cascode mirror_tail vss sg13_lv_nmos w=4u l=1u ng=1  ; same density as the output cascodes, so the diode sees their drain voltage
xmirror_diode mirror_tail mirror vss vss sg13_lv_nmos w=2.5u l=1u ng=1  ; one 2.5 um finger at 5 uA
xout_cp tail_cp mirror vss vss sg13_lv_nmos w=5u l=1u ng=2  ; two fingers, 10 uA
xcascode_cp ibias_cp cascode tail_cp vss sg13_lv_nmos w=8u l=1u ng=2  ; holds the current within 5% from 0.35 V to vdd-0.15 V
xout_vco tail_vco mirror vss vss sg13_lv_nmos w=5u l=1u ng=2  ; two fingers, 10 uA
xcascode_vco ibias_vco cascode tail_vco vss sg13_lv_nmos w=8u l=1u ng=2  ; as the pump output
cw_cp ibias_cp vss 20f  ; wire load estimate, route to the pump
cw_vco ibias_vco vss 20f  ; wire load estimate, route to the oscillator tail

* disable
xoff_pbias pbias en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; only holds a gate node
xoff_nbias nbias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; only holds a gate node
xoff_cascode cascode enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; stacks two off devices under each output
xoff_mirror mirror enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; only holds a gate node

* start-up
* The sink must stay well below the sense current at every corner, or the kick never lets go.
xsense alive pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=2  ; twice the core current, four times the sink when running
xsink alive en vss vss sg13_lv_nmos w=0.15u l=20u ng=1  ; about 1.2 uA, holds alive low while the core is off
xkick_enable kick enb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; passes the kick only while en is high
xkick nbias alive kick vdd sg13_lv_pmos w=0.5u l=1u ng=1  ; limits the kick, outputs overshoot by under 35%
.ends bias
