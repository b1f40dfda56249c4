* Reference input buffer
.subckt refbuf ref_in ref clk_logic vdd vss

* square the input
xninput input_b ref_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 3 fF on the pin, squares a 100 ps edge
xpinput input_b ref_in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS, threshold near vdd/2

* drive the PFD
xnstage ref_stage input_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; restores the polarity
xpstage ref_stage input_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xnpredrive ref_drive_b ref_stage vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; same as the fb predriver in div8
xppredrive ref_drive_b ref_stage vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; same as the fb predriver in div8
xnout ref ref_drive_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same as the fb driver in div8
xpout ref ref_drive_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; same as the fb driver in div8
cwire_ref ref vss 3f  ; wire load estimate

* divide by 2 for the logic clock
xnclock clock input_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; keeps the flip-flop off the PFD path
xpclock clock input_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS
xdivide clk_logic divide_b clock divide_b vdd vdd vss sg13g2_dfrbp_2  ; double drive for the clock tree
cwire_clock clk_logic vss 30f  ; clock tree and wire load estimate of the logic
.ends
