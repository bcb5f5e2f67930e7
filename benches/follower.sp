follower: electrode-to-port response and port second harmonic of the input follower, high-pass at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param tone=100k

* the follower biased by the DAC, its ports metered into the core's own nodes
* pins and sources follow rakiq_bench; the core, test block and capacitors are the filter's
.subckt follower_case vdd vcmi srcp iinp p1 p2 p3 f z out code=10 fsel=2 csrc=50p
vcm vcmi 0 {vcm}
rvcm vcmi vcmp 10k
rsrc srcp vcmi 1meg
csrc srcp vcmi {csrc}

iref vdd irefs {iref}
rref irefs irefb 100meg
cblock irefb 0 1
cref irefs vdd 1p
vref_pin irefs irefp 0

ec0 c0s 0 vdd 0 {floor(code/1)-2*floor(code/2)}
ec1 c1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ec2 c2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ec3 c3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ec4 c4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ef0 f0s 0 vdd 0 {floor(fsel/1)-2*floor(fsel/2)}
ef1 f1s 0 vdd 0 {floor(fsel/2)-2*floor(fsel/4)}
ef2 f2s 0 vdd 0 {floor(fsel/4)-2*floor(fsel/8)}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rten 0 ten 1k

xdac vdd 0 irefp c0 c1 c2 c3 c4 ten ib1 ib2 vz ibf ibt out rakiq_dac
xfollower vdd 0 iinp vcmp ibf f0 f1 f2 ten p1 p2 p3 iinp rakiq_follower
xcore vdd 0 f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta
xtest vdd 0 f z vz ibt ten tsn_drain tsp_drain comp rakiq_test
xcaps f z 0 rakiq_caps
xload out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccomp comp 0 25f

* wire loads of rakiq_filter
cwf f 0 20f
cwz z 0 20f
cwout out 0 20f
cwvz vz 0 20f
cwib1 ib1 0 20f
cwib2 ib2 0 20f
cwibf ibf 0 20f
cwibt ibt 0 20f
cwtsn tsn_drain 0 20f
cwtsp tsp_drain 0 20f
.ends

vdd vdd 0 {vdd}

* with the 50 pF source
xsource vdd vcm_s src_s iin_s p1_s p2_s p3_s f_s z_s out_s follower_case code=10 fsel=2 csrc=50p
vout_s1 p1_s f_s 0
vout_s2 p2_s z_s 0
vout_s3 p3_s out_s 0
isig_s vcm_s norton_s dc 0 ac 1 sin(0 {0.46*10*klsb*iref} {tone})
vnorton_s norton_s src_s 0
vin_s src_s iin_s 0

* copy chain alone, no source capacitance
xbare vdd vcm_b src_b iin_b p1_b p2_b p3_b f_b z_b out_b follower_case code=10 fsel=2 csrc=1f
vout_b1 p1_b f_b 0
vout_b2 p2_b z_b 0
vout_b3 p3_b out_b 0
isig_b vcm_b norton_b dc 0 ac 1 sin(0 {0.46*10*klsb*iref} {tone})
vnorton_b norton_b src_b 0
vin_b src_b iin_b 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save i(vnorton_s) i(vin_s) i(vout_s1) i(vout_s2) i(vout_s3) i(vout_b1) i(vout_b2) i(vout_b3)
ac dec 40 1k 10meg
wrdata ac_p1.txt i(vout_s1) i(vnorton_s) i(vin_s)
wrdata ac_p2.txt i(vout_s2) i(vnorton_s) i(vin_s)
wrdata ac_p3.txt i(vout_s3) i(vnorton_s) i(vin_s)

* ten periods to settle, four coherent periods kept
tran 5n 140u 100u 5n
linearize i(vout_s1) i(vout_s2) i(vout_s3) i(vout_b1) i(vout_b2) i(vout_b3)
wrdata tran_source.txt i(vout_s1) i(vout_s2) i(vout_s3)
wrdata tran_bare.txt i(vout_b1) i(vout_b2) i(vout_b3)
echo "tone_hz 100000" > params.txt
echo "periods 4" >> params.txt
.endc
.end
