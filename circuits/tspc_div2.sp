* E-TSPC divide-by-2
.subckt tspc_div2 clk q qb vdd vss

* ratioed input stage, pulled low while clk is high
xp1 s1 s3 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1  ; charges s1 inside the clk low phase at 8 GHz, slow corner
xn1 s1 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; holds s1 near 0.3 V against xp1 while clk is high

* ratioed middle stage, pulled high while clk is low
xp2 s2 clk vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1  ; charges s2, loses to xn2 while s1 is high
xn2 s2 s1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  ; pulls s2 to 0.1 V against xp2

* output latch, transparent while clk is high
xp3 s3 s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; larger slows s2, smaller slows s3, best at slow
xn3 s3 clk n3 vss sg13_lv_nmos w=1.4u l=0.13u ng=1  ; series pair discharges s3 inside the clk high phase
xn4 n3 s2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1  ; series pair discharges s3 inside the clk high phase

* output chain from s2
xp5 o1 s2 vdd vdd sg13_lv_pmos w=0.35u l=0.13u ng=1  ; near minimum, s2 sets the toggle limit
xn5 o1 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; near minimum, s2 sets the toggle limit
xp6 qb o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; fanout of 3 from o1
xn6 qb o1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; fanout of 3 from o1
xp7 q qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; drives a 4 um clock input and wire, sized for the toggle limit
xn7 q qb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; drives a 4 um clock input and wire, sized for the toggle limit
cw_q q vss 3f  ; wire load estimate
.ends
