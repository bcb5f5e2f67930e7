loop: input follower loop gain by a Tian probe at codes 1, 10 and 31, with the specified source and without
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

* the filter of rakiq_top, with the probe between iin and the amplifier's sense input
.subckt loop_top vdd vss iin vcm iref code0 code1 code2 code3 code4 fsel0 fsel1 fsel2 test_en iout comp
xfilter vdd vss iin vcm iref code0 code1 code2 code3 code4 fsel0 fsel1 fsel2 test_en iout comp sense rakiq_filter
vprobe sense iin dc 0 ac 0
iprobe 0 iin dc 0 ac 0
.ends

* pins, source and reference as in rakiq_bench, around loop_top instead of rakiq_top
.subckt loop_case vdd code=10 csrc=50p
vcm vcmi 0 {vcm}
rvcm vcmi vcmp 10k
rsrc iinp vcmi 1meg
csrc iinp vcmi {csrc}

iref vdd irefs {iref}
rref irefs irefb 100meg
cblock irefb 0 1
cref irefs vdd 1p
vref_pin irefs irefp 0

ec0 c0s 0 vdd 0 {floor(code/1)-2*floor(code/2)}
ec1 c1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ec2 c2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ec3 c3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ec4 c4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k

* high-pass, the function with every port on
ef1 f1s 0 vdd 0 1
rf1 f1s f1 1k
rf0 0 f0 1k
rf2 0 f2 1k
rten 0 ten 1k

xload outd outd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccomp comp 0 25f
xdut vdd 0 iinp vcmp irefp c0 c1 c2 c3 c4 f0 f1 f2 ten outd comp loop_top
.ends

vdd vdd 0 {vdd}
xc1 vdd loop_case code=1 csrc=50p
xc10 vdd loop_case code=10 csrc=50p
xc31 vdd loop_case code=31 csrc=50p
xn1 vdd loop_case code=1 csrc=1f
xn10 vdd loop_case code=10 csrc=1f
xn31 vdd loop_case code=31 csrc=1f
xh1 vdd loop_case code=1 csrc=100p
xh10 vdd loop_case code=10 csrc=100p
xh31 vdd loop_case code=31 csrc=100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
echo "cases code1 code10 code31" > params.txt
echo "extra none1 none10 none31 heavy1 heavy10 heavy31" >> params.txt
echo "group_none none1 none10 none31" >> params.txt
echo "group_heavy heavy1 heavy10 heavy31" >> params.txt
echo "gain_case code10" >> params.txt

* voltage injection
alter @v.xc1.xdut.vprobe[acmag] = 1
alter @v.xc10.xdut.vprobe[acmag] = 1
alter @v.xc31.xdut.vprobe[acmag] = 1
alter @v.xn1.xdut.vprobe[acmag] = 1
alter @v.xn10.xdut.vprobe[acmag] = 1
alter @v.xn31.xdut.vprobe[acmag] = 1
alter @v.xh1.xdut.vprobe[acmag] = 1
alter @v.xh10.xdut.vprobe[acmag] = 1
alter @v.xh31.xdut.vprobe[acmag] = 1
ac dec 40 1k 100meg
let tv_c1 = -v(xc1.iinp)/v(xc1.xdut.sense)
let tv_c10 = -v(xc10.iinp)/v(xc10.xdut.sense)
let tv_c31 = -v(xc31.iinp)/v(xc31.xdut.sense)
let tv_n1 = -v(xn1.iinp)/v(xn1.xdut.sense)
let tv_n10 = -v(xn10.iinp)/v(xn10.xdut.sense)
let tv_n31 = -v(xn31.iinp)/v(xn31.xdut.sense)
let tv_h1 = -v(xh1.iinp)/v(xh1.xdut.sense)
let tv_h10 = -v(xh10.iinp)/v(xh10.xdut.sense)
let tv_h31 = -v(xh31.iinp)/v(xh31.xdut.sense)

* current injection
alter @v.xc1.xdut.vprobe[acmag] = 0
alter @v.xc10.xdut.vprobe[acmag] = 0
alter @v.xc31.xdut.vprobe[acmag] = 0
alter @v.xn1.xdut.vprobe[acmag] = 0
alter @v.xn10.xdut.vprobe[acmag] = 0
alter @v.xn31.xdut.vprobe[acmag] = 0
alter @v.xh1.xdut.vprobe[acmag] = 0
alter @v.xh10.xdut.vprobe[acmag] = 0
alter @v.xh31.xdut.vprobe[acmag] = 0
alter @i.xc1.xdut.iprobe[acmag] = 1
alter @i.xc10.xdut.iprobe[acmag] = 1
alter @i.xc31.xdut.iprobe[acmag] = 1
alter @i.xn1.xdut.iprobe[acmag] = 1
alter @i.xn10.xdut.iprobe[acmag] = 1
alter @i.xn31.xdut.iprobe[acmag] = 1
alter @i.xh1.xdut.iprobe[acmag] = 1
alter @i.xh10.xdut.iprobe[acmag] = 1
alter @i.xh31.xdut.iprobe[acmag] = 1
ac dec 40 1k 100meg

* return ratio from the two runs
let ix_c1 = -i(v.xc1.xdut.vprobe)
let ti_c1 = (1 - ix_c1)/ix_c1
let t_c1 = (ac1.tv_c1*ti_c1 - 1)/(ac1.tv_c1 + ti_c1 + 2)
wrdata loop_code1.txt t_c1
let ix_c10 = -i(v.xc10.xdut.vprobe)
let ti_c10 = (1 - ix_c10)/ix_c10
let t_c10 = (ac1.tv_c10*ti_c10 - 1)/(ac1.tv_c10 + ti_c10 + 2)
wrdata loop_code10.txt t_c10
let ix_c31 = -i(v.xc31.xdut.vprobe)
let ti_c31 = (1 - ix_c31)/ix_c31
let t_c31 = (ac1.tv_c31*ti_c31 - 1)/(ac1.tv_c31 + ti_c31 + 2)
wrdata loop_code31.txt t_c31
let ix_n1 = -i(v.xn1.xdut.vprobe)
let ti_n1 = (1 - ix_n1)/ix_n1
let t_n1 = (ac1.tv_n1*ti_n1 - 1)/(ac1.tv_n1 + ti_n1 + 2)
wrdata loop_none1.txt t_n1
let ix_n10 = -i(v.xn10.xdut.vprobe)
let ti_n10 = (1 - ix_n10)/ix_n10
let t_n10 = (ac1.tv_n10*ti_n10 - 1)/(ac1.tv_n10 + ti_n10 + 2)
wrdata loop_none10.txt t_n10
let ix_n31 = -i(v.xn31.xdut.vprobe)
let ti_n31 = (1 - ix_n31)/ix_n31
let t_n31 = (ac1.tv_n31*ti_n31 - 1)/(ac1.tv_n31 + ti_n31 + 2)
wrdata loop_none31.txt t_n31
let ix_h1 = -i(v.xh1.xdut.vprobe)
let ti_h1 = (1 - ix_h1)/ix_h1
let t_h1 = (ac1.tv_h1*ti_h1 - 1)/(ac1.tv_h1 + ti_h1 + 2)
wrdata loop_heavy1.txt t_h1
let ix_h10 = -i(v.xh10.xdut.vprobe)
let ti_h10 = (1 - ix_h10)/ix_h10
let t_h10 = (ac1.tv_h10*ti_h10 - 1)/(ac1.tv_h10 + ti_h10 + 2)
wrdata loop_heavy10.txt t_h10
let ix_h31 = -i(v.xh31.xdut.vprobe)
let ti_h31 = (1 - ix_h31)/ix_h31
let t_h31 = (ac1.tv_h31*ti_h31 - 1)/(ac1.tv_h31 + ti_h31 + 2)
wrdata loop_heavy31.txt t_h31
.endc
.end
