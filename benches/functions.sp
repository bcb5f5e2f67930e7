functions: ac response of all five functions at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0

* low-pass, band-pass, high-pass, band-stop, all-pass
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

* output current
vout_lp out_lp d_lp 0
vout_bp out_bp d_bp 0
vout_hp out_hp d_hp 0
vout_bs out_bs d_bs 0
vout_ap out_ap d_ap 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 10meg
wrdata ac_lp.txt i(vout_lp) i(vnorton_lp) i(vin_lp)
wrdata ac_bp.txt i(vout_bp) i(vnorton_bp) i(vin_bp)
wrdata ac_hp.txt i(vout_hp) i(vnorton_hp) i(vin_hp)
wrdata ac_bs.txt i(vout_bs) i(vnorton_bs) i(vin_bs)
wrdata ac_ap.txt i(vout_ap) i(vnorton_ap) i(vin_ap)
.endc
.end
