functions: ac response of all five functions at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0

* one filter, its function selected in turn
* a mismatch sample is then one chip in all five functions, and one instance solves in a fifth of the time
* that five instances in one matrix take
.param fsel=0
xfilter vdd vcm src iin out d ten comp rakiq_bench code=10 fsel={fsel}
isig vcm norton dc 0 ac 1
vnorton norton src 0
vin src iin 0

* output current
vout out d 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

ac dec 40 1k 10meg
wrdata ac_lp.txt i(vout) i(vnorton) i(vin)

alterparam fsel=1
reset
ac dec 40 1k 10meg
wrdata ac_bp.txt i(vout) i(vnorton) i(vin)

alterparam fsel=2
reset
ac dec 40 1k 10meg
wrdata ac_hp.txt i(vout) i(vnorton) i(vin)

alterparam fsel=3
reset
ac dec 40 1k 10meg
wrdata ac_bs.txt i(vout) i(vnorton) i(vin)

alterparam fsel=4
reset
ac dec 40 1k 10meg
wrdata ac_ap.txt i(vout) i(vnorton) i(vin)
.endc
.end
