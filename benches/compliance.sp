compliance: band-pass peak gain at the 100 kHz code with the iout pin held from 0.2 to 1.4 V
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

* the held level overrides the bench's diode, which stays in parallel and takes its own current
vhold outd 0 dc 0.2

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "levels 0.2 0.4 0.6 0.8 1.0 1.2 1.4" > params.txt
set k = 0
foreach level 0.2 0.4 0.6 0.8 1.0 1.2 1.4
  alter vhold dc = $level
  ac dec 40 1k 10meg
  wrdata ac_level_{$k}.txt i(vout) i(vnorton) i(vin)
  let next = $k + 1
  set k = "$&next"
end
.endc
.end
