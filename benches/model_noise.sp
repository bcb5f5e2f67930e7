model_noise: band-pass output noise of the transistor filter at the 100 kHz code, for the model's noise sources
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi src dc 0 ac 1
vin src iin 0
vout out outd 0

* output current as a voltage for .noise, 1 V per A
hnoise nout 0 vout 1

.control
set num_threads=1
* every device's share, for the model's sources block by block
noise v(nout) isig dec 20 1k 1meg 1
setplot noise1
set filetype=ascii
write noise_transistors.raw
.endc
.end
