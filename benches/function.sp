* plumsar function: conversions in both ranges at 1 MS/s

.include plumsar_bench.spice

* input of each conversion, volts of Vd
* mid-scale, over-range high, near -FS, near +FS right after a range change,
* over-range low, and back to the normal range
.param vd0=0.4012 vd1=1.0 vd2=-0.895 vd3=1.195 vd4=-1.22 vd5=-0.2537

vinp inp_src 0 pwl(
+ 0 {0.6+vd0/2}
+ 1075n {0.6+vd0/2} 1080n {0.6+vd1/2}
+ 2075n {0.6+vd1/2} 2080n {0.6+vd2/2}
+ 3075n {0.6+vd2/2} 3080n {0.6+vd3/2}
+ 4075n {0.6+vd3/2} 4080n {0.6+vd4/2}
+ 5075n {0.6+vd4/2} 5080n {0.6+vd5/2}
+ )
vinn inn_src 0 pwl(
+ 0 {0.6-vd0/2}
+ 1075n {0.6-vd0/2} 1080n {0.6-vd1/2}
+ 2075n {0.6-vd1/2} 2080n {0.6-vd2/2}
+ 3075n {0.6-vd2/2} 3080n {0.6-vd3/2}
+ 4075n {0.6-vd3/2} 4080n {0.6-vd4/2}
+ 5075n {0.6-vd4/2} 5080n {0.6-vd5/2}
+ )
vrange range_src 0 pwl(0 0 3075n 0 3075.5n {vddd} 5075n {vddd} 5075.5n 0)
vripple vddd_ripple 0 0

.control
set num_threads=1
save v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src) v(xdut.trka) v(vdda_s) v(vddd_s) v(vref_s) i(vdda_src) i(vddd_src) i(vref_src)
tran 1n 6125n 0 5n

* power over the whole conversions after the first
meas tran vdda_v avg v(vdda_s) from=1125n to=6125n
meas tran vddd_v avg v(vddd_s) from=1125n to=6125n
meas tran vref_v avg v(vref_s) from=1125n to=6125n
meas tran idda avg i(vdda_src) from=1125n to=6125n
meas tran iddd avg i(vddd_src) from=1125n to=6125n
meas tran iref avg i(vref_src) from=1125n to=6125n
let power = -1e6 * (vdda_v * idda + vddd_v * iddd + vref_v * iref)
let power_vdda = -1e6 * vdda_v * idda
let power_vddd = -1e6 * vddd_v * iddd
let power_vref = -1e6 * vref_v * iref
echo "power_uw = $&power"
echo "power_vdda_uw = $&power_vdda"
echo "power_vddd_uw = $&power_vddd"
echo "power_vref_uw = $&power_vref"

* latency from the sampling instant (trka falls) to done
let half = vdda_v / 2
meas tran sampled when v(xdut.trka)=$&half fall=2
meas tran finished when v(done)=$&half rise=2
let latency = (finished - sampled) * 1e9
echo "latency_ns = $&latency"

* codes are read by scripts/read_codes.tcl
linearize v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
set wr_singlescale
set wr_vecnames
wrdata conversions.dat all
rusage time tranpoints rejected traniter
.endc
.end
