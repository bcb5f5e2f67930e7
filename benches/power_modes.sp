power_modes: supply power of each function at codes 1, 10 and 31, muted, at code 0 and in test mode
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param code=10 fsel=1 test=0

vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 5u 0 5.01u {test*vdd})
xf vdd vcmi src src out outd ten comp rakiq_bench code={code} fsel={fsel}
vout out outd 0

* one filter, rebuilt for each case, because a deck that holds every case at once solves far more slowly.
* the average is taken over the second half, as in the power bench. test enable rises at 5 us, and the testmode
* bench settles within three periods of it
.control
set codes = ( 1 1 1 1 1 10 10 10 10 10 31 31 31 31 31 10 0 10 )
set fsels = ( 0 1 2 3 4 0 1 2 3 4 0 1 2 3 4 5 1 1 )
set tests = ( 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 )
echo "# code fsel test_en current_a vdd_v" > power.txt
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  set code = $codes[$k]
  set fsel = $fsels[$k]
  set test = $tests[$k]
  alterparam code = $code
  alterparam fsel = $fsel
  alterparam test = $test
  reset
  save vdd#branch vdd
  tran 0.5u 100u
  meas tran supply avg i(vdd) from=50u to=100u
  let v = v(vdd)[0]
  echo "$code $fsel $test $&supply $&v" >> power.txt
  destroy all
end
.endc
.end
