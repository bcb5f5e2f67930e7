testmode_code1: comparator frequency against band-pass f0 at code 1
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u

vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+10n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=1 fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 10meg
wrdata ac_bp.txt i(vout) i(vnorton) i(vin)
* about 23 periods at ss_cold and 500 steps a period, since the period settles within 2% in the first one
tran 200n 2.5m 0 200n
wrdata tran_test.txt v(comp)
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
.endc
.end
