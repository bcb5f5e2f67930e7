core: band-pass second harmonic of the ccfta core alone, ideal port current into f at f0, 0.46 Ib peak
.include spice/rakiq_top.spice
* I_LSB over iref in the DAC
.param klsb = 0.26
.param code = 10
.param fraction = 0.46
.csparam ibnom = {code*klsb*iref}
.csparam fraction = {fraction}

vdd vdd 0 {vdd}
iref vdd irefp {iref}
* code 10 (01010), test mode off
vlow c0 0 0
vbit1 c1 0 {vdd}
vbit3 c3 0 {vdd}
vten ten 0 0
xdac vdd 0 irefp c0 c1 c0 c3 c0 ten ib1 ib2 vz ibf ibt out rakiq_dac
xcore vdd 0 f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta
xtest vdd 0 f z vz ibt ten tsn_drain tsp_drain comp rakiq_test
xcaps f z 0 rakiq_caps
ccomp comp 0 25f

* the follower is absent, so its bias line sinks into a fixed level
vibf ibf 0 0.6

* port 1, an ideal current into f
isig 0 port dc 0 ac 1 sin(0 0 100k)
vnorton port pin 0
vin pin f 0

* output into the diode of the next stage
vout out outd 0
xload outd outd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads of the top nets
cwf f 0 20f
cwz z 0 20f
cwout out 0 20f
cwvz vz 0 20f
cwib1 ib1 0 20f
cwib2 ib2 0 20f
cwibt ibt 0 20f
cwtsn tsn_drain 0 20f
cwtsp tsp_drain 0 20f

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 10meg
wrdata ac_core.txt i(vout) i(vnorton) i(vin)
let mag = abs(i(vout)/i(vnorton))
let edge = vecmax(mag)/sqrt(2)
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
let f0 = sqrt(f_low*f_high)

* ten periods to settle and four kept
let period = 1/f0
let tstep = period/400
let tstop = 14*period
let tstart = 10*period
let amp = fraction*ibnom
set tone = "$&f0"
set amp = "$&amp"
set tstep = "$&tstep"
set tstop = "$&tstop"
set tstart = "$&tstart"
alter @isig[sin] = [ 0 $amp $tone ]
tran $tstep $tstop $tstart $tstep
linearize i(vout)
wrdata tran_core.txt i(vout)
echo "tone_hz $tone" > params.txt
echo "periods 4" >> params.txt
echo "amplitude $amp" >> params.txt
.endc
.end
