testmode: oscillation start and comparator frequency against band-pass f0, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u

vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+10n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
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
tran 20n 800u 0 20n
wrdata tran_test.txt v(comp)
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
.endc
.end
