model_records: THD against amplitude and output noise of the Verilog-A model, band-pass at f0 and low-pass at 10 kHz
* record.spice gives the model's band-pass f0 (tone) and the code's nominal Ib (ibnom)
.include model_card.spice
.include record.spice
.include benches/model_bench.spice
.csparam tone = {tone}
.csparam ibnom = {ibnom}

xbp vcm_bp src_bp iin_bp out_bp d_bp model_bench fsel=1
isig_bp vcm_bp src_bp dc 0 ac 1 sin(0 0 {tone})
vin_bp src_bp iin_bp 0
vout_bp out_bp d_bp 0
hnoise nout 0 vout_bp 1

xlp vcm_lp src_lp iin_lp out_lp d_lp model_bench fsel=0
isig_lp vcm_lp src_lp dc 0 sin(0 0 10k)
vin_lp src_lp iin_lp 0
vout_lp out_lp d_lp 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* band-pass output noise
noise v(nout) isig_bp dec 20 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum
setplot const

* band-pass at f0, ten periods to settle and four kept
let period = 1/tone
let tstep = period/400
let tstop = 14*period
let tstart = 10*period
set tone = "$&tone"
set tstep = "$&tstep"
set tstop = "$&tstop"
set tstart = "$&tstart"
echo "tone_hz $tone" > params.txt
echo "periods 4" >> params.txt
set k = 0
foreach fraction 0.05 0.08 0.12 0.2 0.35 0.5 0.7 0.85 1.0 1.2 1.5 2.0
  let amp = $fraction*ibnom
  set amp = "$&amp"
  alter @isig_bp[sin] = [ 0 $amp $tone ]
  tran $tstep $tstop $tstart $tstep
  linearize i(vout_bp)
  wrdata tran_bp_{$k}.txt i(vout_bp)
  echo "amp_$k $amp" >> params.txt
  let next = $k + 1
  set k = "$&next"
end
alter @isig_bp[sin] = [ 0 0 $tone ]

* low-pass at 10 kHz, two periods to settle and four kept
set k = 0
foreach fraction 0.05 0.08 0.12 0.2 0.35 0.5 0.7 0.85 1.0 1.2 1.5 2.0
  let amp = $fraction*ibnom
  set amp = "$&amp"
  alter @isig_lp[sin] = [ 0 $amp 10k ]
  tran 20n 600u 200u 20n
  linearize i(vout_lp)
  wrdata tran_lp_{$k}.txt i(vout_lp)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
