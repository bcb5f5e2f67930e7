sensor_loop: flipped-follower sensor loop of the f-stage by a Tian probe at codes 1, 10 and 31
* the bench script adds rakiq_ccfta_probe, the core with the drains on tsp moved to tsp_drive, so the probe
* sits between the flipped follower and the gates of the sensor and its copies
.param klsb = 0.26

.subckt sensor_case vdd code=10
.param ib = {code*klsb*iref}
i1 vdd ib1 {ib}
i2 vdd ib2 {7*ib/6}
ir vdd vz {ib/3}
iob vdd out {5*ib/6}
xcore vdd 0 f z out ib1 ib2 vz tsn tsp tsn_drain tsp_drain drive rakiq_ccfta_probe
vprobe tsp drive dc 0 ac 0
iprobe 0 drive dc 0 ac 0

* the filter's capacitors, the output diode and the wire loads of rakiq_top
cf f 0 60p
cz z 0 15p
xload out out 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwtsn tsn 0 20f
cwtsp tsp 0 20f
.ends

vdd vdd 0 {vdd}
x1 vdd sensor_case code=1
x10 vdd sensor_case code=10
x31 vdd sensor_case code=31

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "cases code1 code10 code31" > params.txt

* voltage injection
alter @v.x1.vprobe[acmag] = 1
alter @v.x10.vprobe[acmag] = 1
alter @v.x31.vprobe[acmag] = 1
ac dec 40 1k 1g
let tv_1 = -v(x1.drive)/v(x1.tsp)
let tv_10 = -v(x10.drive)/v(x10.tsp)
let tv_31 = -v(x31.drive)/v(x31.tsp)

* current injection
alter @v.x1.vprobe[acmag] = 0
alter @v.x10.vprobe[acmag] = 0
alter @v.x31.vprobe[acmag] = 0
alter @i.x1.iprobe[acmag] = 1
alter @i.x10.iprobe[acmag] = 1
alter @i.x31.iprobe[acmag] = 1
ac dec 40 1k 1g

* return ratio from the two runs
let ix_1 = -i(v.x1.vprobe)
let ti_1 = (1 - ix_1)/ix_1
let t_1 = (ac1.tv_1*ti_1 - 1)/(ac1.tv_1 + ti_1 + 2)
wrdata loop_code1.txt t_1
let ix_10 = -i(v.x10.vprobe)
let ti_10 = (1 - ix_10)/ix_10
let t_10 = (ac1.tv_10*ti_10 - 1)/(ac1.tv_10 + ti_10 + 2)
wrdata loop_code10.txt t_10
let ix_31 = -i(v.x31.vprobe)
let ti_31 = (1 - ix_31)/ix_31
let t_31 = (ac1.tv_31*ti_31 - 1)/(ac1.tv_31 + ti_31 + 2)
wrdata loop_code31.txt t_31
.endc
.end
