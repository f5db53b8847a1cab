* Five quiet conversions of one normal-range input half an LSB above the 511/512
* transition. The decks of the tolerance test include this file.

.include plumsar_bench.spice

vinp inp_src 0 {0.6 + 0.44m}
vinn inn_src 0 {0.6 - 0.44m}
vrange range_src 0 0
vripple vddd_ripple 0 0

.control
set num_threads=1
save v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
tran 1n 5125n 0 5n
linearize v(done) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(inp_src) v(inn_src) v(range_src)
set wr_singlescale
set wr_vecnames
wrdata conversions.dat all
rusage time tranpoints rejected traniter space
.endc
