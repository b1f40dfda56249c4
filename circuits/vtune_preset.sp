* Tune voltage preset
.subckt vtune_preset hold vctl vdd vss

* hold polarity
xhold_p holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; drives four switch gates
xhold_n holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; drives four switch gates

* divider to 0.48 vdd
xtop1 vdd t1 vss rppd w=1u l=5.92u  ; 13 of 25 units of 1.6 kOhm, 40 kOhm in all
xtop2 t1 t2 vss rppd w=1u l=5.92u  ; unit
xtop3 t2 t3 vss rppd w=1u l=5.92u  ; unit
xtop4 t3 t4 vss rppd w=1u l=5.92u  ; unit
xtop5 t4 t5 vss rppd w=1u l=5.92u  ; unit
xtop6 t5 t6 vss rppd w=1u l=5.92u  ; unit
xtop7 t6 t7 vss rppd w=1u l=5.92u  ; unit
xtop8 t7 t8 vss rppd w=1u l=5.92u  ; unit
xtop9 t8 t9 vss rppd w=1u l=5.92u  ; unit
xtop10 t9 t10 vss rppd w=1u l=5.92u  ; unit
xtop11 t10 t11 vss rppd w=1u l=5.92u  ; unit
xtop12 t11 t12 vss rppd w=1u l=5.92u  ; unit
xtop13 t12 tap vss rppd w=1u l=5.92u  ; unit
xbot1 tap b1 vss rppd w=1u l=5.92u  ; 12 of 25 units
xbot2 b1 b2 vss rppd w=1u l=5.92u  ; unit
xbot3 b2 b3 vss rppd w=1u l=5.92u  ; unit
xbot4 b3 b4 vss rppd w=1u l=5.92u  ; unit
xbot5 b4 b5 vss rppd w=1u l=5.92u  ; unit
xbot6 b5 b6 vss rppd w=1u l=5.92u  ; unit
xbot7 b6 b7 vss rppd w=1u l=5.92u  ; unit
xbot8 b7 b8 vss rppd w=1u l=5.92u  ; unit
xbot9 b8 b9 vss rppd w=1u l=5.92u  ; unit
xbot10 b9 b10 vss rppd w=1u l=5.92u  ; unit
xbot11 b10 b11 vss rppd w=1u l=5.92u  ; unit
xbot12 b11 vss vss rppd w=1u l=5.92u  ; unit

* T-switch
xs1_n tap hold mid vss sg13_lv_nmos w=2u l=0.13u ng=1  ; 1 kOhm with the p half, small beside the 10 kOhm divider
xs1_p tap holdb mid vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; p half
xs2_n vctl hold mid vss sg13_lv_nmos w=2u l=0.13u ng=1  ; n drain on vctl leaks only to the substrate at vctl
xs2_p vctl holdb mid mid sg13_lv_pmos w=2u l=0.13u ng=1  ; own well at the middle node, so its drain on vctl sees no bias
xs3_n follow holdb mid vss sg13_lv_nmos w=1u l=0.13u ng=1  ; joins the follower to the middle node while hold is low
xs3_p follow hold mid vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; p half

* follower bias
xbias_r vdd nbias vss rppd w=0.5u l=290u  ; 150 kOhm, about 5 uA
xbias_n nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1  ; diode of the n tail
xbias_turn pbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1  ; feeds the p tail diode
xbias_p pbias pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; diode of the p tail

* follower, n input pair
xf_ntail f_ns nbias vss vss sg13_lv_nmos w=2u l=2u ng=1  ; copy of the bias diode
xf_nplus f_nd vctl f_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; small gate on vctl
xf_nminus follow follow f_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; feedback side
xf_pload_diode f_nd f_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; low source-gate voltage keeps the pair working at 0.85 V
xf_pload follow f_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; mirror of the load diode

* follower, p input pair
xf_ptail f_ps pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1  ; copy of the bias diode
xf_pplus f_pd vctl f_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; 2 um2 of gate on vctl, about 2 pA of tunnelling at 0.30 V
xf_pminus follow follow f_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; feedback side
xf_nload_diode f_pd f_pd vss vss sg13_lv_nmos w=2u l=4u ng=1  ; strong inversion load
xf_nload follow f_pd vss vss sg13_lv_nmos w=2u l=4u ng=1  ; mirror of the load diode

* wire loads
cw_mid mid vss 3f  ; wire load estimate
cw_well mid vss 5f  ; wire load estimate, n-well of xs2_p to substrate

.ends vtune_preset
