* rakiq_test oscillation test block
.subckt rakiq_test vdd vss f z vz ibt test_en tsn_drain tsp_drain comp

* mode control
xmenbn enb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmenbp enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bias
* ibt reaches the diode through a switch, so tbn is held at vss in filter mode for every copy taken from it
xmbiason tbn test_en ibt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, 3 mV at 1.94 uA
xmbiasoff tbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbiasa tbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four units, 1 Ib, long for copy accuracy
xmbiasb tbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbiasc tbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbiasd tbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* first stage
* cross-coupled loads of half the diode width double the gain and keep the stage poles far above the signal.
* a wider cross load would give hysteresis, but its size would then be set by pfet mismatch, not by design.
* diode and cross devices are built of one 1/2 unit, because a 1 um pfet carries 0.93 of a 2 um one's current at
* the same gate voltage, which makes a single 1 um cross device a gain of 0.88 against a 2 um diode, not 0.5
xmtaila tail tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 0.5 Ib
xmtailb tail tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xminp firstn z tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 9 um2, z load under 40 fF
xminn firstp vz tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xminp
xmdiodea1 firstn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 4 um2, two thirds of the 0.25 Ib branch
xmdiodea2 firstn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdiodeb1 firstp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmdiodea1
xmdiodeb2 firstp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcrossa firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, half the diode
xmcrossb firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmcrossa

* second stage
xmcopya1 copy firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies xmdiodea1 and xmdiodea2
xmcopya2 copy firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcopyb1 second firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copies xmdiodeb1 and xmdiodeb2
xmcopyb2 second firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcopy copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low gm for offset
xmcopyout second copy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmcopy

* off state, loads and second stage high, comp low
xmoffa firstn test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoffb firstp test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoffsecond second test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* negative-damping copy
* k (Ip2 - In2) is formed at node u with a 0.25 Ib offset, which is exact because the z integrator holds If at 0
* at dc. the pfet diode floors it at 0 and the q branch takes away what passes 0.75 Ib, so after the offset is
* removed at f by the centring servo's sink the copy adds k If for small If and clips near -0.25 and +0.5 Ib, and
* the oscillation settles before the pair saturates and pulls the frequency
* the copies use the sensors' own 7.5/5 finger and every tbn copy one 1/4 unit. the kit's narrow-width effect
* gives a wide device 5 to 15% more current per um than a narrow one, so copies of another width miss their ratio
* the nfet copies sit under a cascode because with their drains on u they ran 5% over their ratio
* the copies read the sensors' driven nodes, not their gates, because the triode nfet between them delays the gate
* by a fixed time that does not scale with Ib and would act as a capacitance on f that grows with the code
* in filter mode u and kg are held at vdd and swp at vss, so the idle copies stay off and load the driven nodes with
* a fixed 0.38 and 0.15 pF instead of a level set by leakage
xmkna kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ six 7.5/5 fingers, k = 1.5 against the four of the sensor
xmknb kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmknc kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmknd kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmkne kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmknf kn tsn_drain swn vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmkcasc u kg kn vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ gate at vz in test mode holds kn near the sensor's v_gs, as in the core's copies. 15 um for a small drain on u
xmkgon kg test_en vz vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmkgoff kg test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmswn swn test_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in filter mode
xmkpa kp tsp_drain swp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ three 7.5/5 fingers, k = 1.5 against the two of the sensor, carries k (In2 + 0.17 Ib)
xmkpb kp tsp_drain swp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmkpc kp tsp_drain swp vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmkpon u test_en kp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, a few mV at code 31
xmkpoff swp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmswp swp enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off in filter mode
xmkoffseta u tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units, 0.25 Ib offset plus k times the 0.17 Ib sensor loop current
xmkoffsetb u tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuoff u test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmkd u u vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ floor at 0, 2 um2 for a fast u
xmko f u vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmkd
xmkc q u vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmkd
xmqsinka q tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three units, 0.75 Ib ceiling
xmqsinkb q tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqsinkc q tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmqd q q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes what passes the ceiling
xmqo f q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmqd

* centring servo
* the sink that removes the copy's 0.25 Ib offset at f is set by a loop that holds comp high for half of each
* period, so z's swing is centred on the comparator's own threshold. that takes up the offset's error, the core's
* dc errors at f, which move z's centre by up to 17 mV at 1.98 V, and the comparator's own offset
* a charge pump driven by comp integrates the duty cycle on vp, and a pfet pair turns vp into the sink. the pair
* refers vp to vss through a 128-to-1 width ratio, so vp is preset to vss in filter mode, where it loads neither vz
* nor f, starts with the sink near zero and settles 0.1 to 0.25 V up within about ten periods
* in filter mode pbn is pulled up to vdd by its diode and every pfet here is off, so the sink at f carries only
* what leaks into stail
xmpn pbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.25 Ib for the pfet bias
xmpd pbn pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pfet bias diode, 4 um2 in weak inversion
xmsta stail pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three copies of xmpd, 0.75 Ib tail, so the sink spans 0 to 0.75 Ib
xmstb stail pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstc stail pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmsa vss vp stail vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 128 times xmsb, so the pair balances with vp 5 n UT above vss, room for the pump's sink
xmsb ns vss stail vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ gate at vss, the reference side, its current is the sink
xmns ns ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sink mirror, its ratio error is taken up by the loop
xmnsink f ns vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmns, the sink at f
* the pump's up and down currents come from two matched stacks of four xmpd copies, about Ib/16 each, the down one
* through an nfet mirror. both run all the time and are switched at their drains, so neither has a mirror that
* must turn on or off each half period. Ib/16 on one capacitor unit gives vp a 70 mV ripple and a ten-period start
xmpua pua pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ up stack, four in series for a quarter of xmpd's current
xmpub pub pbn pua vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpuc puc pbn pub vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpud pu pbn puc vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpma pma pbn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ down stack, matches the up stack
xmpmb pmb pbn pma vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmc pmc pbn pmb vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpmd nd pbn pmc vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnd nd nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down mirror diode, 4 um2
xmnc dn nd vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmnd, drain at vp stays above 70 mV
xmsu vp comp pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, charges vp while comp is low
xmsd vp comp dn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, discharges vp while comp is high
xmpre vp enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, vp at vss in filter mode
xcs vp vss sky130_fd_pr__cap_mim_m3_1 w=43.3 l=43.3 $ one unit of the filter's capacitors, 3.78 pF

* frequency correction
* the copy reaches f through the sensors' delay, which acts as extra capacitance on f and pulls the oscillation
* below f0. a small pair adds to gm in test mode only and pulls it back. the delay and gm both scale with Ib,
* so one ratio serves every code while the devices stay in weak inversion
* near code 31 the sensors, the u mirror and this pair reach moderate inversion, so the delay grows faster than
* 1/f0 and the pair's gm falls behind. u is kept small and the pair wide to hold the error flat over the codes
xmctail ctail tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, 0.25 Ib, sets the correction
xmcz cd z ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion up to code 31, 8 um2 on z
xmcvz f vz ctail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xmcz
xmcd cd cd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ load diode
xmco f cd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmcd

* output inverter
xmoutn comp second vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits crowbar current while second slews
xmoutp comp second vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet, 25 fF in a few ns

* wire loads
cw_enb enb vss 2f
cw_tbn tbn vss 10f
cw_tail tail vss 2f
cw_firstn firstn vss 2f
cw_firstp firstp vss 2f
cw_copy copy vss 2f
cw_second second vss 2f
cw_u u vss 2f
cw_q q vss 2f
cw_swn swn vss 2f
cw_kn kn vss 2f
cw_kg kg vss 2f
cw_swp swp vss 2f
cw_kp kp vss 2f
cw_ctail ctail vss 2f
cw_cd cd vss 2f
cw_pbn pbn vss 2f
cw_stail stail vss 2f
cw_ns ns vss 2f
cw_nd nd vss 2f
cw_pu pu vss 2f
cw_dn dn vss 2f
cw_vp vp vss 2f
.ends rakiq_test
