* Binary switched capacitor bank
.subckt capbank tank_p tank_n band0 band1 band2 band3 vdd vss

* plate bias drivers
xinvp0 bandb0 band0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static, drives only bias resistors
xinvn0 bandb0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, drives only bias resistors
xinvp1 bandb1 band1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static, drives only bias resistors
xinvn1 bandb1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, drives only bias resistors
xinvp2 bandb2 band2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static, drives only bias resistors
xinvn2 bandb2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, drives only bias resistors
xinvp3 bandb3 band3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; static, drives only bias resistors
xinvn3 bandb3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; static, drives only bias resistors

* fixed share
xfixed_p tank_p tank_n cap_cmim w=8.63u l=8.63u  ; half of 0.23 pF, trimmed by the drawn bank's wiring, band 0 tops out near 6.64 GHz at slow
xfixed_n tank_n tank_p cap_cmim w=8.63u l=8.63u  ; other half mirrored, so each tank node carries one bottom plate

* bit 0
* Each bit is a unit of two plates and one switch, repeated by m and ng, so the steps stay binary.
xcap_p0 tank_p plate_p0 cap_cmim w=3.62u l=3.62u m=1  ; 20 fF unit, 25 to 32 MHz a code over the corners once the drawn switch and plates load it
xcap_n0 tank_n plate_n0 cap_cmim w=3.62u l=3.62u m=1  ; as xcap_p0
xswitch0 plate_p0 band0 plate_n0 vss sg13_lv_nmos w=22u l=0.13u ng=11  ; the bank's Q with every switch on stays above 130 at slow
xbias_p0 plate_p0 bandb0 vss rhigh w=0.5u l=15u  ; 39 kOhm, plates at vss when on and at vdd when off, a fifth of rppd's area to substrate
xbias_n0 plate_n0 bandb0 vss rhigh w=0.5u l=15u  ; as xbias_p0

* bit 1
xcap_p1 tank_p plate_p1 cap_cmim w=3.62u l=3.62u m=2  ; two units
xcap_n1 tank_n plate_n1 cap_cmim w=3.62u l=3.62u m=2  ; two units
xswitch1 plate_p1 band1 plate_n1 vss sg13_lv_nmos w=44u l=0.13u ng=22  ; two unit switches
xbias_p1 plate_p1 bandb1 vss rhigh w=0.5u l=15u  ; as bit 0
xbias_n1 plate_n1 bandb1 vss rhigh w=0.5u l=15u  ; as bit 0

* bit 2
xcap_p2 tank_p plate_p2 cap_cmim w=3.62u l=3.62u m=4  ; four units
xcap_n2 tank_n plate_n2 cap_cmim w=3.62u l=3.62u m=4  ; four units
xswitch2 plate_p2 band2 plate_n2 vss sg13_lv_nmos w=88u l=0.13u ng=44  ; four unit switches
xbias_p2 plate_p2 bandb2 vss rhigh w=0.5u l=15u  ; as bit 0
xbias_n2 plate_n2 bandb2 vss rhigh w=0.5u l=15u  ; as bit 0

* bit 3
xcap_p3 tank_p plate_p3 cap_cmim w=3.62u l=3.62u m=8  ; eight units
xcap_n3 tank_n plate_n3 cap_cmim w=3.62u l=3.62u m=8  ; eight units
xswitch3 plate_p3 band3 plate_n3 vss sg13_lv_nmos w=176u l=0.13u ng=88  ; eight unit switches
xbias_p3 plate_p3 bandb3 vss rhigh w=0.5u l=15u  ; as bit 0
xbias_n3 plate_n3 bandb3 vss rhigh w=0.5u l=15u  ; as bit 0
.ends capbank
