powerup: supply ramp from 0 in 10 us, band-pass at codes 1, 10 and 31 against copies powered from the start
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vramp ramp 0 pwl(0 0 10u {vdd})
vsteady steady 0 {vdd}
vten ten 0 0

* ramped filters
xr1 ramp vcm_r1 src_r1 src_r1 out_r1 d_r1 ten comp_r1 rakiq_bench code=1 fsel=1
xr10 ramp vcm_r10 src_r10 src_r10 out_r10 d_r10 ten comp_r10 rakiq_bench code=10 fsel=1
xr31 ramp vcm_r31 src_r31 src_r31 out_r31 d_r31 ten comp_r31 rakiq_bench code=31 fsel=1
vout_r1 out_r1 d_r1 0
vout_r10 out_r10 d_r10 0
vout_r31 out_r31 d_r31 0

* reference filters, at their operating point from the start
xs1 steady vcm_s1 src_s1 src_s1 out_s1 d_s1 ten comp_s1 rakiq_bench code=1 fsel=1
xs10 steady vcm_s10 src_s10 src_s10 out_s10 d_s10 ten comp_s10 rakiq_bench code=10 fsel=1
xs31 steady vcm_s31 src_s31 src_s31 out_s31 d_s31 ten comp_s31 rakiq_bench code=31 fsel=1
vout_s1 out_s1 d_s1 0
vout_s10 out_s10 d_s10 0
vout_s31 out_s31 d_s31 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 2u 2.5m 0 2u
wrdata powerup_iout.txt i(vout_r1) i(vout_s1) i(vout_r10) i(vout_s10) i(vout_r31) i(vout_s31)
wrdata powerup_f.txt v(xr1.xdut.xfilter.f) v(xs1.xdut.xfilter.f) v(xr10.xdut.xfilter.f) v(xs10.xdut.xfilter.f) v(xr31.xdut.xfilter.f) v(xs31.xdut.xfilter.f)
wrdata powerup_z.txt v(xr1.xdut.xfilter.z) v(xs1.xdut.xfilter.z) v(xr10.xdut.xfilter.z) v(xs10.xdut.xfilter.z) v(xr31.xdut.xfilter.z) v(xs31.xdut.xfilter.z)
echo "ramp_end 1e-05" > params.txt
echo "codes 1 10 31" >> params.txt
.endc
.end
