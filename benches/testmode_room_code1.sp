testmode_room_code1: room by which z's oscillation passes vz, the comparator's reference, at code 1
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u

* test_en rises with a 2 ns edge through the bench's 1 kOhm out of a filter-mode run with no signal
vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+2n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=1 fsel=1
isig vcmi src dc 0
vin src iin 0
vout out outd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* 25 periods at ss_cold, 9.1 kHz, and the last 9 of them for the room
tran 200n 2.75m 0 200n
wrdata tran_room.txt v(comp) v(xbp.xdut.xfilter.z) v(xbp.xdut.xfilter.vz)
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
echo "window_s 1e-03" >> params.txt
.endc
.end
