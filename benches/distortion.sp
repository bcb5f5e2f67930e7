distortion: low-pass thd of a 10 kHz tone against amplitude, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10
.csparam ibnom={code*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0
xlp vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel=0
isig vcmi norton dc 0 sin(0 0 10k)
vnorton norton src 0
vin src iin 0
vout out outd 0

* two periods to settle and four coherent periods kept, as in the thd bench, whose 0.3 Ib figure the 100 ns step
* repeats within 0.1%
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set ib = "$&ibnom"
echo "tone_hz 10000" > params.txt
echo "periods 4" >> params.txt
echo "ib $ib" >> params.txt
set k = 0
foreach fraction 0.1 0.2 0.3 0.45 0.6 0.8 0.9 1.0 1.2
  let amp = $fraction*$ib
  set amp = "$&amp"
  alter @isig[sin] = [ 0 $amp 10k ]
  tran 100n 600u 200u 100n
  linearize i(vout)
  wrdata tran_amp_{$k}.txt i(vout)
  echo "amp_$k $amp" >> params.txt
  let next = $k + 1
  set k = "$&next"
  destroy all
end
.endc
.end
