* Replica-biased charge pump
.subckt cp up upb dn dnb ibias vctl vdd vss

* bias mirrors
xbias_diode ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; takes the 10 uA sink of bias at 0.5 V source-gate
xbias_feed vbn ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; 1:1 copy of the sink into the down diode
xdown_diode vbn vbn vss vss sg13_lv_nmos w=4.8u l=3u ng=1  ; one unit of the down source, 10 uA
xbias_hold vbn vss cap_cmim w=18u l=18u  ; 0.49 pF, holds vbn against kicks from the down switches

* n-half gate drive
* The low pulse of upb encloses the high pulse of up. The on gate's n half takes the inverse of upb
* and the off gate's n half the inverse of up, so n and p halves alike close before they open.
xup_wide_p up_wide upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; 2:1 inverter, 18 ps edges on a 2 um gate at slow
xup_wide_n up_wide upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; 2 um keeps its delay mismatch near 1 ps
xup_narrow_p up_narrow_b up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; same inverter as the wide pulse
xup_narrow_n up_narrow_b up vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same inverter as the wide pulse
xdown_wide_p down_wide dnb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; same as the up side
xdown_wide_n down_wide dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same as the up side
xdown_narrow_p down_narrow_b dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; same as the up side
xdown_narrow_n down_narrow_b dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same as the up side

* pump core
* The p halves sit in their own n-well, held at vctl by the well follower, because a p+ drain on
* vctl over a well at vdd leaks about 0.1 nA per um of width at 125 C.
* Keep the common nodes small. Each one follows vctl while its on gate conducts and hands that
* charge to the dummy node when the gate turns off, which costs pump gain with vctl free.
xup_source up_common vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=10  ; 100 uA at 0.2 V saturation, 0.4% sigma against the replica
xup_on_p vctl upb up_common well sg13_lv_pmos w=4u l=0.13u ng=2  ; carries the top of the range
xup_on_n vctl up_wide up_common vss sg13_lv_nmos w=2u l=0.13u ng=1  ; carries the bottom of the range, 2 um balances its channel charge against the p half
xup_off_p dummy up up_common well sg13_lv_pmos w=4u l=0.13u ng=2  ; steers the up current into the dummy node
xup_off_n dummy up_narrow_b up_common vss sg13_lv_nmos w=2u l=0.13u ng=1  ; n half of the steering gate, same as the on gate
xdown_on_n vctl down_wide down_common vss sg13_lv_nmos w=2u l=0.13u ng=1  ; same gate as up, so both sides load the detector equally
xdown_on_p vctl dnb down_common well sg13_lv_pmos w=4u l=0.13u ng=2  ; same gate as up
xdown_off_n dummy down_narrow_b down_common vss sg13_lv_nmos w=2u l=0.13u ng=1  ; steers the down current out of the dummy node
xdown_off_p dummy dn down_common well sg13_lv_pmos w=4u l=0.13u ng=2  ; p half of the steering gate
xdown_source down_common vbn vss vss sg13_lv_nmos w=48u l=3u ng=10  ; 10 units for 100 uA, 0.5% sigma against the replica

* replica branch
xrep_up_source rep_up vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=10  ; copy of the up source
xrep_up_switch_p vrep vss rep_up well sg13_lv_pmos w=4u l=0.13u ng=2  ; copy of the on up gate
xrep_up_switch_n vrep vdd rep_up vss sg13_lv_nmos w=2u l=0.13u ng=1  ; copy of the on up gate
xrep_down_switch_n vrep vdd rep_down vss sg13_lv_nmos w=2u l=0.13u ng=1  ; copy of the on down gate
xrep_down_switch_p vrep vss rep_down well sg13_lv_pmos w=4u l=0.13u ng=2  ; copy of the on down gate
xrep_down_source rep_down vbn vss vss sg13_lv_nmos w=48u l=3u ng=10  ; copy of the down source
cwell well vss 20f  ; wire load estimate, n-well of the steering gates to substrate
xmiller vbp vrep cap_cmim w=18u l=18u  ; 0.49 pF, splits the poles at vbp and vrep

* replica amplifier, n input pair
xra_ntail ra_ns vbn vss vss sg13_lv_nmos w=4.8u l=3u ng=1  ; one unit, 10 uA tail
xra_nplus ra_nd vrep ra_ns vss sg13_lv_nmos w=2u l=1u ng=1  ; 2 um2, an offset moves the balance only by 0.04% a mV, through the sources' output conductance
xra_nminus vbp vctl ra_ns vss sg13_lv_nmos w=2u l=1u ng=1  ; matches the plus input
xra_pload_diode ra_nd ra_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; 0.48 V at slow leaves the n pair 0.2 V at 0.85 V input
xra_pload vbp ra_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; mirror of the load diode

* replica amplifier, p input pair
xra_ptail ra_ps ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; copy of the bias diode, 10 uA tail
xra_pplus ra_pa vrep ra_ps vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; 1 um2, small for the same reason as the n pair
xra_pminus ra_pb vctl ra_ps vdd sg13_lv_pmos w=2u l=0.5u ng=1  ; matches the plus input
xra_pa_diode ra_pa ra_pa vss vss sg13_lv_nmos w=2u l=4u ng=1  ; strong inversion, small offset share
xra_pa_sink vbp ra_pa vss vss sg13_lv_nmos w=2u l=4u ng=1  ; pulls vbp down as vrep falls
xra_pb_diode ra_pb ra_pb vss vss sg13_lv_nmos w=2u l=4u ng=1  ; same as the plus side, so both drains sit equal
xra_pb_turn ra_pc ra_pb vss vss sg13_lv_nmos w=2u l=4u ng=1  ; folds the minus current up to the p mirror
xra_pc_diode ra_pc ra_pc vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; same as the n pair load
xra_pc_source vbp ra_pc vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; pushes vbp up as vrep rises

* dummy buffer, n input pair
xda_ntail da_ns vbn vss vss sg13_lv_nmos w=4.8u l=3u ng=1  ; one unit, 10 uA tail
xda_nplus da_na vctl da_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; 4 um2, each mV of dummy offset costs about 0.9 ps of phase
xda_nminus da_nb dummy da_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; follower feedback
xda_na_diode da_na da_na vdd vdd sg13_lv_pmos w=20u l=1u ng=2  ; weak inversion keeps both pair drains 0.17 V above the sources at 0.85 V
xda_na_source dummy da_na vdd vdd sg13_lv_pmos w=40u l=1u ng=4  ; 1:2, sources up to 20 uA as vctl rises
xda_nb_diode da_nb da_nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2  ; same as the plus side, so both drains sit equal
xda_nb_turn da_nc da_nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2  ; folds the feedback current down to the n mirror
xda_nc_diode da_nc da_nc vss vss sg13_lv_nmos w=4u l=4u ng=1  ; strong inversion, small offset share
xda_nc_sink dummy da_nc vss vss sg13_lv_nmos w=8u l=4u ng=2  ; 1:2, sinks up to 20 uA as vctl falls

* dummy buffer, p input pair
xda_ptail da_ps ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; copy of the bias diode, 10 uA tail
xda_pplus da_pc vctl da_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; 2 um2 of gate on vctl, matches the n pair's offset
xda_pminus da_pd dummy da_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; follower feedback
xda_pc_diode da_pc da_pc vss vss sg13_lv_nmos w=4u l=4u ng=1  ; strong inversion, small offset share
xda_pc_sink dummy da_pc vss vss sg13_lv_nmos w=8u l=4u ng=2  ; 1:2, sinks more as vctl falls
xda_pd_diode da_pd da_pd vss vss sg13_lv_nmos w=4u l=4u ng=1  ; same as the plus side, so both drains sit equal
xda_pd_turn da_pe da_pd vss vss sg13_lv_nmos w=4u l=4u ng=1  ; folds the feedback current up to the p mirror
xda_pe_diode da_pe da_pe vdd vdd sg13_lv_pmos w=4u l=2u ng=1  ; saturated down to 0.29 V across the output at 0.85 V
xda_pe_source dummy da_pe vdd vdd sg13_lv_pmos w=8u l=2u ng=2  ; 1:2, sources more as vctl rises
xdummy_hold_a dummy vss cap_cmim w=36.5u l=36.5u  ; 2 pF of 4, a lone 500 ps up pulse moves the dummy node by 12 mV
xdummy_hold_b dummy vss cap_cmim w=36.5u l=36.5u  ; 2 pF of 4

* well follower, n input pair
xwa_ntail wa_ns vbn vss vss sg13_lv_nmos w=4.8u l=3u ng=1  ; one unit, 10 uA tail
xwa_nplus wa_nd vctl wa_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; small gate on vctl, offset only moves the well
xwa_nminus well well wa_ns vss sg13_lv_nmos w=4u l=1u ng=1  ; follower feedback
xwa_pload_diode wa_nd wa_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; same load as the replica amplifier
xwa_pload well wa_nd vdd vdd sg13_lv_pmos w=6u l=1u ng=1  ; mirror of the load diode

* well follower, p input pair
xwa_ptail wa_ps ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2  ; copy of the bias diode, 10 uA tail
xwa_pplus wa_pd vctl wa_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; small gate on vctl, offset only moves the well
xwa_pminus well well wa_ps vdd sg13_lv_pmos w=4u l=0.5u ng=1  ; follower feedback
xwa_nload_diode wa_pd wa_pd vss vss sg13_lv_nmos w=2u l=4u ng=1  ; same load as the replica amplifier
xwa_nload well wa_pd vss vss sg13_lv_nmos w=2u l=4u ng=1  ; mirror of the load diode

.ends cp
