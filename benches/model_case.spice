* model_case
* the filter without C1 and C2 for the model's block runs, with its ports metered into f, z and out
* pins and sources follow rakiq_bench
.subckt model_case vdd vcmi srcp iinp f z out code=10 fsel=1 csrc=50p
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
vport1 p1 f 0
vport2 p2 z 0
vport3 p3 out 0
xcore vdd 0 f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta
xtest vdd 0 f z vz ibt ten tsn_drain tsp_drain comp rakiq_test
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

* a copy whose f, z and out follow the running filter's at dc through the hold nodes, and are held there at ac
.subckt model_held vdd f_a z_a out_a hold_f hold_z hold_out f z out fsel=1
xb vdd vcm src iin f z out model_case code={code} fsel={fsel}
isig vcm norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
ehold_f hold_f 0 f_a 0 1
ehold_z hold_z 0 z_a 0 1
ehold_out hold_out 0 out_a 0 1
.ends
