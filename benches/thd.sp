thd: low-pass distortion of a 10 kHz tone at 0.3 Ib peak, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10
.param tone=10k

vdd vdd 0 {vdd}
vten ten 0 0
xlp vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel=0
isig vcmi src dc 0 sin(0 {0.3*code*klsb*iref} {tone})
vin src iin 0
vout out outd 0

* two periods to settle, four coherent periods kept
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 20n 600u 200u 20n
linearize i(vout)
wrdata tran_thd.txt i(vout)
echo "tone_hz 10000" > params.txt
echo "periods 4" >> params.txt
.endc
.end
