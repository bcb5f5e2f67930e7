* rakiq_top
* C1 and C2 are built from one 3.78 pF unit (43.3 um square), 16 units on f and 4 on z, so C1/C2 is set by count
.subckt rakiq_caps f z vss
xc1_1 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_2 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_3 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_4 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_5 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_6 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_7 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_8 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_9 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_10 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_11 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_12 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_13 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_14 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_15 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc1_16 f vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc2_1 z vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc2_2 z vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc2_3 z vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
xc2_4 z vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3
.ends

.subckt rakiq_filter vdd vss iin vcm iref code0 code1 code2 code3 code4 fsel0 fsel1 fsel2 test_en iout comp sense
xdac vdd vss iref code0 code1 code2 code3 code4 test_en ib1 ib2 vz ibf ibt iout rakiq_dac
xfollower vdd vss iin vcm ibf fsel0 fsel1 fsel2 test_en f z iout sense rakiq_follower
xcore vdd vss f z iout ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta
xtest vdd vss f z vz ibt test_en tsn_drain tsp_drain comp rakiq_test
xcaps f z vss rakiq_caps

* wire loads
cwf f vss 20f
cwz z vss 20f
cwiout iout vss 20f
cwvz vz vss 20f
cwib1 ib1 vss 20f
cwib2 ib2 vss 20f
cwibf ibf vss 20f
cwibt ibt vss 20f
cwtsn tsn_drain vss 20f
cwtsp tsp_drain vss 20f
.ends

* the follower's amplifier senses iin through its own port, so the loop bench can break the loop there
.subckt rakiq_top vdd vss iin vcm iref code0 code1 code2 code3 code4 fsel0 fsel1 fsel2 test_en iout comp
xfilter vdd vss iin vcm iref code0 code1 code2 code3 code4 fsel0 fsel1 fsel2 test_en iout comp iin rakiq_filter
.ends
