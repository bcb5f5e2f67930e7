function_distortion: thd against amplitude in each function, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10
.param fsel=0
.csparam ibnom={code*klsb*iref}

vdd vdd 0 {vdd}
vten ten 0 0
xfilter vdd vcmi src iin out outd ten comp rakiq_bench code={code} fsel={fsel}
isig vcmi norton dc 0 sin(0 0 10k)
vnorton norton src 0
vin src iin 0
vout out outd 0

* each function's tone sits in its passband: f0/10 for low-pass and band-stop, f0 for band-pass and all-pass,
* 3 f0 for high-pass. two periods settle, four coherent periods are kept, 500 steps a period
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
set ib = "$&ibnom"
foreach function 0 1 2 3 4
  alterparam fsel = $function
  reset
  compose tones values 10k 100k 300k 10k 100k
  let tone = tones[$function]
  set tone = "$&tone"
  let step = 1/(500*tone)
  let stop = 6/tone
  let start = 2/tone
  set step = "$&step"
  set stop = "$&stop"
  set start = "$&start"
  echo "tone_hz $tone" > params_f{$function}.txt
  echo "periods 4" >> params_f{$function}.txt
  echo "ib $ib" >> params_f{$function}.txt
  set k = 0
  foreach fraction 0.1 0.15 0.2 0.3 0.45 0.6 0.8 1.0 1.2 1.5
    let amp = $fraction*$ib
    set amp = "$&amp"
    alter @isig[sin] = [ 0 $amp $tone ]
    tran $step $stop $start $step
    linearize i(vout)
    wrdata tran_f{$function}_amp_{$k}.txt i(vout)
    echo "amp_$k $amp" >> params_f{$function}.txt
    let next = $k + 1
    set k = "$&next"
    destroy all
  end
end
.endc
.end
