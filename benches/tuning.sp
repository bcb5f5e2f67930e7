tuning: band-pass f0 and q at every code from 1 to 31
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=1

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "codes 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31" > params.txt
foreach code 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code = $code
  reset
  ac dec 40 100 10meg
  wrdata ac_code_{$code}.txt i(vout) i(vnorton) i(vin)
  destroy all
end
.endc
.end
