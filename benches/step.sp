step: input current step of 0.3 Ib with no source capacitance, high-pass at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.csparam ibnom={10*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0
xhp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=2 csrc=1f
isig vcmi src dc 0 pwl(0 0 20u 0 20.01u {0.3*10*klsb*iref})
vin src iin 0
vout out outd 0

.control
tran 2n 60u
let dv = 1000*(v(iin) - v(vcmi))
meas tran before find dv at=19.9u
meas tran after find dv at=59u
meas tran spike max dv from=20u to=59u
meas tran dip min dv from=20.5u to=59u
let peak_mv = spike - after
let ring_mv = after - dip
echo "iin_offset_mv = $&before"
echo "iin_peak_mv = $&peak_mv"
echo "iin_ring_mv = $&ring_mv"
meas tran at_21us find dv at=21u
meas tran at_25us find dv at=25u
.endc
.end
