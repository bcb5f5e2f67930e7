model_curves: large-signal block runs and levels for the Verilog-A model, 100 kHz code
.include spice/rakiq_top.spice
.param klsb = 0.26
.param code = 10
* the follower copies' quiescent current, the code's nominal Ib
.csparam ibq = {code*klsb*iref}
.include benches/model_case.spice

vdd vdd 0 {vdd}

* the band-pass filter as it runs, which the copies follow at dc
xa vdd vcm_a src_a iin_a f_a z_a out_a model_case code={code} fsel=1
xcaps f_a z_a 0 rakiq_caps
vload out_a load_a 0
xload load_a load_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* f carries a 20 mV sine at the fitting frequency, for the f-stage's harmonics in the zc copy's current
xf vdd f_a z_a out_a hf_f hz_f ho_f f_f z_f out_f model_held fsel=1
vdrive_ff f_f hf_f dc 0 sin(0 20m 100k 10u)
vdrive_fz z_f hz_f 0
vdrive_fo out_f ho_f 0

* z is swept across the transconductor's range at 10 kV per second, slowly enough for its current to follow
* the dc curve
xz vdd f_a z_a out_a hf_z hz_z ho_z f_z z_z out_z model_held fsel=1
vdrive_zf f_z hf_z 0
vdrive_zz z_z hz_z dc 0 pwl(0 0 10u 0 14u -0.22 58u 0.22)
vdrive_zo out_z ho_z 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option klu
tran 50n 60u

* levels at the operating point, the transient's first point, and the capacitors at this corner
let vout_dc = v(out_a)[0]
let iout_dc = i(vload)[0]
echo "vout_dc $&vout_dc" > levels.txt
echo "iout_dc $&iout_dc" >> levels.txt
echo "ibq $&ibq" >> levels.txt
let c1 = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let c1 = c1 + @c.xcaps.xc1_{$unit}.c1[capacitance]
end
let c2 = 0
foreach unit 1 2 3 4
  let c2 = c2 + @c.xcaps.xc2_{$unit}.c1[capacitance]
end
echo "c1 $&c1" >> levels.txt
echo "c2 $&c2" >> levels.txt

linearize v(z_z) v(hz_z) i(vdrive_zf) i(vdrive_fo)
wrdata sweep.txt v(z_z,hz_z) i(vdrive_zf)
wrdata sine.txt i(vdrive_fo)
.endc
.end
