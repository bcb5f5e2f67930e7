notch: band-stop depth at the 100 kHz code, searched around the band-pass f0
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbs vdd vcm_bs src_bs iin_bs out_bs d_bs ten comp_bs rakiq_bench code=10 fsel=3
xbp vdd vcm_bp src_bp iin_bp out_bp d_bp ten comp_bp rakiq_bench code=10 fsel=1
isig_bs vcm_bs norton_bs dc 0 ac 1
vnorton_bs norton_bs src_bs 0
isig_bp vcm_bp norton_bp dc 0 ac 1
vnorton_bp norton_bp src_bp 0
vin_bs src_bs iin_bs 0
vin_bp src_bp iin_bp 0
vout_bs out_bs d_bs 0
vout_bp out_bp d_bp 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 80 1k 10meg
wrdata ac_bs.txt i(vout_bs) i(vnorton_bs) i(vin_bs)
wrdata ac_bp.txt i(vout_bp) i(vnorton_bp) i(vin_bp)
.endc
.end
