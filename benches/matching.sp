matching: copy gains of the follower and core from dc increments at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.csparam delta={0.1*10*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0

* the five filters stand exactly as in the functions bench, so each sample draws the same mismatch there
xlp vdd vcm_lp src_lp iin_lp out_lp d_lp ten comp_lp rakiq_bench code=10 fsel=0
xbp vdd vcm_bp src_bp iin_bp out_bp d_bp ten comp_bp rakiq_bench code=10 fsel=1
xhp vdd vcm_hp src_hp iin_hp out_hp d_hp ten comp_hp rakiq_bench code=10 fsel=2
xbs vdd vcm_bs src_bs iin_bs out_bs d_bs ten comp_bs rakiq_bench code=10 fsel=3
xap vdd vcm_ap src_ap iin_ap out_ap d_ap ten comp_ap rakiq_bench code=10 fsel=4
isig_lp vcm_lp norton_lp dc 0 ac 1
vnorton_lp norton_lp src_lp 0
isig_bp vcm_bp norton_bp dc 0 ac 1
vnorton_bp norton_bp src_bp 0
isig_hp vcm_hp norton_hp dc 0 ac 1
vnorton_hp norton_hp src_hp 0
isig_bs vcm_bs norton_bs dc 0 ac 1
vnorton_bs norton_bs src_bs 0
isig_ap vcm_ap norton_ap dc 0 ac 1
vnorton_ap norton_ap src_ap 0
vin_lp src_lp iin_lp 0
vin_bp src_bp iin_bp 0
vin_hp src_hp iin_hp 0
vin_bs src_bs iin_bs 0
vin_ap src_ap iin_ap 0
vout_lp out_lp d_lp 0
vout_bp out_bp d_bp 0
vout_hp out_hp d_hp 0
vout_bs out_bs d_bs 0
vout_ap out_ap d_ap 0

* core alone on the dac at code 10, z held at the replica level and out at the diode's level, so the current
* stepped into f is If and the terminal currents of z and out are its two copies
iref_core vdd iref_core {iref}
xdac_core vdd 0 iref_core 0 vdd 0 vdd 0 0 ib1_core ib2_core vz_core bias_core bias_core out_hold rakiq_dac
vbias_core bias_core 0 0.6
xcore vdd 0 f_core z_core out_core ib1_core ib2_core vz_core tsn_core tsp_core rakiq_ccfta
ez_core z_hold 0 vz_core 0 1
vz_core z_hold z_core 0
vout_hold out_hold 0 0.5
vout_core out_hold out_core 0
if_core 0 f_core dc 0

.control
option numdgt=8

* dc increments at plus and minus 0.1 Ib, so the second-order terms cancel. the first point is read back
* from its own plot after the second op
let step = delta
alter isig_lp dc = $&step
alter isig_hp dc = $&step
alter isig_bs dc = $&step
alter isig_ap dc = $&step
alter if_core dc = $&step
op
let pin_lp_up = i(vin_lp)
let pin_hp_up = i(vin_hp)
let pin_bs_up = i(vin_bs)
let pin_ap_up = i(vin_ap)
let diode_lp_up = @m.xlp.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_hp_up = @m.xhp.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_bs_up = @m.xbs.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_ap_up = @m.xap.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_hp_up = @m.xhp.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p2_hp_up = @m.xhp.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_hp_up = @m.xhp.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let p2_lp_up = @m.xlp.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_bs_up = @m.xbs.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_bs_up = @m.xbs.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_ap_up = @m.xap.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let extra_ap_up = @m.xap.xdut.xfilter.xfollower.xcopy_extra.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_ap_up = @m.xap.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let out_lp_up = i(vout_lp)
let out_hp_up = i(vout_hp)
let z_core_up = i(vz_core)
let zc_core_up = i(vout_core)
let offset_lp_up = 1000*(v(iin_lp) - v(vcm_lp))
let offset_bp_up = 1000*(v(iin_bp) - v(vcm_bp))
let offset_hp_up = 1000*(v(iin_hp) - v(vcm_hp))
let offset_bs_up = 1000*(v(iin_bs) - v(vcm_bs))
let offset_ap_up = 1000*(v(iin_ap) - v(vcm_ap))

let step = -delta
alter isig_lp dc = $&step
alter isig_hp dc = $&step
alter isig_bs dc = $&step
alter isig_ap dc = $&step
alter if_core dc = $&step
op
let pin_lp = op1.pin_lp_up - i(vin_lp)
let pin_hp = op1.pin_hp_up - i(vin_hp)
let pin_bs = op1.pin_bs_up - i(vin_bs)
let pin_ap = op1.pin_ap_up - i(vin_ap)
let diode_lp = op1.diode_lp_up - @m.xlp.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_hp = op1.diode_hp_up - @m.xhp.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_bs = op1.diode_bs_up - @m.xbs.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let diode_ap = op1.diode_ap_up - @m.xap.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_hp = op1.p1_hp_up - @m.xhp.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p2_hp = op1.p2_hp_up - @m.xhp.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_hp = op1.p3_hp_up - @m.xhp.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let p2_lp = op1.p2_lp_up - @m.xlp.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_bs = op1.p1_bs_up - @m.xbs.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_bs = op1.p3_bs_up - @m.xbs.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let p1_ap = op1.p1_ap_up - @m.xap.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let extra_ap = op1.extra_ap_up - @m.xap.xdut.xfilter.xfollower.xcopy_extra.msky130_fd_pr__nfet_01v8_lvt[id]
let p3_ap = op1.p3_ap_up - @m.xap.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let out_lp = op1.out_lp_up - i(vout_lp)
let out_hp = op1.out_hp_up - i(vout_hp)
let z_core = op1.z_core_up - i(vz_core)
let zc_core = op1.zc_core_up - i(vout_core)
let offset_lp = op1.offset_lp_up/2 + 500*(v(iin_lp) - v(vcm_lp))
let offset_bp = op1.offset_bp_up/2 + 500*(v(iin_bp) - v(vcm_bp))
let offset_hp = op1.offset_hp_up/2 + 500*(v(iin_hp) - v(vcm_hp))
let offset_bs = op1.offset_bs_up/2 + 500*(v(iin_bs) - v(vcm_bs))
let offset_ap = op1.offset_ap_up/2 + 500*(v(iin_ap) - v(vcm_ap))

* the pfet mirror's output falls as the input rises, hence the sign of m
let dpin = pin_hp
let ddiode = diode_hp
let m = -100*(ddiode/dpin + 1)
let a1 = 100*(p1_hp/ddiode - 1)
let a2 = 100*(p2_hp/ddiode - 1)
let a3 = 100*(p3_hp/ddiode - 1)
let e = -100*out_hp/ddiode
echo "m_pct = $&m"
echo "a1_pct = $&a1"
echo "a2_pct = $&a2"
echo "a3_pct = $&a3"
echo "e_pct = $&e"

let ddiode = diode_ap
let ap_m = -100*(ddiode/pin_ap + 1)
let d = 100*((p1_ap + extra_ap)/(2*ddiode) - 1)
let ap_a3 = 100*(p3_ap/ddiode - 1)
echo "d_pct = $&d"
echo "ap_m_pct = $&ap_m"
echo "ap_a3_pct = $&ap_a3"

let ddiode = diode_bs
let bs_m = -100*(ddiode/pin_bs + 1)
let bs_a1 = 100*(p1_bs/ddiode - 1)
let bs_a3 = 100*(p3_bs/ddiode - 1)
echo "bs_m_pct = $&bs_m"
echo "bs_a1_pct = $&bs_a1"
echo "bs_a3_pct = $&bs_a3"

* low-pass at dc: the z copy takes port 2's current as If and the zc copy hands kzc/kz of it to out
let ddiode = diode_lp
let lp_m = -100*(ddiode/pin_lp + 1)
let lp_a2 = 100*(p2_lp/ddiode - 1)
let lp_ratio = 100*(out_lp/p2_lp - 1)
echo "lp_m_pct = $&lp_m"
echo "lp_a2_pct = $&lp_a2"
echo "lp_kzc_kz_pct = $&lp_ratio"

let dif = 2*delta
let kz = 100*(z_core/dif - 1)
let c = 100*(zc_core/dif - 1)
let ratio = 100*(zc_core/z_core - 1)
echo "kz_pct = $&kz"
echo "c_pct = $&c"
echo "kzc_kz_pct = $&ratio"

* input level, the mean of the two points
echo "iin_offset_mv = $&offset_hp"
echo "lp_iin_offset_mv = $&offset_lp"
echo "bp_iin_offset_mv = $&offset_bp"
echo "bs_iin_offset_mv = $&offset_bs"
echo "ap_iin_offset_mv = $&offset_ap"
.endc
.end
