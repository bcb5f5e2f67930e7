testmode_counter: the counter's code against the comparator's periods, counter and transistors in one run, 100 kHz code
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice
.param t0=5u
.param tclock=100n
.csparam tclock={tclock}
.csparam vhalf={vdd/2}

vdd vdd 0 {vdd}
vten ten 0 pwl(0 0 {t0} 0 {t0+10n} {vdd})
xbp vdd vcmi src iin out outd ten comp rakiq_bench code=10 fsel=1
isig vcmi norton dc 0
vnorton norton src 0
vin src iin 0
vout out outd 0

* 10 MHz clock as events with 1 ns edges
* an analog clock keeps the time step near a nanosecond for the whole run, which took over 30 minutes at tt, so
* the real-edged clock is run through the gate's cells in the clock_gate bench and over this whole run by
* make testmode_clock
vclock_control clock_control 0 0
aclock clock_control clk_d clock_source
.model clock_source d_osc(cntl_array=[0 1] freq_array=[{1/tclock} {1/tclock}] duty_cycle=0.5 init_phase=0
+ rise_delay=1n fall_delay=1n)

* counter, its clock gated inside by test_en
.model pin_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model counter d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rakiq_counter.vvp"]
apins [ten comp] [ten_d comp_d] pin_in
* the counter writes its result to counter.txt itself (rakiq_counter_cosim), so no event comes back at done
acounter [clk_d ten_d comp_d] [idle] counter

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
* no ac analysis here: d_cosim's Icarus simulation runs once and can't be set up again for a second analysis

* long enough for 72 periods at the slowest corner
tran 20n 950u 0 20n
wrdata tran_test.txt v(comp)
let v = v(vdd)[0]
echo "vdd $&v" > params.txt
echo "t0 5e-06" >> params.txt
echo "clock_s $&tclock" >> params.txt
.endc
.end
