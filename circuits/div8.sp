* Self-correcting Johnson divide-by-8
.subckt div8 clk en fb phase0 phase1 phase2 phase3 vdd vss

* clock phases
xnckb ckb clk vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; drives 16 pass gates and 2 fF of wire
xpckb ckb clk vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  ; twice the NMOS for equal edges
xnck ck ckb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1  ; drives 16 pass gates and 2 fF of wire
xpck ck ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1  ; twice the NMOS for equal edges
cw_ck ck vss 2f  ; wire load estimate
cw_ckb ckb vss 2f  ; wire load estimate

* clear, active low
xnclear clear en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; static, speed is no concern
xpclear clear en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; static, speed is no concern
xnclearb clearb clear vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; static, speed is no concern
xpclearb clearb clear vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; static, speed is no concern

* phase 0 input, not q3 and (q0 or not q2)
* The (q0 or not q2) term leaves the legal sequence alone and breaks the second 8-state cycle
* of a plain Johnson counter, so every illegal state rejoins the sequence within 5 clocks.
xngate_a d0 q2 gate_n vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, as strong as the single q3 path
xngate_b gate_n qb0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, as strong as the single q3 path
xngate_c d0 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; single pull-down path
xpgate_a gate_p q2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; in series with the q3 device
xpgate_b gate_p qb0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; in series with the q3 device
xpgate_c d0 q3 gate_p vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; in series with either parallel device

* stage 0 master, transparent while clk is high
xnmaster0 d0 ck ma0 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xpmaster0 d0 ckb ma0 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xnmnand0 mb0 ma0 mn0 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xnmclear0 mn0 clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xpmnand0 mb0 ma0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; single device charges the slave node
xpmclear0 mb0 clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds mb high while cleared
xnmkeep0 mf0 mb0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xpmkeep0 mf0 mb0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xnmhold0 mf0 ckb ma0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpmhold0 mf0 ck ma0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only

* stage 0 slave, transparent while clk is low
xnslave0 mb0 ckb sa0 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xpslave0 mb0 ck sa0 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xnsinv0 q0 sa0 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; drives the next master, the gating and the keeper
xpsinv0 q0 sa0 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; twice the NMOS for equal edges
xnskeep0 qb0 q0 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; also drives the phase output stage
xpskeep0 qb0 q0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; also drives the phase output stage
xnshold0 qb0 ck sa0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpshold0 qb0 ckb sa0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpsclear0 sa0 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; overrides the 0.3 um feedback pass gate

* stage 1 master, transparent while clk is high
xnmaster1 q0 ck ma1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xpmaster1 q0 ckb ma1 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xnmnand1 mb1 ma1 mn1 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xnmclear1 mn1 clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xpmnand1 mb1 ma1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; single device charges the slave node
xpmclear1 mb1 clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds mb high while cleared
xnmkeep1 mf1 mb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xpmkeep1 mf1 mb1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xnmhold1 mf1 ckb ma1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpmhold1 mf1 ck ma1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only

* stage 1 slave, transparent while clk is low
xnslave1 mb1 ckb sa1 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xpslave1 mb1 ck sa1 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xnsinv1 q1 sa1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; drives the next master, the gating and the keeper
xpsinv1 q1 sa1 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; twice the NMOS for equal edges
xnskeep1 qb1 q1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; also drives the phase output stage
xpskeep1 qb1 q1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; also drives the phase output stage
xnshold1 qb1 ck sa1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpshold1 qb1 ckb sa1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpsclear1 sa1 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; overrides the 0.3 um feedback pass gate

* stage 2 master, transparent while clk is high
xnmaster2 q1 ck ma2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xpmaster2 q1 ckb ma2 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xnmnand2 mb2 ma2 mn2 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xnmclear2 mn2 clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xpmnand2 mb2 ma2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; single device charges the slave node
xpmclear2 mb2 clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds mb high while cleared
xnmkeep2 mf2 mb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xpmkeep2 mf2 mb2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xnmhold2 mf2 ckb ma2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpmhold2 mf2 ck ma2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only

* stage 2 slave, transparent while clk is low
xnslave2 mb2 ckb sa2 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xpslave2 mb2 ck sa2 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xnsinv2 q2 sa2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; drives the next master, the gating and the keeper
xpsinv2 q2 sa2 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; twice the NMOS for equal edges
xnskeep2 qb2 q2 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; also drives the phase output stage
xpskeep2 qb2 q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; also drives the phase output stage
xnshold2 qb2 ck sa2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpshold2 qb2 ckb sa2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpsclear2 sa2 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; overrides the 0.3 um feedback pass gate

* stage 3 master, transparent while clk is high
xnmaster3 q2 ck ma3 vss sg13_lv_nmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xpmaster3 q2 ckb ma3 vdd sg13_lv_pmos w=0.8u l=0.13u ng=1  ; flips ma inside the clk high phase at slow up to 1.95 GHz
xnmnand3 mb3 ma3 mn3 vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xnmclear3 mn3 clearb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; two in series, drives the slave pass gate
xpmnand3 mb3 ma3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; single device charges the slave node
xpmclear3 mb3 clearb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; holds mb high while cleared
xnmkeep3 mf3 mb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xpmkeep3 mf3 mb3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; keeper, only holds ma
xnmhold3 mf3 ckb ma3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpmhold3 mf3 ck ma3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only

* stage 3 slave, transparent while clk is low
xnslave3 mb3 ckb sa3 vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xpslave3 mb3 ck sa3 vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; copies mb while clk is low
xnsinv3 q3 sa3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1  ; drives the next master, the gating and the keeper
xpsinv3 q3 sa3 vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1  ; twice the NMOS for equal edges
xnskeep3 qb3 q3 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1  ; also drives the phase output stage
xpskeep3 qb3 q3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; also drives the phase output stage
xnshold3 qb3 ck sa3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpshold3 qb3 ckb sa3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  ; feedback pass gate, holding only
xpsclear3 sa3 clearb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  ; overrides the 0.3 um feedback pass gate

* phase outputs
xnphase0 phase0 qb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 5 fF of wire and a logic input
xpphase0 phase0 qb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS for equal edges
cw_phase0 phase0 vss 5f  ; wire load estimate
xnphase1 phase1 qb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 5 fF of wire and a logic input
xpphase1 phase1 qb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS for equal edges
cw_phase1 phase1 vss 5f  ; wire load estimate
xnphase2 phase2 qb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 5 fF of wire and a logic input
xpphase2 phase2 qb2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS for equal edges
cw_phase2 phase2 vss 5f  ; wire load estimate
xnphase3 phase3 qb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; 5 fF of wire and a logic input
xpphase3 phase3 qb3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; twice the NMOS for equal edges
cw_phase3 phase3 vss 5f  ; wire load estimate

* feedback clock output
xnfbdrive fb_drive q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; same predriver as the reference buffer
xpfbdrive fb_drive q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; same predriver as the reference buffer
xnfb fb fb_drive vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same output stage as the reference buffer
xpfb fb fb_drive vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  ; same output stage as the reference buffer
cw_fb fb vss 3f  ; wire load estimate
.ends
