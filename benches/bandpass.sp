bandpass: band-pass f0 and q at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi src dc 0 ac 1
vin src iin 0
vout out outd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 10meg
wrdata ac_bp.txt i(vout) i(vin)

* the capacitors as the netlist gives them at this corner and sample
let c1_pf = 1e12*(@c.xbp.xdut.xfilter.xcaps.xc1_1.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_2.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_3.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_4.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_5.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_6.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_7.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_8.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_9.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_10.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_11.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_12.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_13.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_14.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_15.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc1_16.c1[capacitance])
let c2_pf = 1e12*(@c.xbp.xdut.xfilter.xcaps.xc2_1.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc2_2.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc2_3.c1[capacitance]+@c.xbp.xdut.xfilter.xcaps.xc2_4.c1[capacitance])
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
.endc
.end
