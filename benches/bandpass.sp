bandpass: band-pass f0 and q at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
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

* the capacitors as the netlist gives them at this corner and sample
let c1_pf = 0
foreach unit 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let c1_pf = c1_pf + 1e12*@c.xbp.xdut.xfilter.xcaps.xc1_{$unit}.c1[capacitance]
end
let c2_pf = 0
foreach unit 1 2 3 4
  let c2_pf = c2_pf + 1e12*@c.xbp.xdut.xfilter.xcaps.xc2_{$unit}.c1[capacitance]
end
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"

* current delivered into the reference pin
op
let iref_pin_na = 1e9*i(v.xbp.vref_pin)
echo "iref_pin_na = $&iref_pin_na"
.endc
.end
