* Tune window monitor
.subckt tune_monitor clk_logic vtune tune_low tune_high vdd vss

* threshold ladder
xrladder_top vdd ref_high vss rppd w=0.5u l=157u  ; 80 kOhm of the 240 kOhm ladder, 5 uA
xrladder_mid ref_high ref_low vss rppd w=0.5u l=177u  ; 90 kOhm, puts ref_high at 2/3 of vdd
xrladder_bot ref_low vss vss rppd w=0.5u l=137.5u  ; 70 kOhm, puts ref_low at 7/24 of vdd

* bias
xrbias vdd nbias vss rppd w=0.5u l=590u  ; 300 kOhm, about 2.5 uA into the diode
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1  ; long, matches the high tail
xnmirror pbias nbias vss vss sg13_lv_nmos w=1u l=2u ng=1  ; copies 2.5 uA to the PMOS diode
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; long, matches the low tail

* high preamplifier
xnhigh_tail high_tail nbias vss vss sg13_lv_nmos w=1u l=2u ng=1  ; 2.5 uA, same as the diode
xchigh_tail high_tail vss cap_cmim w=6u l=6u  ; 55 fF holds the tail still under the vtune gate
xnhigh_in high_drain_in vtune high_tail vss sg13_lv_nmos w=1u l=0.5u ng=1  ; 0.5 um2 for 8 mV sigma, narrow to keep kickback down
xnhigh_ref high_drain_ref ref_high high_tail vss sg13_lv_nmos w=1u l=0.5u ng=1  ; matches the vtune device
xnhigh_cascode_in high_out_in vdd high_drain_in vss sg13_lv_nmos w=1u l=1u ng=1  ; holds the pair drain still when the latch fires
xnhigh_cascode_ref high_out_ref vdd high_drain_ref vss sg13_lv_nmos w=1u l=1u ng=1  ; matches the other cascode
xrhigh_load_in vdd high_out_in vss rppd w=0.5u l=295u  ; 150 kOhm, gain 3.6 at typical, output near vdd-0.2 V
xrhigh_load_ref vdd high_out_ref vss rppd w=0.5u l=295u  ; matches the other load

* high latch, evaluates while clk_logic is low
xnhigh_latch_tail high_latch_tail clock_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; decides 1 mV in 0.3 ns at slow
xnhigh_latch_in high_x_in high_out_in high_latch_tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 15 mV sigma, divided by the preamplifier gain
xnhigh_latch_ref high_x_ref high_out_ref high_latch_tail vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; matches the other input
xnhigh_cross_in high_dec_in high_dec_ref high_x_in vss sg13_lv_nmos w=1u l=0.26u ng=1  ; four times a minimum device, for offset
xnhigh_cross_ref high_dec_ref high_dec_in high_x_ref vss sg13_lv_nmos w=1u l=0.26u ng=1  ; matches the other side
xphigh_cross_in high_dec_in high_dec_ref vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1  ; four times a minimum device, for offset
xphigh_cross_ref high_dec_ref high_dec_in vdd vdd sg13_lv_pmos w=1u l=0.26u ng=1  ; matches the other side
xphigh_reset_in high_dec_in clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; resets within the half cycle
xphigh_reset_ref high_dec_ref clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; matches the other side
xphigh_reset_x_in high_x_in clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; clears the last decision from the inner node
xphigh_reset_x_ref high_x_ref clock_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; matches the other side

* high decision hold and register
* Buffer both latch outputs before the hold latch, because its input load depends on the last
* decision and would otherwise add about 8 mV of hysteresis.
xhigh_sense_in high_won_in high_dec_in vdd vss sg13g2_inv_1  ; same load on both latch outputs
xhigh_sense_ref high_won_ref high_dec_ref vdd vss sg13g2_inv_1  ; same load on both latch outputs
xhigh_set high_flag_b high_won_ref high_flag vdd vss sg13g2_nor2_1  ; smallest cell, 100 MHz
xhigh_clear high_flag high_won_in high_flag_b vdd vss sg13g2_nor2_1  ; smallest cell, 100 MHz
xhigh_register tune_high high_register_b clock high_flag vdd vdd vss sg13g2_dfrbp_1  ; 100 MHz needs no more drive

* low preamplifier
xplow_tail low_tail pbias vdd vdd sg13_lv_pmos w=2u l=2u ng=1  ; 2.5 uA, same as the diode
xclow_tail low_tail vss cap_cmim w=6u l=6u  ; 55 fF holds the tail still under the vtune gate
xplow_in low_drain_in vtune low_tail low_tail sg13_lv_pmos w=1u l=0.5u ng=1  ; 0.5 um2 for 4 mV sigma, narrow to keep kickback down
xplow_ref low_drain_ref ref_low low_tail low_tail sg13_lv_pmos w=1u l=0.5u ng=1  ; matches the vtune device
xplow_cascode_in low_out_in vss low_drain_in low_tail sg13_lv_pmos w=1u l=1u ng=1  ; holds the pair drain still when the latch fires
xplow_cascode_ref low_out_ref vss low_drain_ref low_tail sg13_lv_pmos w=1u l=1u ng=1  ; matches the other cascode
xrlow_load_in low_out_in vss vss rppd w=0.5u l=295u  ; 150 kOhm, gain 2.6 at typical, output near 0.2 V
xrlow_load_ref low_out_ref vss vss rppd w=0.5u l=295u  ; matches the other load

* low latch, evaluates while clk_logic is low
xplow_latch_tail low_latch_tail clock vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; decides 1 mV in 1 ns at slow, of 5 ns
xplow_latch_in low_x_in low_out_in low_latch_tail vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; 9 mV sigma, divided by the preamplifier gain
xplow_latch_ref low_x_ref low_out_ref low_latch_tail vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  ; matches the other input
xplow_cross_in low_dec_in low_dec_ref low_x_in vdd sg13_lv_pmos w=1u l=0.26u ng=1  ; four times a minimum device, for offset
xplow_cross_ref low_dec_ref low_dec_in low_x_ref vdd sg13_lv_pmos w=1u l=0.26u ng=1  ; matches the other side
xnlow_cross_in low_dec_in low_dec_ref vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; four times a minimum device, for offset
xnlow_cross_ref low_dec_ref low_dec_in vss vss sg13_lv_nmos w=1u l=0.26u ng=1  ; matches the other side
xnlow_reset_in low_dec_in clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; resets within the half cycle
xnlow_reset_ref low_dec_ref clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; matches the other side
xnlow_reset_x_in low_x_in clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; clears the last decision from the inner node
xnlow_reset_x_ref low_x_ref clock vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; matches the other side

* low decision hold and register
xlow_sense_in low_won_in_b low_dec_in vdd vss sg13g2_inv_1  ; same load on both latch outputs
xlow_sense_ref low_won_ref_b low_dec_ref vdd vss sg13g2_inv_1  ; same load on both latch outputs
xlow_set low_flag low_won_ref_b low_flag_b vdd vss sg13g2_nand2_1  ; smallest cell, 100 MHz
xlow_clear low_flag_b low_won_in_b low_flag vdd vss sg13g2_nand2_1  ; smallest cell, 100 MHz
xlow_register tune_low low_register_b clock low_flag vdd vdd vss sg13g2_dfrbp_1  ; 100 MHz needs no more drive

* local clock
xclock_invert clock_b clk_logic vdd vss sg13g2_inv_1  ; one small gate on the logic clock
xclock_buffer clock clock_b vdd vss sg13g2_inv_1  ; drives both registers and the low latch
.ends
