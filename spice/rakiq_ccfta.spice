* rakiq_ccfta
* translinear f-stage and transconductor of the biquad
* ib1 feeds the diode branch directly, ib2 the tail, and vz the Ib/3 replica current
.subckt rakiq_ccfta vdd vss f z out ib1 ib2 vz tsn tsp

* translinear loop
* the pfet diode's gate and drain sit at vss, so the loop sets y itself and needs no driver
* both pfets sit in one n-well at y. a follower whose well stays still while its source moves has a steeper
* slope than one whose well moves with it, and that brings the pfet's slope to the nfet's, so If against v(f)
* stays odd and the band-pass loses most of its second harmonic
xmn1 ib1 ib1 y y sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58 $ quad, 150 um2, deep n-well, weak inversion at code 31
xmp1 vss vss y y sky130_fd_pr__pfet_01v8 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ quad, 150 um2, short l for headroom
xmn2 dn ib1 f f sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58 $ matches xmn1
xmp2 tsn vss f y sky130_fd_pr__pfet_01v8 w=300 l=0.5 ad=87 as=87 pd=600.58 ps=600.58 $ matches xmp1 and shares its n-well

* follower current sensors
xmsn tsn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ senses the pfet follower, 75 um2 keeps its pole near 10 f0
xms dn tsp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ senses the nfet follower plus the 0.17 Ib loop current
xmc tsp vbc dn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ flipped follower, short l holds dn 0.2 V under vdd
xmf tsp r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.17 Ib loop current of the flipped follower
xmv vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long l diode, its extra vt sets the cascode drop
xmvs vbc r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 0.17 Ib

* z copy, removes If from z
xmzp zp tsp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xms
xmzpc z vbc zp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ cascode, holds zp at the level of dn
xmzn zn tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xmsn
xmzb zn r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cancels the 0.17 Ib in xmzp
xmznc z vz zn vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ cascode at vz holds zn near the sensor's v_gs

* zc copy, removes If from out
xmcp cp tsp vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xms
xmcpc out vbc cp vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ cascode
xmcn out tsn vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ matches xmsn, out is a diode node so no cascode
xmcb out r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ cancels the 0.17 Ib in xmcp

* transconductor, adds gm (v(z) - v(vz)) into f
* two pairs of 4:1 width with opposite skew (a multi-tanh doublet) keep gm flat over a wider input, which takes most
* of the third harmonic out of the band-pass; their tails of 0.8 Ib2 each give the gm of one plain pair at Ib2
xmb2 ib2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=37.5 l=5 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ Ib2 branch, 187 um2
xmt tail ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.8 Ib2, 150 um2
xmt2 tail2 ib2 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 0.8 Ib2, 150 um2
xm1a d1 z tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide side of the first pair
xm2a f vz tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow side, offsets are taken up by the loop
xm1b d1 z tail2 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ narrow side of the second pair
xm2b f vz tail2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide side
xmld d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ load, l 1 for headroom at ss_cold
xmlo f d1 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ matches xmld

* excess-phase compensation
* the sensors and mirrors add a delay that scales as 1/Ib, like 1/gm, so a fixed cap from z to f cancels it at every
* code: it restores the band-pass peak gain to 1 and the notch depth
xcx z f sky130_fd_pr__cap_mim_m3_1 w=35.21 l=35.21 $ 2.5 pF, top plate on z

* vz replica, about two v_gs so the tail keeps 0.3 V
xmr1 r1 r1 vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ Ib/3, also the gate of the sinks
xmr2 vz vz r1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ body at vss adds lift

* wire loads
cwy y vss 2f
cwdn dn vss 2f
cwtsn tsn vss 10f
cwtsp tsp vss 10f
cwvbc vbc vss 10f
cwr1 r1 vss 10f
cwzp zp vss 2f
cwzn zn vss 2f
cwcp cp vss 2f
cwtail tail vss 2f
cwtail2 tail2 vss 2f
cwd1 d1 vss 2f
.ends
