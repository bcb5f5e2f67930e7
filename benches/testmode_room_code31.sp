testmode_room_code31: room by which z's oscillation passes vz, the comparator's reference, at code 31
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u

* test_en rises with a 2 ns edge through the bench's 1 kOhm out of a filter-mode run with no signal
vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+2n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=31 fsel=1
isig vcmi src dc 0
vin src iin 0
vout out outd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* 25 periods at ss_cold, 239 kHz, and the last 9.5 of them for the room
tran 10n 110u 0 10n
wrdata tran_room.txt v(comp) v(xbp.xdut.xfilter.z) v(xbp.xdut.xfilter.vz)
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
echo "window_s 4e-05" >> params.txt
.endc
.end
