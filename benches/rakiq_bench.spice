* rakiq_bench
* source, reference, pins and load conventions shared by every bench
* the electrode source returns to the ideal node that drives vcm, so none of its signal flows in the vcm pin
* klsb is the DAC's I_LSB over iref, so the nominal Ib (Ib1) of a code is code*klsb*iref
.param klsb = 0.26
.subckt rakiq_bench vdd vcmi srcp iinp outp outd tenp comp code=10 fsel=1 csrc=50p

* common mode
vcm vcmi 0 {vcm}
rvcm vcmi vcmp 10k

* electrode
rsrc srcp vcmi 1meg
csrc srcp vcmi {csrc}

* ptat reference
* the 100 MOhm returns through a dc block to ground, so the pin receives exactly {iref} (vref_pin reads it), and
* the block holds the pin's own level through a supply ramp because the reference diode sets it at any supply
iref vdd irefs {iref}
rref irefs irefb 100meg
cblock irefb 0 1
cref irefs vdd 1p
vref_pin irefs irefp 0

* static pins
* each pin follows the vdd node, so a supply ramp takes the pins up with it
ec0 c0s 0 vdd 0 {floor(code/1)-2*floor(code/2)}
ec1 c1s 0 vdd 0 {floor(code/2)-2*floor(code/4)}
ec2 c2s 0 vdd 0 {floor(code/4)-2*floor(code/8)}
ec3 c3s 0 vdd 0 {floor(code/8)-2*floor(code/16)}
ec4 c4s 0 vdd 0 {floor(code/16)-2*floor(code/32)}
ef0 f0s 0 vdd 0 {floor(fsel/1)-2*floor(fsel/2)}
ef1 f1s 0 vdd 0 {floor(fsel/2)-2*floor(fsel/4)}
ef2 f2s 0 vdd 0 {floor(fsel/4)-2*floor(fsel/8)}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rten tenp ten 1k

* next stages, read the output current between outp and outd
xload outd outd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ccomp comp 0 25f

xdut vdd 0 iinp vcmp irefp c0 c1 c2 c3 c4 f0 f1 f2 ten outp comp rakiq_top
.ends
