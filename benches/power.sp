power: filter-mode supply power of each function at the 100 kHz code, test mode off
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vten ten 0 0

* one supply for each function, the reference source is fed from it too
vdd_lp vdd_lp 0 {vdd}
vdd_bp vdd_bp 0 {vdd}
vdd_hp vdd_hp 0 {vdd}
vdd_bs vdd_bs 0 {vdd}
vdd_ap vdd_ap 0 {vdd}
xlp vdd_lp vcm_lp src_lp src_lp out_lp out_lp ten comp_lp rakiq_bench code=10 fsel=0
xbp vdd_bp vcm_bp src_bp src_bp out_bp out_bp ten comp_bp rakiq_bench code=10 fsel=1
xhp vdd_hp vcm_hp src_hp src_hp out_hp out_hp ten comp_hp rakiq_bench code=10 fsel=2
xbs vdd_bs vcm_bs src_bs src_bs out_bs out_bs ten comp_bs rakiq_bench code=10 fsel=3
xap vdd_ap vcm_ap src_ap src_ap out_ap out_ap ten comp_ap rakiq_bench code=10 fsel=4

.control
tran 50n 100u
meas tran i_lp avg i(vdd_lp) from=50u to=100u
meas tran i_bp avg i(vdd_bp) from=50u to=100u
meas tran i_hp avg i(vdd_hp) from=50u to=100u
meas tran i_bs avg i(vdd_bs) from=50u to=100u
meas tran i_ap avg i(vdd_ap) from=50u to=100u
let v = v(vdd_lp)[0]
echo "lp $&i_lp $&v" > power.txt
echo "bp $&i_bp $&v" >> power.txt
echo "hp $&i_hp $&v" >> power.txt
echo "bs $&i_bs $&v" >> power.txt
echo "ap $&i_ap $&v" >> power.txt

* branch currents of the all-pass copy, from an operating point checked against the transient
op
print i(vdd_ap)
show m : id : vds : vgs
.endc
.end
