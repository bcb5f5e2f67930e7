input_impedance: impedance of the iin pin from 100 Hz to 10 MHz, band-pass at codes 1, 10 and 31
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

* the pin's impedance is v(iin) over the current into the pin, whatever the source that drives it
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "codes 1 10 31" > params.txt
foreach code 1 10 31
  alterparam code = $code
  reset
  ac dec 20 100 10meg
  wrdata zin_code_{$code}.txt v(iin) i(vin)
  destroy all
end
.endc
.end
