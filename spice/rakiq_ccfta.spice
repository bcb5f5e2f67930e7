* rakiq_ccfta
* translinear f-stage and transconductor of the biquad
* ib1 feeds the diode branch directly, ib2 the tail, and vz the Ib/3 replica current
.subckt rakiq_ccfta vdd vss f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain

* translinear loop
* the pfet diode's gate and drain sit at vss, so the loop sets y itself and needs no driver
* both pfets sit in one n-well at y. a follower whose well stays still while its source moves has a steeper
* slope than one whose well moves with it, and that brings the pfet's slope to the nfet's, so If against v(f)
* stays odd and the band-pass loses most of its second harmonic
* the pfet's subthreshold slope falls about 17% from 0 to 70 C while the nfet's holds. with the nfet diode five times
* its follower and the pfet follower five times its diode, the followers' current falls against Ib1 as the pfet's
* share grows, so Rf and f0 hold with the ptat reference (four to one left 2.6% of drift over 0 to 70 C). the pfet's size sets where the two slopes match (near
* 30 C, where the second harmonic is least), and its drain junctions load the sensor's drain, so a wider pfet raises q
xmn1a ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58 $ diode, five units of the follower
xmn1b ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xmn1c ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xmn1d ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xmn1e ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xmp1 vss vss y y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58 $ diode, 198 um2
xmn2 dn ib1 f f sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58 $ follower, 150 um2, deep n-well
xmp2a tsn_drain vss f y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58 $ follower, five units of the diode, one n-well with it
xmp2b tsn_drain vss f y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58
xmp2c tsn_drain vss f y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58
xmp2d tsn_drain vss f y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58
xmp2e tsn_drain vss f y sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58

* follower current sensors
* the sensors and their copies are separate 7.5 um fingers, as drawn and as the test copies take them, because
* the kit's narrow-width effect moves a ratio between a wide device and a row of fingers by 5 to 15%
xmsn1 tsn_drain tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ senses the pfet follower, four 7.5/5 fingers as drawn, 150 um2 for matching
xmsn2 tsn_drain tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsn3 tsn_drain tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmsn4 tsn_drain tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xms1 dn tsp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ senses the nfet follower plus the 0.17 Ib loop current, two 7.5/5 fingers as drawn
xms2 dn tsp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmc tsp_drain vbc dn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flipped follower, short l holds dn 0.2 V under vdd
xmf tsp_drain r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.17 Ib loop current of the flipped follower
xmv vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l diode, its extra vt sets the cascode drop
xmvs vbc r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.17 Ib

* phase lead for the zc copy
* each sensor's gate is fed through a triode nfet from the node that its follower's current drives, and the zc copy
* reads that node, which leads the gate by the nfet's resistance times the gate node's capacitance. the z copy
* stays on the gates, inside the loop that xcx compensates, so the lead reaches only the band-pass output, where
* the sensors' lag sets the all-pass ripple. no dc flows in the nfets, so every copy keeps its ratio
* both driven nodes are ports for the test block's copy. on the gates its 1.5 times the sensor's gate area made
* the gate lag the larger in test mode, and that fixed delay took 4.3% from the test-mode frequency at code 31
* both halves get the same lead, because unequal delays stop the halves' second harmonics cancelling (a lead on the
* nfet half alone took the dynamic range at ff_hot to 35.9 dB). the resistance does not scale with Ib as the lag
* does, so the lead is sized at code 10, and its noise reaches the zc copy unfiltered
xmleadn tsn_drain vdd tsn vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 55 kOhm at tt against the xmsn and xmzn gates on tsn, l 20 is the longest the models bin
xmleadp tsp_drain vdd tsp tsp sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 70 kOhm at tt against the xms and xmzp gates on tsp, own p-well on tsp, so its v_gs is the sensor's v_sg at every corner

* z copy, removes If from z
xmzp1 zp tsp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches xms finger for finger
xmzp2 zp tsp vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmzpc z vbc zp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ cascode, holds zp at the level of dn
xmzn1 zn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches xmsn finger for finger
xmzn2 zn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmzn3 zn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmzn4 zn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmzb zn r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cancels the 0.17 Ib in xmzp
xmznc z vz zn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode at vz holds zn near the sensor's v_gs

* zc copy, removes If from out
xmcp1 cp tsp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches xms finger for finger
xmcp2 cp tsp_drain vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcpc out vbc cp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ cascode
xmcn1 cn tsn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches xmsn finger for finger
xmcn2 cn tsn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcn3 cn tsn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcn4 cn tsn_drain vss vss sky130_fd_pr__nfet_01v8_lvt w=7.5 l=5 ad=2.175 as=2.175 pd=15.58 ps=15.58
xmcnc out vz cn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode at vz holds cn near the sensor's v_gs
xmcb out r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cancels the 0.17 Ib in xmcp

* transconductor, adds gm (v(z) - v(vz)) into f
* two pairs of 4:1 width with opposite skew (a multi-tanh doublet) keep gm flat over a wider input, which takes most
* of the third harmonic out of the band-pass; their tails of 0.8 Ib2 each give the gm of one plain pair at Ib2
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=10 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ Ib2 branch, 750 um2, gm sets f0
xmt tail ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.8 Ib2, 600 um2
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=60 l=10 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 0.8 Ib2, 600 um2
xm1a d1 z tail vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide side of the first pair, 90 um2 because an offset in either pair moves gm
xm2a f vz tail vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ narrow side
xm1b d1 z tail2 vss sky130_fd_pr__nfet_01v8_lvt w=15 l=1.5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ narrow side of the second pair
xm2b f vz tail2 vss sky130_fd_pr__nfet_01v8_lvt w=60 l=1.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ wide side
xmld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ load, l 1 for headroom at ss_cold
xmlo f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches xmld

* excess-phase compensation
* the sensors and mirrors add a delay that scales as 1/Ib, like 1/gm, so a fixed cap from z to f cancels most of it
* at every code. 4 pF brings the band-pass gain at f0 to about 1.0, which the all-pass needs, and leaves q near
* 0.96 at tt with the 90 um2 pair
xcx z f sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72 $ 4 pF, top plate on z

* vz replica, about two v_gs so the tail keeps 0.3 V
xmr1 r1 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Ib/3, also the gate of the sinks
xmr2 vz vz r1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ body at vss adds lift

.ends
