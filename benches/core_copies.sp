core_copies: z and zc copy gains of the ccfta core against If at dc, 100 kHz code
.param ib={10*0.26*iref}
.csparam ibv={ib}

vdd vdd 0 {vdd}
i1 vdd ib1 {ib}
i2 vdd ib2 {7*ib/6}
ir vdd vz {ib/3}
xdut vdd 0 f zpin outpin ib1 ib2 vz tsn tsp tsn_drain tsp_drain rakiq_ccfta

* z held at vz and out at a diode-like level, so each copy's current is read in a 0 V source
iforce 0 f dc 0
ez zsrc 0 vz 0 1
vz_sense zsrc zpin 0
vout_level outsrc 0 0.55
vout_sense outsrc outpin 0

* a step of 5% Ib either way about the operating point
.control
let istep = 0.05*ibv
alter iforce dc = $&istep
op
let iz_up = i(vz_sense)
let iout_up = i(vout_sense)
alter iforce dc = -$&istep
op
let kz = (op1.iz_up - i(vz_sense))/(2*op1.istep)
let kzc = (op1.iout_up - i(vout_sense))/(2*op1.istep)
let kzc_over_kz = kzc/kz
echo "kz = $&kz"
echo "kzc = $&kzc"
echo "kzc_over_kz = $&kzc_over_kz"
.endc
.end
