span: band-pass f0 at the lowest and highest codes
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xlow vdd vcm_low src_low iin_low out_low d_low ten comp_low rakiq_bench code=1 fsel=1
xhigh vdd vcm_high src_high iin_high out_high d_high ten comp_high rakiq_bench code=31 fsel=1
isig_low vcm_low norton_low dc 0 ac 1
vnorton_low norton_low src_low 0
isig_high vcm_high norton_high dc 0 ac 1
vnorton_high norton_high src_high 0
vin_low src_low iin_low 0
vin_high src_high iin_high 0
vout_low out_low d_low 0
vout_high out_high d_high 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 100 10meg
wrdata ac_code1.txt i(vout_low) i(vnorton_low) i(vin_low)
wrdata ac_code31.txt i(vout_high) i(vnorton_high) i(vin_high)
.endc
.end
