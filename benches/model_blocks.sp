model_blocks: ac block runs that give the Verilog-A model its parameters, 100 kHz code
.include spice/rakiq_top.spice
.param klsb = 0.26
.param code = 10
.include benches/model_case.spice

vdd vdd 0 {vdd}

* the band-pass filter as it runs, which the copies follow at dc
xa vdd vcm_a src_a iin_a f_a z_a out_a model_case code={code} fsel=1
xcaps f_a z_a 0 rakiq_caps
vload out_a load_a 0
xload load_a load_a 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* electrode source on: band-pass, low-pass and all-pass ports
xbp vdd f_a z_a out_a hf_bp hz_bp ho_bp hf_bp hz_bp ho_bp model_held fsel=1
xlp vdd f_a z_a out_a hf_lp hz_lp ho_lp hf_lp hz_lp ho_lp model_held fsel=0
xap vdd f_a z_a out_a hf_ap hz_ap ho_ap hf_ap hz_ap ho_ap model_held fsel=4

* one node driven in each copy, the source off: node admittances and copy gains of the band-pass filter
xf vdd f_a z_a out_a hf_f hz_f ho_f f_f z_f out_f model_held fsel=1
vdrive_ff f_f hf_f dc 0 ac 1
vdrive_fz z_f hz_f 0
vdrive_fo out_f ho_f 0
xz vdd f_a z_a out_a hf_z hz_z ho_z f_z z_z out_z model_held fsel=1
vdrive_zf f_z hf_z 0
vdrive_zz z_z hz_z dc 0 ac 1
vdrive_zo out_z ho_z 0
xo vdd f_a z_a out_a hf_o hz_o ho_o f_o z_o out_o model_held fsel=1
vdrive_of f_o hf_o 0
vdrive_oz z_o hz_o 0
vdrive_oo out_o ho_o dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option klu

alter @i.xf.isig[acmag] = 0
alter @i.xz.isig[acmag] = 0
alter @i.xo.isig[acmag] = 0
ac dec 20 1k 1meg
wrdata follower_bp.txt v(xbp.iin) i(v.xbp.vnorton) i(v.xbp.vin) i(v.xbp.xb.vport1) i(v.xbp.xb.vport2) i(v.xbp.xb.vport3)
wrdata follower_lp.txt v(xlp.iin) i(v.xlp.vnorton) i(v.xlp.vin) i(v.xlp.xb.vport1) i(v.xlp.xb.vport2) i(v.xlp.xb.vport3)
wrdata follower_ap.txt v(xap.iin) i(v.xap.vnorton) i(v.xap.vin) i(v.xap.xb.vport1) i(v.xap.xb.vport2) i(v.xap.xb.vport3)
wrdata drive_f.txt i(vdrive_ff) i(vdrive_fz) i(vdrive_fo)
wrdata drive_z.txt i(vdrive_zf) i(vdrive_zz) i(vdrive_zo)
wrdata drive_out.txt i(vdrive_of) i(vdrive_oz) i(vdrive_oo)
.endc
.end
