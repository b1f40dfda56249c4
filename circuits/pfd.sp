* Tri-state phase detector
.subckt pfd ref fb hold up upb dn dnb vdd vss

* up flip-flop, arm node
xu_arm_rst u_a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; series pair re-arms within a clock low phase
xu_arm_clk u_x ref u_a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; small load on the ref driver
xu_arm_clear u_x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; clears the arm node inside the reset pulse
xu_arm_sense u_xb u_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; keeper inverter, minimum
xu_arm_sense_n u_xb u_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; keeper inverter, minimum
xu_arm_keep_p u_x u_xb vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1  ; weak, holds the arm node against leakage at 125 C
xu_arm_keep_n u_x u_xb vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1  ; weak, holds the arm node against leakage at 125 C

* up flip-flop, output node
xu_set_x u_qb u_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds the output node high while disarmed
xu_reset u_qb rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; fast reset path, one stage from the reset gate
xu_fire_clk u_qb ref u_n1 vss sg13_lv_nmos w=4u l=0.13u ng=2  ; three-high stack fires in one stage, 4 um keeps the edge mismatch to a few ps
xu_fire_x u_n1 u_x u_n2 vss sg13_lv_nmos w=4u l=0.13u ng=2  ; armed gate of the stack
xu_fire_rst u_n2 rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; cuts the stack while reset is asserted
xu_q_p u_q u_qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; drives the reset gate and both output paths, sized for edge mismatch
xu_q_n u_q u_qb vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; its fall ends the overlap, so it is the stronger half
xu_keep_p u_qb u_q vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1  ; weak, holds the output node while the clock is low
xu_keep_n u_qb u_q vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1  ; weak, holds the output node while the clock is low

* down flip-flop, arm node
xd_arm_rst d_a1 rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; same as the up flip-flop
xd_arm_clk d_x fb d_a1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; same as the up flip-flop
xd_arm_clear d_x rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as the up flip-flop
xd_arm_sense d_xb d_x vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; same as the up flip-flop
xd_arm_sense_n d_xb d_x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; same as the up flip-flop
xd_arm_keep_p d_x d_xb vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1  ; same as the up flip-flop
xd_arm_keep_n d_x d_xb vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1  ; same as the up flip-flop

* down flip-flop, output node
xd_set_x d_qb d_x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; same as the up flip-flop
xd_reset d_qb rstb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; same as the up flip-flop
xd_fire_clk d_qb fb d_n1 vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up flip-flop
xd_fire_x d_n1 d_x d_n2 vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up flip-flop
xd_fire_rst d_n2 rstb vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up flip-flop
xd_q_p d_q d_qb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2  ; same as the up flip-flop
xd_q_n d_q d_qb vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up flip-flop
xd_keep_p d_qb d_q vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1  ; same as the up flip-flop
xd_keep_n d_qb d_q vss vss sg13_lv_nmos w=0.3u l=0.6u ng=1  ; same as the up flip-flop

* reset gate, both outputs high or hold
xr_hold_p r_h hold vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; release edge only, no part of the overlap
xr_up_p rstb u_q r_h vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; release edge only
xr_dn_p rstb d_q r_h vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; release edge only
xr_up_top rstb u_q r_s1 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; two stacks in swapped order load up and down alike
xr_dn_bottom r_s1 d_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; first stack
xr_dn_top rstb d_q r_s2 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; second stack, mirror of the first
xr_up_bottom r_s2 u_q vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; second stack, mirror of the first
xr_hold_n rstb hold vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; hold needs no speed
xr_rst_p rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; active-high reset for both arm nodes
xr_rst_n rst rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; active-high reset for both arm nodes

* up outputs
* upb is the nor of the flip-flop output and up, so it falls before up rises and rises after up
* falls. The pump's steering gates need that nesting to close before they open.
xu_buf_p u_qd u_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; first of two inverters to up
xu_buf_n u_qd u_q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; first of two inverters to up
xu_up_p up u_qd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; 30 ps edges into the pump gates at typical, 40 ps at slow
xu_up_n up u_qd vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; 30 ps edges into the pump gates at typical, 40 ps at slow
xu_upb_pq u_nor u_q vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; series pair of the nor, 1.5 times the up driver
xu_upb_pu upb up u_nor vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; series pair of the nor
xu_upb_nq upb u_q vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; falls with q, ahead of up
xu_upb_nu upb up vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; holds upb low until up has fallen

* down outputs
xd_buf_p d_qd d_q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1  ; same as the up outputs
xd_buf_n d_qd d_q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  ; same as the up outputs
xd_dn_p dn d_qd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; same as the up outputs
xd_dn_n dn d_qd vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up outputs
xd_dnb_pq d_nor d_q vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; same as the up outputs
xd_dnb_pu dnb dn d_nor vdd sg13_lv_pmos w=12u l=0.13u ng=4  ; same as the up outputs
xd_dnb_nq dnb d_q vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; same as the up outputs
xd_dnb_nu dnb dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same as the up outputs

* wire loads
cw_up up vss 3f  ; wire load estimate
cw_upb upb vss 3f  ; wire load estimate
cw_dn dn vss 3f  ; wire load estimate
cw_dnb dnb vss 3f  ; wire load estimate
cw_rstb rstb vss 2f  ; wire load estimate, reset net spans both flip-flops
cw_rst rst vss 2f  ; wire load estimate, reset net spans both flip-flops

.ends pfd
