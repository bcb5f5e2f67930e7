comparator: input offset of the test block's comparator, z swept about vz in test mode, 100 kHz code
.param ib={10*0.26*iref}

* the test copy is held off (its sensor inputs at the rails) and f at a fixed level, so only the comparator moves
vdd vdd 0 {vdd}
vten ten 0 {vdd}
ibt vdd ibt {ib}
vvz vz 0 0.9
vdz z vz 0
vf f 0 1.0
vtsn tsn_drain 0 0
vtsp tsp_drain vdd 0
xdut vdd 0 f z vz ibt ten tsn_drain tsp_drain comp rakiq_test
ccomp comp 0 25f

.control
* 0.1 mV steps over +-40 mV, read between the steps
dc vdz -40m 40m 0.1m
meas dc offset_v when v(comp)=0.5*v(vdd) cross=1
let offset_mv = 1000*offset_v
echo "offset_mv = $&offset_mv"
.endc
.end
