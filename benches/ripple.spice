* plumsar ripple: a quiet conversion, then eight with 50 mVpp at 4.7 MHz on vddd
* The deck of each range sets ext (0 normal, 1 extended) before including this file.
* 4.7 MHz against 1 MS/s steps the ripple phase by 252 degrees a conversion, so the
* eight rippled conversions see eight phases 36 degrees apart.

.include plumsar_bench.spice

* half an LSB above the code-512 transition of the range
.param vdmid = {ext ? 1.17m : 0.88m}
vinp inp_src 0 {0.6 + vdmid/2}
vinn inn_src 0 {0.6 - vdmid/2}
vrange range_src 0 {ext * vddd}

* ripple on vddd from the end of the quiet conversion
vripple_on ripple_on 0 pwl(0 0 1075n 0 1075.5n 1)
bripple vddd_ripple 0 v = 25m * sin(2 * pi * 4.7e6 * time) * v(ripple_on)

.control
set num_threads=1
save v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src) v(ripple_on)
tran 1n 9125n 0 5n

* codes are read by scripts/read_codes.tcl
linearize v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src) v(ripple_on)
set wr_singlescale
set wr_vecnames
wrdata conversions.dat all
rusage time tranpoints rejected traniter
.endc
