* rakiq_test oscillation test block
.subckt rakiq_test vdd vss f z vz ibt test_en tsn tsp comp

* mode control
xmenbn enb test_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmenbp enb test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bias
* ibt reaches the diode through a switch, so tbn is held at vss in filter mode for every copy taken from it
xmbiason tbn test_en ibt vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ triode, 3 mV at 1.94 uA
xmbiasoff tbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmbias tbn tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 Ib, long for copy accuracy

* first stage
* cross-coupled loads of half the diode width double the gain and keep the stage poles far above the signal.
* a wider cross load would give hysteresis, but its size would then be set by pfet mismatch, not by design
xmtail tail tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 Ib
xminp firstn z tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 9 um2, z load under 40 fF
xminn firstp vz tail vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches xminp
xmdiodea firstn firstn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 4 um2, 0.25 Ib
xmdiodeb firstp firstp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmdiodea
xmcrossa firstn firstp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the diode
xmcrossb firstp firstn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xmcrossa

* second stage
xmcopya copy firstn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xmdiodea
xmcopyb second firstp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies xmdiodeb
xmcopy copy copy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, low gm for offset
xmcopyout second copy vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmcopy

* off state, loads and second stage high, comp low
xmoffa firstn test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoffb firstp test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmoffsecond second test_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* negative-damping copy
* k (Ip2 - In2) is formed at node u with a 0.3 Ib offset, which is exact because the z integrator holds If at 0
* at dc. the pfet diode floors it at 0 and the q branch takes away what passes 0.6 Ib, so after the offset is
* removed at f the copy adds k If for small If and clips at 0.3 Ib, and the oscillation settles before the
* pair saturates and pulls the frequency
xmkn u tsn swn vss sky130_fd_pr__nfet_01v8_lvt w=42 l=5 ad=12.18 as=12.18 pd=84.58 ps=84.58 $ k = 1.4 against the 30/5 sensor
xmswn swn test_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ off in filter mode
xmkp u tsp swp vdd sky130_fd_pr__pfet_01v8 w=21 l=5 ad=6.09 as=6.09 pd=42.58 ps=42.58 $ k = 1.4 against the 15/5 sensor, carries k (In2 + 0.17 Ib)
xmswp swp enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ off in filter mode
xmkoffset u tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.12 l=4 ad=0.6148 as=0.6148 pd=4.82 ps=4.82 $ 0.3 Ib offset plus k times the 0.17 Ib sensor loop current
xmkd u u vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ floor at 0
xmko f u vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmkd
xmkc q u vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmkd
xmqsink q tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2.4 l=4 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 0.6 Ib ceiling
xmqd q q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ takes what passes the ceiling
xmqo f q vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmqd
xmcancel f tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ removes the 0.3 Ib offset, an error only shifts f

* frequency correction
* the copy reaches f through the sensors' delay, which acts as extra capacitance on f and pulls the oscillation
* below f0. a small pair adds to gm in test mode only and pulls it back. the delay and gm both scale with Ib,
* so one ratio serves every code
xmctail ctail tbn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=4 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.3 Ib, sets the correction
xmcz cd z ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small gate on z
xmcvz f vz ctail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xmcz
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
cw_swp swp vss 2f
cw_ctail ctail vss 2f
cw_cd cd vss 2f
.ends rakiq_test
