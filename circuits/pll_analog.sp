* PLL analog top
.subckt pll_analog ref_in en hold band0 band1 band2 band3 clk_out fb phase0 phase1 phase2 phase3
+ clk_logic tune_low tune_high vdd vdd_vco vss

* bias
xbias en ibias_cp ibias_vco vdd vss bias

* oscillator
xcore tank_p tank_n vtune ibias_vco vdd_vco vss vco_core
xbank tank_p tank_n band0 band1 band2 band3 vdd vss capbank
xcoil tank_p tank_n vss coil
xbuffer tank_p tank_n clk_out clk_div vdd vss vco_buffer

* dividers
xprescale1 clk_div half half_b vdd vss tspc_div2
xprescale2 half quarter quarter_b vdd vss tspc_div2
xcounter quarter en fb phase0 phase1 phase2 phase3 vdd vss div8

* reference
xrefbuf ref_in ref clk_logic vdd vss refbuf

* detector and pump
xpfd ref fb hold up upb dn dnb vdd vss pfd
xcp up upb dn dnb ibias_cp vctl vdd vss cp

* filter, preset and monitor
xfilter vctl vtune vss loop_filter
xpreset hold vctl vdd vss vtune_preset
xmonitor clk_logic vtune tune_low tune_high vdd vss tune_monitor
.ends pll_analog
