* plumsar dc: four DC inputs in each range

.include plumsar_bench.spice

* input of each conversion, volts of Vd, about the common mode vcm
.param vcm=0.6
.param vd0=-0.8713 vd1=-0.2537 vd2=0.4012 vd3=0.8873 vd4=-1.183 vd5=-0.5561 vd6=0.1877 vd7=1.1609

vinp inp_src 0 pwl(
+ 0 {vcm+vd0/2}
+ 1075n {vcm+vd0/2} 1080n {vcm+vd1/2}
+ 2075n {vcm+vd1/2} 2080n {vcm+vd2/2}
+ 3075n {vcm+vd2/2} 3080n {vcm+vd3/2}
+ 4075n {vcm+vd3/2} 4080n {vcm+vd4/2}
+ 5075n {vcm+vd4/2} 5080n {vcm+vd5/2}
+ 6075n {vcm+vd5/2} 6080n {vcm+vd6/2}
+ 7075n {vcm+vd6/2} 7080n {vcm+vd7/2}
+ )
vinn inn_src 0 pwl(
+ 0 {vcm-vd0/2}
+ 1075n {vcm-vd0/2} 1080n {vcm-vd1/2}
+ 2075n {vcm-vd1/2} 2080n {vcm-vd2/2}
+ 3075n {vcm-vd2/2} 3080n {vcm-vd3/2}
+ 4075n {vcm-vd3/2} 4080n {vcm-vd4/2}
+ 5075n {vcm-vd4/2} 5080n {vcm-vd5/2}
+ 6075n {vcm-vd5/2} 6080n {vcm-vd6/2}
+ 7075n {vcm-vd6/2} 7080n {vcm-vd7/2}
+ )
vrange range_src 0 pwl(0 0 4075n 0 4075.5n {vddd})
vripple vddd_ripple 0 0

.control
set num_threads=1
save v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src) 
tran 1n 8125n 0 5n

* codes are read by scripts/read_codes.tcl
linearize v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
set wr_singlescale
set wr_vecnames
wrdata conversions.dat all
rusage time tranpoints rejected traniter
.endc
.end
