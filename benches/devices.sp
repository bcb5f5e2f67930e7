devices: v_gs of the planned devices at the currents of codes 10 and 31
.param ib10={10*0.26*iref} ib31={31*0.26*iref}

vdd vdd 0 {vdd}

* translinear loop stack, four nfet_01v8_lvt 100/1.5 over pfet_01v8 165/1.2
i1 vdd a10 {ib10}
xn1a a10 a10 y10 y10 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn1b a10 a10 y10 y10 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn1c a10 a10 y10 y10 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn1d a10 a10 y10 y10 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xp1 0 0 y10 y10 sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58
i2 vdd a31 {ib31}
xn2a a31 a31 y31 y31 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn2b a31 a31 y31 y31 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn2c a31 a31 y31 y31 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xn2d a31 a31 y31 y31 sky130_fd_pr__nfet_01v8_lvt w=100 l=1.5 ad=29 as=29 pd=200.58 ps=200.58
xp2 0 0 y31 y31 sky130_fd_pr__pfet_01v8 w=165 l=1.2 ad=47.85 as=47.85 pd=330.58 ps=330.58

* sensor and mirror devices
i3 vdd s10 {ib10}
xs1 s10 s10 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
i4 vdd s31 {ib31}
xs2 s31 s31 0 0 sky130_fd_pr__nfet_01v8_lvt w=30 l=5 ad=8.7 as=8.7 pd=60.58 ps=60.58
i5 vdd r10 {ib10}
xr1 r10 r10 0 0 sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
i6 vdd r31 {ib31}
xr2 r31 r31 0 0 sky130_fd_pr__nfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
i7 p10 0 {ib10}
xq1 p10 p10 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
i8 p31 0 {ib31}
xq2 p31 p31 vdd vdd sky130_fd_pr__pfet_01v8 w=15 l=5 ad=4.35 as=4.35 pd=30.58 ps=30.58
i9 h10 0 {0.4*ib10}
xh1 h10 h10 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
i10 h31 0 {0.4*ib31}
xh2 h31 h31 vdd vdd sky130_fd_pr__pfet_01v8 w=75 l=1 ad=21.75 as=21.75 pd=150.58 ps=150.58
i11 k10 0 {ib10}
xk1 k10 k10 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
i12 k31 0 {ib31}
xk2 k31 k31 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58

.control
op
let vgs = v(a10) - v(y10)
echo "mtl_nfet_vgs_c10 = $&vgs"
let vgs = v(a31) - v(y31)
echo "mtl_nfet_vgs_c31 = $&vgs"
echo "mtl_pfet_vsg_c10 = $&v(y10)"
echo "mtl_pfet_vsg_c31 = $&v(y31)"
echo "mtl_stack_c10 = $&v(a10)"
echo "mtl_stack_c31 = $&v(a31)"
let margin = v(vdd) - v(a31)
echo "mtl_margin_c31 = $&margin"
echo "nlvt_30_5_c10 = $&v(s10)"
echo "nlvt_30_5_c31 = $&v(s31)"
echo "nfet_15_5_c10 = $&v(r10)"
echo "nfet_15_5_c31 = $&v(r31)"
let vsg = v(vdd) - v(p10)
echo "pfet_15_5_c10 = $&vsg"
let vsg = v(vdd) - v(p31)
echo "pfet_15_5_c31 = $&vsg"
let vsg = v(vdd) - v(h10)
echo "pfet_75_1_c10 = $&vsg"
let vsg = v(vdd) - v(h31)
echo "pfet_75_1_c31 = $&vsg"
let vsg = v(vdd) - v(k10)
echo "pfet_100_0p5_c10 = $&vsg"
let vsg = v(vdd) - v(k31)
echo "pfet_100_0p5_c31 = $&vsg"
.endc
.end
