model_spectrum: long coherent record and wide output noise of the Verilog-A model, band-pass at f0, 0.46 Ib
* record.spice gives the model's band-pass f0 (tone) and the code's nominal Ib (ibnom)
.include model_card.spice
.include record.spice
.include benches/model_bench.spice
.csparam tone = {tone}
.csparam amplitude = {0.46*ibnom}

xbp vcm_bp src_bp iin_bp out_bp d_bp model_bench fsel=1
isig_bp vcm_bp src_bp dc 0 ac 1 sin(0 {0.46*ibnom} {tone})
vin_bp src_bp iin_bp 0
vout_bp out_bp d_bp 0
hnoise nout 0 vout_bp 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
* at the default reltol the solver's own error shows as spurs near -95 dBc above 1 MHz; 1e-5 takes them under
* the ninth harmonic
option reltol=1e-5

noise v(nout) isig_bp dec 20 10 100meg
setplot noise1
wrdata noise_wide.txt onoise_spectrum
setplot const

* ten periods to settle and 256 kept, 128 samples a period
let period = 1/tone
let tstep = period/128
let tstop = 266*period
let tstart = 10*period
set tstep = "$&tstep"
set tstop = "$&tstop"
set tstart = "$&tstart"
tran $tstep $tstop $tstart $tstep
linearize i(vout_bp)
wrdata tran_long.txt i(vout_bp)
set tone = "$&tone"
set amplitude = "$&amplitude"
echo "tone_hz $tone" > params.txt
echo "periods 256" >> params.txt
echo "amplitude $amplitude" >> params.txt
.endc
.end
