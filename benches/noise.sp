noise: band-pass output noise spectrum from 1 kHz to 1 MHz and the response that refers it to the input, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

* output current as a voltage for .noise, 1 V per A
hnoise nout 0 vout 1

* the same grid for both, so the spectrum divides by the response point by point
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 1meg
wrdata ac_bp.txt i(vout) i(vnorton) i(vin)
noise v(nout) isig dec 40 1k 1meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
