* plumsar demo: one conversion in each range

.include plumsar_bench.spice

.param vd0=0.4012 vd1=0.1877
vinp inp_src 0 pwl(0 {0.6+vd0/2} 1075n {0.6+vd0/2} 1080n {0.6+vd1/2})
vinn inn_src 0 pwl(0 {0.6-vd0/2} 1075n {0.6-vd0/2} 1080n {0.6-vd1/2})
vrange range_src 0 pwl(0 0 1075n 0 1075.5n {vddd})
vripple vddd_ripple 0 0

.control
set num_threads=1
save v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
tran 1n 2125n 0 5n
linearize v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
set wr_singlescale
set wr_vecnames
wrdata conversions.dat all
rusage time tranpoints rejected traniter
.endc
.end
