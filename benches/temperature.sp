temperature: band-pass f0 at the 100 kHz code from 0 to 70 C with iref scaled as PTAT
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.csparam irefnom={iref}

vdd vdd 0 {vdd}
vten ten 0 0
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi norton dc 0 ac 1
vnorton norton src 0
vin src iin 0
vout out outd 0

* the bench sets its own temperatures, because the figure is the drift between them. the corner's iref is
* taken as the value at the corner's temperature and scaled as T/300.15 K from 27 C
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "temperatures 0 27 70" > params.txt
foreach celsius 0 27 70
  let current = irefnom*($celsius + 273.15)/300.15
  alter @i.xbp.iref[dc] = current
  option temp = $celsius
  ac dec 40 1k 10meg
  wrdata ac_temp_{$celsius}.txt i(vout) i(vnorton) i(vin)
  echo "iref_{$celsius} $&current" >> params.txt
end
.endc
.end
