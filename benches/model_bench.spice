* model_bench
* pins and load of the Verilog-A model follow rakiq_bench: the electrode source returns to the ideal vcm node, vcm
* reaches the model through 10 kOhm, and iout drives the next stage's diode, read between outp and outd
.subckt model_bench vcmi srcp iinp outp outd fsel=1 csrc=50p
vcm vcmi 0 {vcm}
rvcm vcmi vcmp 10k
rsrc srcp vcmi 1meg
csrc srcp vcmi {csrc}
xload outd outd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
nfilter iinp vcmp outp 0 rakiq_corner fsel={fsel}
.ends
