input_level: iin against vcm at the operating point with no source capacitance, high-pass at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xhp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=2 csrc=1f
isig vcmi src dc 0
vin src iin 0
vout out outd 0

* the step bench's level before its step, from the operating point alone, so 30 samples stay short
.control
op
let level = 1000*(v(iin) - v(vcmi))
echo "iin_offset_mv = $&level"
.endc
.end
