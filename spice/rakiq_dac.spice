* rakiq_dac binary-weighted bias current dac
.subckt rakiq_dac vdd vss iref code0 code1 code2 code3 code4 test_en ib1 ib2 ibr ibf ibt iob

* reference diode, four units
* the reference units are 3.846 um wide against 4 um for the bit units, so I_LSB = 0.26 iref and f0 sits mid-window
* each nmos unit is a long bottom under a wide top on the same gate. the top holds the bottom's drain
* near 0.14 V, so a unit copies the reference within 0.3 % for any drain above 0.2 V without a cascode bias
xmref0 nref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.846 l=20 ad=1.115 as=1.115 pd=8.272 ps=8.272 $ unit, 77 um2 for f0 matching
xmref1 nref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.846 l=20 ad=1.115 as=1.115 pd=8.272 ps=8.272
xmref2 nref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.846 l=20 ad=1.115 as=1.115 pd=8.272 ps=8.272
xmref3 nref iref vss vss sky130_fd_pr__nfet_01v8_lvt w=3.846 l=20 ad=1.115 as=1.115 pd=8.272 ps=8.272
xmreftop iref iref nref vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ four unit tops, 166 times the bottoms' W/L

* bit 0, 1 unit
xmu0_0 nbit0 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 80 um2
xmtop0 nsw0 iref nbit0 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 1 unit top
xmsw0 pg code0 nsw0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ switch, under 1 mV drop

* bit 1, 2 units
xmu1_0 nbit1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmu1_1 nbit1 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop1 nsw1 iref nbit1 vss sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 unit tops
xmsw1 pg code1 nsw1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch, under 1 mV drop

* bit 2, 4 units
xmu2_0 nbit2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmu2_1 nbit2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_2 nbit2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu2_3 nbit2 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop2 nsw2 iref nbit2 vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 4 unit tops
xmsw2 pg code2 nsw2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, under 1 mV drop

* bit 3, 8 units
xmu3_0 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmu3_1 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_2 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_3 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_4 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_5 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_6 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu3_7 nbit3 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop3 nsw3 iref nbit3 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 8 unit tops
xmsw3 pg code3 nsw3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, under 1 mV drop

* bit 4, 16 units
xmu4_0 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit
xmu4_1 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_2 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_3 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_4 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_5 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_6 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_7 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_8 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_9 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_10 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_11 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_12 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_13 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_14 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmu4_15 nbit4 iref vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop4a nsw4 iref nbit4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 16 unit tops in two
xmtop4b nsw4 iref nbit4 vss sky130_fd_pr__nfet_01v8_lvt w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
xmsw4 pg code4 nsw4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ switch, under 1 mV drop

* pmos mirror, quarter units
* the diode holds six quarters and ib1, ibf and ibt take six, so Ib = code * I_LSB. ib2 takes seven, which centres Q
* (the loop's pfet follower sits in a fixed well, so Rf is below n UT / 2 Ib1). ibr takes two and iob five
* the same composite on the pmos side, with a short top of lower threshold, keeps every bottom at the diode's
* drain voltage, so the outputs track within 0.4 % from 0 V to vdd - 0.4 V. long bottoms give low gm/I for iob
xmpdio0 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, 48 um2, 288 um2 for ib1
xmpdio1 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdio2 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdio3 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdio4 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdio5 pdio pg vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpdiotop pg pg pdio vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short top, 24 times the bottoms' W/L

xmpib10 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpib11 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib12 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib13 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib14 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib15 pib1 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib1top ib1 pg pib1 vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short top, 24 times the bottoms' W/L

xmpib20 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpib21 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib22 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib23 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib24 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib25 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib26 pib2 pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpib2top ib2 pg pib2 vdd sky130_fd_pr__pfet_01v8 w=28 l=0.5 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ short top, 24 times the bottoms' W/L

xmpibf0 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpibf1 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibf2 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibf3 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibf4 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibf5 pibf pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibftop ibf pg pibf vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short top, 24 times the bottoms' W/L

xmpibr0 pibr pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpibr1 pibr pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibrtop ibr pg pibr vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ short top, 24 times the bottoms' W/L

xmpibt0 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpibt1 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibt2 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibt3 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibt4 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibt5 pibt pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpibttop ibtsw pg pibt vdd sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ short top, 24 times the bottoms' W/L

xmpiob0 piob pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit
xmpiob1 piob pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpiob2 piob pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpiob3 piob pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpiob4 piob pgf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpiobtop iob pg piob vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ short top, 24 times the bottoms' W/L

xmtest ibtsw test_en ibt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ exactly zero while test_en is low

* reference line filter
* the output units' gates take pg through five links of about 342 kOhm each (ff_hot, code 1) and 10 pF to vdd,
* a pole near 9 kHz there, so the noise of the reference, the unit groups and the diode reaches no output. five short links rather than one long one, because
* a single 20 um link left the operating point unsolvable at ss_cold
xmlink0 pg vdd pglink1 vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ triode, about 342 kOhm at ff_hot, code 1
xmlink1 pglink1 vdd pglink2 vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlink2 pglink2 vdd pglink3 vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlink3 pglink3 vdd pglink4 vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlink4 pglink4 vdd pgf vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcfilter pgf vdd sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ 10 pF

* ib1 decoupling
* the follower's gate in the translinear loop is ib1. f reaches it through that gate's capacitance and the pfet
* follower's well, and 10 pF holds it still, which takes a third of the core's second harmonic at tt and the
* ib1 units' noise above its pole, near 150 kHz at code 10
xcib1 ib1 vss sky130_fd_pr__cap_mim_m3_1 w=70.71 l=70.71 $ 10 pF

* wire loads
cw_nref nref vss 2f
cw_nbit0 nbit0 vss 2f
cw_nbit1 nbit1 vss 2f
cw_nbit2 nbit2 vss 2f
cw_nbit3 nbit3 vss 2f
cw_nbit4 nbit4 vss 2f
cw_nsw0 nsw0 vss 2f
cw_nsw1 nsw1 vss 2f
cw_nsw2 nsw2 vss 2f
cw_nsw3 nsw3 vss 2f
cw_nsw4 nsw4 vss 2f
cw_pdio pdio vss 2f
cw_pib1 pib1 vss 2f
cw_pib2 pib2 vss 2f
cw_pibf pibf vss 2f
cw_pibr pibr vss 2f
cw_pibt pibt vss 2f
cw_piob piob vss 2f
cw_ibtsw ibtsw vss 2f
cw_pg pg vss 10f
cw_pgf pgf vss 10f
cw_pglink1 pglink1 vss 2f
cw_pglink2 pglink2 vss 2f
cw_pglink3 pglink3 vss 2f
cw_pglink4 pglink4 vss 2f
.ends rakiq_dac
