model_filter: band-pass and all-pass of the Verilog-A model at the 100 kHz code
* the model card rakiq_corner holds the parameters taken from the block runs at this corner, and rakiq_unit the
* same with every noise source at its unit density
.include model_card.spice

.include benches/model_bench.spice

xbp vcm_bp src_bp iin_bp out_bp d_bp model_bench fsel=1
isig_bp vcm_bp norton_bp dc 0 ac 1
vnorton_bp norton_bp src_bp 0
vin_bp src_bp iin_bp 0
vout_bp out_bp d_bp 0

xap vcm_ap src_ap iin_ap out_ap d_ap model_bench fsel=4
isig_ap vcm_ap norton_ap dc 0 ac 1
vnorton_ap norton_ap src_ap 0
vin_ap src_ap iin_ap 0
vout_ap out_ap d_ap 0

* band-pass with unit noise sources, whose spectra at the output size the sources against the transistors'
vcm_n vcm_n 0 {vcm}
rvcm_n vcm_n vcmp_n 10k
rsrc_n src_n vcm_n 1meg
csrc_n src_n vcm_n 50p
isig_n vcm_n src_n dc 0 ac 1
nunit src_n vcmp_n out_n 0 rakiq_unit fsel=1
vout_n out_n d_n 0
xload_n d_n d_n 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
hnoise nout 0 vout_n 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
ac dec 40 1k 10meg
wrdata ac_model_bp.txt i(vout_bp) i(vnorton_bp) i(vin_bp)
wrdata ac_model_ap.txt i(vout_ap) i(vnorton_ap) i(vin_ap)
noise v(nout) isig_n dec 20 1k 1meg 1
setplot noise1
wrdata noise_model.txt onoise_spectrum onoise_nunit_follower_current onoise_nunit_follower_voltage onoise_nunit_fstage onoise_nunit_node_f onoise_nunit_node_z onoise_nunit_output onoise_nunit_output_flicker
.endc
.end
