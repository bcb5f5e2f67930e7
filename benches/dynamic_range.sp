dynamic_range: band-pass noise from 1 kHz to 1 MHz and the 1%-THD input at f0, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10
.csparam ibnom={code*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel=1
isig vcmi norton dc 0 ac 1 sin(0 0 100k)
vnorton norton src 0
vin src iin 0
vout out outd 0

* output current as a voltage for .noise, 1 V per A
hnoise nout 0 vout 1

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set ib = "$&ibnom"
ac dec 40 1k 10meg
wrdata ac_bp.txt i(vout) i(vnorton) i(vin)
* f0 as the geometric centre of the -3 dB points, which a coarse sweep still finds
let mag = abs(i(vout)/i(vnorton))
let edge = vecmax(mag)/sqrt(2)
meas ac f_low when mag=edge rise=1
meas ac f_high when mag=edge fall=1
let f0 = sqrt(f_low*f_high)

* output noise spectrum, then the per-device integrated noise for the summary
noise v(nout) isig dec 20 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
noise v(nout) isig dec 20 1k 1meg 1000
print all > noise_devices.txt
setplot ac1

* amplitude steps at f0, ten periods to settle and four kept
set tone = "$&f0"
let period = 1/f0
let tstep = period/400
set tstep = "$&tstep"
let tstop = 14*period
set tstop = "$&tstop"
let tstart = 10*period
set tstart = "$&tstart"
echo "tone_hz $tone" > params.txt
echo "periods 4" >> params.txt
set k = 0
foreach fraction 0.05 0.08 0.12 0.2 0.35 0.5 0.7 0.85 1.0 1.2
  let amp = $fraction*$ib
  set amp = "$&amp"
  alter @isig[sin] = [ 0 $amp $tone ]
  tran $tstep $tstop $tstart $tstep
  linearize i(vout)
  wrdata tran_amp_{$k}.txt i(vout)
  echo "amp_$k $amp" >> params.txt
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
