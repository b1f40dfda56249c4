* Oscillator output buffer
.subckt vco_buffer tank_p tank_n clk_out clk_div vdd vss

* self-biased first stages
xcin_p tank_p in_p cap_cmim w=18u l=18u  ; 0.49 pF, passes 90% of the tank swing to the gate
* Close each bias loop over three inverters rather than one. A stage amplifies a 50 MHz offset
* at its input about four times more than the carrier, so tank common mode that passes the
* coupling cap reached clk_out as a duty-cycle change of several ps at slow. The longer loop
* suppresses that offset about tenfold. At 10 kOhm the loop oscillated on its own at slow.
xfb_p third_p in_p vss rppd w=0.5u l=40u  ; 21 kOhm, holds third_p's mean at the trip point of xfirst_pp and xfirst_pn
xfirst_pp first_p in_p vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12  ; fan-out 1.5, a smaller stage lost swing at slow
xfirst_pn first_p in_p vss vss sg13_lv_nmos w=12u l=0.13u ng=6  ; half the PMOS, trip point near vdd/2
xcin_n tank_n in_n cap_cmim w=18u l=18u  ; as xcin_p, equal load on both tank sides
xfb_n clk_div in_n vss rppd w=0.5u l=40u  ; as xfb_p, over the three inverters to clk_div
xfirst_np first_n in_n vdd vdd sg13_lv_pmos w=24u l=0.13u ng=12  ; as xfirst_pp
xfirst_nn first_n in_n vss vss sg13_lv_nmos w=12u l=0.13u ng=6  ; as xfirst_pn

* second stages
xsecond_pp second_p first_p vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18  ; fan-out 1.5
xsecond_pn second_p first_p vss vss sg13_lv_nmos w=18u l=0.13u ng=9  ; half the PMOS
xsecond_np second_n first_n vdd vdd sg13_lv_pmos w=36u l=0.13u ng=18  ; as xsecond_pp, a smaller stage here raised the tank's loss on this side and cost swing at slow
xsecond_nn second_n first_n vss vss sg13_lv_nmos w=18u l=0.13u ng=9  ; half the PMOS

* clock tree driver
xthird_p third_p second_p vdd vdd sg13_lv_pmos w=46u l=0.13u ng=23  ; fan-out 1.3 from the second stage, holds clk_out's edges under 35 ps at slow
xthird_n third_p second_p vss vss sg13_lv_nmos w=23u l=0.13u ng=12  ; half the PMOS
xout_p clk_out third_p vdd vdd sg13_lv_pmos w=64u l=0.13u ng=32  ; 100 fF tree with edges near 32 ps at slow
xout_n clk_out third_p vss vss sg13_lv_nmos w=32u l=0.13u ng=16  ; half the PMOS

* divider driver
xdiv_p clk_div second_n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4  ; drives tspc_div2's clock, edges near 25 ps at slow
xdiv_n clk_div second_n vss vss sg13_lv_nmos w=4u l=0.13u ng=2  ; half the PMOS
cw_div clk_div vss 5f  ; wire load estimate
.ends vco_buffer
