polarity: signs of the z, zc and x outputs of the ccfta core at dc, 100 kHz code
.param ib={10*0.26*iref}
.csparam ibv={ib}

vdd vdd 0 {vdd}
i1 vdd ib1 {ib}
i2 vdd ib2 {7*ib/6}
ir vdd vz {ib/3}
xdut vdd 0 f zpin outpin ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta

* f is fed by a current, z is held at vz plus an offset, out at a diode-like level
iforce 0 f dc 0
voffset zref vz dc 0
ez zsrc 0 zref 0 1
vz_sense zsrc zpin 0
vout_level outsrc 0 0.55
vout_sense outsrc outpin 0

.control
op
let iz0 = i(vz_sense)
let iout0 = i(vout_sense)
let istep = 0.05*ibv
alter iforce dc = $&istep
op
let z_copy_gain = (i(vz_sense) - op1.iz0)/op1.istep
let zc_copy_gain = (i(vout_sense) - op1.iout0)/op1.istep
alter iforce dc = 0
alter voffset dc = 1m
op
let x_gm_us = 1e6*(i(vz_sense) - op1.iz0)/(op2.z_copy_gain*1e-3)
echo "z_copy_gain = $&op2.z_copy_gain"
echo "zc_copy_gain = $&op2.zc_copy_gain"
echo "x_gm_us = $&x_gm_us"
.endc
.end
