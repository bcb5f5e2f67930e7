ccfta_block: translinear input resistance at node f, CCFTA core alone, 100 kHz code
* ib1 is the code's Ib, ib2 takes seven sixths and vz a third, as the dac feeds them
* I_LSB is iref over 3.846, the ratio of the dac's 3.846 um reference units to its 4 um bit units
.param ib = {10*iref/3.846}

vdd vdd 0 {vdd}
iib1 vdd ib1 {ib}
iib2 vdd ib2 {7*ib/6}
ivz vdd vz {ib/3}

* z follows the replica level, so the transconductor stays balanced and its input holds still
ez z 0 vz 0 1

* the zc copy drives out alone, so its level does not reach f
vout out 0 0.7

iin 0 f dc 0 ac 1
xdut vdd 0 f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta

.control
save f
ac lin 1 1k 1k
let rf_kohm = real(mag(v(f))) / 1000
echo "rf_kohm = $&rf_kohm"
.endc
.end
