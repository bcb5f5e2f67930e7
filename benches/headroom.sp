headroom: node levels of the ccfta core at codes 10 and 31 for the saturation margins
.include spice/rakiq_top.spice
.include benches/rakiq_bench.spice

vdd vdd 0 {vdd}
vten ten 0 0
x10 vdd vcm10 src10 src10 out10 out10 ten comp10 rakiq_bench code=10 fsel=2
x31 vdd vcm31 src31 src31 out31 out31 ten comp31 rakiq_bench code=31 fsel=2

* margins in mV: the drain room of each current source and copy, and the least of them
.control
op
let least = 10000
foreach k 10 31
  let tail = 1000*v(x{$k}.xdut.xfilter.xcore.tail)
  let mtl_source = 1000*(v(vdd) - v(x{$k}.xdut.xfilter.ib1))
  let nfollower = 1000*(v(x{$k}.xdut.xfilter.xcore.dn) - v(x{$k}.xdut.xfilter.f))
  let sensor_ms = 1000*(v(vdd) - v(x{$k}.xdut.xfilter.xcore.dn))
  let pfollower = 1000*(v(x{$k}.xdut.xfilter.f) - v(x{$k}.xdut.xfilter.tsn))
  let z_copy_p = 1000*(v(x{$k}.xdut.xfilter.xcore.zp) - v(x{$k}.xdut.xfilter.z))
  let z_copy_n = 1000*v(x{$k}.xdut.xfilter.xcore.zn)
  let z_cascode_n = 1000*(v(x{$k}.xdut.xfilter.z) - v(x{$k}.xdut.xfilter.xcore.zn))
  let zc_copy_n = 1000*v(x{$k}.xdut.xfilter.xcore.cn)
  let zc_cascode_n = 1000*(v(out{$k}) - v(x{$k}.xdut.xfilter.xcore.cn))
  let pair_drain = 1000*(v(x{$k}.xdut.xfilter.xcore.d1) - v(x{$k}.xdut.xfilter.xcore.tail))
  let load_out = 1000*(v(vdd) - v(x{$k}.xdut.xfilter.f))
  let fvf_sink = 1000*v(x{$k}.xdut.xfilter.tsp)
  echo "tail_code$k = $&tail"
  echo "mtl_source_code$k = $&mtl_source"
  echo "nfollower_code$k = $&nfollower"
  echo "sensor_ms_code$k = $&sensor_ms"
  echo "pfollower_code$k = $&pfollower"
  echo "z_copy_p_code$k = $&z_copy_p"
  echo "z_copy_n_code$k = $&z_copy_n"
  echo "z_cascode_n_code$k = $&z_cascode_n"
  echo "zc_copy_n_code$k = $&zc_copy_n"
  echo "zc_cascode_n_code$k = $&zc_cascode_n"
  echo "pair_drain_code$k = $&pair_drain"
  echo "load_out_code$k = $&load_out"
  echo "fvf_sink_code$k = $&fvf_sink"
  compose margins values $&tail $&mtl_source $&nfollower $&sensor_ms $&pfollower $&z_copy_p $&z_copy_n
  compose more values $&z_cascode_n $&zc_copy_n $&zc_cascode_n $&pair_drain $&load_out $&fvf_sink
  let lowest = min(vecmin(margins), vecmin(more))
  let least = min(least, lowest)
end
echo "least_mv = $&least"
.endc
.end
