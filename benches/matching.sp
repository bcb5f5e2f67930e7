matching: copy gains of the follower and core from dc increments at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.csparam delta={0.1*10*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0

* the filter stands as in the functions bench and steps through the same functions, so each sample is the
* same chip there
.param fsel=0
xfilter vdd vcm src iin out d ten comp rakiq_bench code=10 fsel={fsel}
isig vcm norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out d 0

* core alone on the dac at code 10, z held at the replica level and out at the diode's level, so the current
* stepped into f is If and the terminal currents of z and out are its two copies
iref_core vdd iref_core {iref}
xdac_core vdd 0 iref_core 0 vdd 0 vdd 0 0 ib1_core ib2_core vz_core bias_core bias_core out_hold rakiq_dac
vbias_core bias_core 0 0.6
xcore vdd 0 f_core z_core out_core ib1_core ib2_core vz_core tsn_core tsp_core tsn_drain_core tsp_drain_core rakiq_ccfta
ez_core z_hold 0 vz_core 0 1
vz_core z_hold z_core 0
vout_hold out_hold 0 0.5
vout_core out_hold out_core 0
if_core 0 f_core dc 0

.control
option numdgt=8

* dc increments at plus and minus 0.1 Ib, so the second-order terms cancel. each point's readings are kept in
* variables, which outlive the plot that each op starts
let step = delta
let dif = 2*delta

* low-pass at dc: the z copy takes port 2's current as If and the zc copy hands kzc/kz of it to out
alterparam fsel=0
reset
alter isig dc = $&step
op
let pin = i(vin)
let diode = @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p2 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = i(vout)
let offset = 1000*(v(iin) - v(vcm))
set pin_up = $&pin
set diode_up = $&diode
set p2_up = $&p2
set out_up = $&iout
set offset_up = $&offset
alter isig dc = -$&step
op
let pin = $pin_up - i(vin)
let diode = $diode_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p2 = $p2_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = $out_up - i(vout)
let lp_m = -100*(diode/pin + 1)
let lp_a2 = 100*(p2/diode - 1)
let lp_ratio = 100*(iout/p2 - 1)
let offset = $offset_up/2 + 500*(v(iin) - v(vcm))
echo "lp_m_pct = $&lp_m"
echo "lp_a2_pct = $&lp_a2"
echo "lp_kzc_kz_pct = $&lp_ratio"
echo "iin_offset_mv = $&offset"

* high-pass: every unit port against the diode, and e as the output at dc
* the pfet mirror's output falls as the input rises, hence the sign of m
alterparam fsel=2
reset
alter isig dc = $&step
op
let pin = i(vin)
let diode = @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p2 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = i(vout)
set pin_up = $&pin
set diode_up = $&diode
set p1_up = $&p1
set p2_up = $&p2
set p3_up = $&p3
set out_up = $&iout
alter isig dc = -$&step
op
let pin = $pin_up - i(vin)
let diode = $diode_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = $p1_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p2 = $p2_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p2.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = $p3_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let iout = $out_up - i(vout)
let m = -100*(diode/pin + 1)
let a1 = 100*(p1/diode - 1)
let a2 = 100*(p2/diode - 1)
let a3 = 100*(p3/diode - 1)
let e = -100*iout/diode
let a3_a2 = a3 - a2
echo "m_pct = $&m"
echo "a1_pct = $&a1"
echo "a2_pct = $&a2"
echo "a3_pct = $&a3"
echo "e_pct = $&e"
echo "a3_a2_pct = $&a3_a2"

* band-stop: port 1 and port 3
alterparam fsel=3
reset
alter isig dc = $&step
op
let pin = i(vin)
let diode = @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
set pin_up = $&pin
set diode_up = $&diode
set p1_up = $&p1
set p3_up = $&p3
alter isig dc = -$&step
op
let pin = $pin_up - i(vin)
let diode = $diode_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = $p1_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = $p3_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let bs_m = -100*(diode/pin + 1)
let bs_a1 = 100*(p1/diode - 1)
let bs_a3 = 100*(p3/diode - 1)
echo "bs_m_pct = $&bs_m"
echo "bs_a1_pct = $&bs_a1"
echo "bs_a3_pct = $&bs_a3"

* all-pass: the doubled port 1 against twice the diode, and the core alone
alterparam fsel=4
reset
alter isig dc = $&step
alter if_core dc = $&step
op
let pin = i(vin)
let diode = @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let extra = @m.xfilter.xdut.xfilter.xfollower.xcopy_extra.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let z = i(vz_core)
let zc = i(vout_core)
set pin_up = $&pin
set diode_up = $&diode
set p1_up = $&p1
set extra_up = $&extra
set p3_up = $&p3
set z_up = $&z
set zc_up = $&zc
alter isig dc = -$&step
alter if_core dc = -$&step
op
let pin = $pin_up - i(vin)
let diode = $diode_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_diode.msky130_fd_pr__nfet_01v8_lvt[id]
let p1 = $p1_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p1.msky130_fd_pr__nfet_01v8_lvt[id]
let extra = $extra_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_extra.msky130_fd_pr__nfet_01v8_lvt[id]
let p3 = $p3_up - @m.xfilter.xdut.xfilter.xfollower.xcopy_p3.msky130_fd_pr__nfet_01v8_lvt[id]
let z = $z_up - i(vz_core)
let zc = $zc_up - i(vout_core)
let ap_m = -100*(diode/pin + 1)
let d = 100*((p1 + extra)/(2*diode) - 1)
let ap_a3 = 100*(p3/diode - 1)
let kz = 100*(z/dif - 1)
let c = 100*(zc/dif - 1)
let ratio = 100*(zc/z - 1)
echo "d_pct = $&d"
echo "ap_m_pct = $&ap_m"
echo "ap_a3_pct = $&ap_a3"
echo "kz_pct = $&kz"
echo "c_pct = $&c"
echo "kzc_kz_pct = $&ratio"
.endc
.end
