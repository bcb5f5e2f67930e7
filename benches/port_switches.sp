port_switches: gate drive of the follower's port gate switches that are on, at code 31, in each function
* each port copy's gate reaches the nfet mirror's gate line (ndiode) through a switch whose gate is at vdd. the line
* is highest at code 31, and in band-pass, where the chain runs at 2 Ib, higher still. least_mv is the least v_gs
* less v_th (with its body effect) of the switches that are on over the five functions; switches_on counts them
* (one in low-pass, one in band-pass, three in high-pass, two in band-stop, three in all-pass: 10)
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
x0 vdd vcm0 src0 src0 out0 out0 ten comp0 rakiq_bench code=31 fsel=0
x1 vdd vcm1 src1 src1 out1 out1 ten comp1 rakiq_bench code=31 fsel=1
x2 vdd vcm2 src2 src2 out2 out2 ten comp2 rakiq_bench code=31 fsel=2
x3 vdd vcm3 src3 src3 out3 out3 ten comp3 rakiq_bench code=31 fsel=3
x4 vdd vcm4 src4 src4 out4 out4 ten comp4 rakiq_bench code=31 fsel=4

.control
op
let least = 10000
let count = 0
foreach k 0 1 2 3 4
  let least_f = 10000
  foreach port p1 extra p2 p3
    * a switch is on when its gate, the port's enable, is high
    let enable = v(x{$k}.xdut.xfilter.xfollower.on_{$port})
    if enable > v(vdd)/2
      let vgs = @m.x{$k}.xdut.xfilter.xfollower.xgate_on_{$port}.msky130_fd_pr__nfet_01v8_lvt[vgs]
      let vth = @m.x{$k}.xdut.xfilter.xfollower.xgate_on_{$port}.msky130_fd_pr__nfet_01v8_lvt[vth]
      let drive = 1000*(vgs - vth)
      echo "fsel$k $port: v_gs $&vgs V, v_th $&vth V, v_gs less v_th $&drive mV"
      let least_f = min(least_f, drive)
      let count = count + 1
    end
  end
  echo "least_mv_fsel$k = $&least_f"
  let least = min(least, least_f)
end
echo "switches_on = $&count"
* with any other count the function select is not what the table gives, and least_mv is not printed, so the row fails
if count = 10
  echo "least_mv = $&least"
end
.endc
.end
