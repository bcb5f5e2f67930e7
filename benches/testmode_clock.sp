testmode_clock: the testmode_counter bench with a real-edged 10 MHz clock into the counter, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u
.param tclock=100n
.csparam tclock={tclock}
.csparam vhalf={vdd/2}
.csparam vstop={0.9*vdd}

vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+10n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi norton dc 0
vnorton norton src 0
vin src iin 0
vout out outd 0

* 10 MHz clock with 1 ns edges through 1 kOhm into the counter's pin
vclk clks 0 pulse(0 {vdd} 0 1n 1n {tclock/2-1n} {tclock})
rclk clks clk 1k
cclk clk 0 20f

* counter, its clock gated inside by test_en
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model pin_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rakiq_counter.vvp"]
apins [clk ten comp] [clk_d ten_d comp_d] pin_in
acounter [clk_d ten_d comp_d] [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0
+ range overflow_d done timeout] counter
aout [count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0 range done timeout]
+ [c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 vrange vdone vtimeout] pin_out

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* no ac analysis here: d_cosim's Icarus simulation runs once and can't be set up again for a second analysis

stop when v(vdone) > $&vstop
tran 20n 1.2m 0 20n
wrdata tran_test.txt v(comp)
let half = v(vdd)[0] / 2
let last = length(time) - 1
let code = 0
let weight = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11
  let code = code + weight * (v(c$bit)[last] gt half)
  let weight = 2 * weight
end
let range_bit = v(vrange)[last] gt half
let timeout_bit = v(vtimeout)[last] gt half
meas tran done_s when v(vdone)=vhalf rise=1
echo "code $&code" > counter.txt
echo "done_s $&done_s" >> counter.txt
echo "range $&range_bit" >> counter.txt
echo "timeout $&timeout_bit" >> counter.txt
echo "clock_s $&tclock" >> counter.txt
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
.endc
.end
