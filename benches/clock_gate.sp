clock_gate: a real-edged 10 MHz clock through the counter's clock gate, on the kit's cells that the flow placed
.include build/cells/clock_gate_cells.spice
.param tclock=100n
.csparam vhigh={vdd}
.csparam fclock={1/tclock}

* the cells on clk and test_en in the routed counter: test_en's input buffer, the gate's latch and and, and the
* root of the gated clock tree with its eight leaves as load
vdd vdd 0 {vdd}
vgate vdd vgate 0
xbuffer ten 0 0 vgate vgate enable_in sky130_fd_sc_hd__clkdlybuf4s15_1
xlatch enable_in clk 0 0 vgate vgate enable sky130_fd_sc_hd__dlxtn_1
xand clk enable 0 0 vgate vgate gated sky130_fd_sc_hd__and2_1
xroot gated 0 0 vgate vgate tree sky130_fd_sc_hd__clkbuf_4
xleaf1 tree 0 0 vdd vdd leaf1 sky130_fd_sc_hd__clkbuf_4
xleaf2 tree 0 0 vdd vdd leaf2 sky130_fd_sc_hd__clkbuf_4
xleaf3 tree 0 0 vdd vdd leaf3 sky130_fd_sc_hd__clkbuf_4
xleaf4 tree 0 0 vdd vdd leaf4 sky130_fd_sc_hd__clkbuf_4
xleaf5 tree 0 0 vdd vdd leaf5 sky130_fd_sc_hd__clkbuf_4
xleaf6 tree 0 0 vdd vdd leaf6 sky130_fd_sc_hd__clkbuf_4
xleaf7 tree 0 0 vdd vdd leaf7 sky130_fd_sc_hd__clkbuf_4
xleaf8 tree 0 0 vdd vdd leaf8 sky130_fd_sc_hd__clkbuf_4

* wire loads
cwclk clk 0 10f
cwgated gated 0 5f
cwtree tree 0 20f

* clock with 1 ns edges through 1 kOhm
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclock/2-1n} {tclock})
rclk clks clk 1k

* test_en with 10 ns edges through 1 kOhm: filter mode to 20 us, then rises in a low and a high clock phase
* and falls in a high and a low one
vten tens 0 pwl(0 0 20.0737u 0 20.0837u {vdd} 22.0213u {vdd} 22.0313u 0 24.0237u 0 24.0337u {vdd}
+ 26.0661u {vdd} 26.0761u 0)
rten tens ten 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.2n 28u 0 1n
let gate_power = v(vdd) * i(vgate)
meas tran filter_power avg gate_power from=5u to=20u
* charge that the clock source gives to the pin over one rising edge and its high phase
meas tran clock_pin_charge integ i(vclk) from=10u to=10.049u
echo "vdd $&vhigh" > params.txt
echo "clock_hz $&fclock" >> params.txt
echo "filter_power $&filter_power" >> params.txt
echo "clock_pin_charge $&clock_pin_charge" >> params.txt
wrdata tran_gate.txt v(clk) v(ten) v(gated)
.endc
.end
