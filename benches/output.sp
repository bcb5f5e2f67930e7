output: bias current, dc compliance and output impedance of iout, band-pass at the 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src src out outd ten comp rakiq_bench code=10 fsel=1
vout out outd 0

* the source that holds iout, in parallel with the bench's diode, is first left off through 1 TOhm
rhold outd hold 1e12
vhold hold 0 dc 0 ac 1

* the ac run holds iout at the diode's own level, so it sees the operating point of normal use
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
op
let level = v(outd)
let bias = i(vout)
echo "diode_v $&level" > params.txt
echo "bias_a $&bias" >> params.txt
set level = "$&level"
let supply = v(vdd)
set supply = "$&supply"
alter rhold = 1
alter vhold dc = $level
ac dec 20 100 10meg
wrdata zout.txt v(outd) i(vout)
dc vhold 0 $supply 0.05
wrdata iout_dc.txt i(vout)
.endc
.end
