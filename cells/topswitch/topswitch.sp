topswitch block bench: top-plate settling and injection difference

vdda vdda 0 {vdd}
vssa vssa 0 0
vsub vsub 0 0
vvref vrefsrc 0 {vref}
rref vrefsrc vref 50

* Each top plate carries a whole DAC half (1024 units) whose bottom plates sit
* at the two ends of the normal input range, and starts from the end of a
* conversion (0.35 V either side of vref). Copies made with m share one
* mismatch draw, so mult gives each half the spread of 1024 independent units.
vinp inpsrc 0 1.05
vinn innsrc 0 0.15
rinp inpsrc botp 200
rinn innsrc botn 200
xcp topp botp sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1024 m=1024
xcn topn botn sky130_fd_pr__cap_mim_m3_1 W=1 L=1 mult=1024 m=1024
.ic v(topp)=1.25 v(topn)=0.55

* trk as phases drives it: 50 ohm and a 0.5 ns edge, with the comparator
* reset on the top plates
vtrk trksrc 0 pwl(0 {vdd} 280n {vdd} 280.5n 0)
rtrk trksrc trk 50
vclkc clkcsrc 0 0
rclkc clkcsrc clkc 50
xdut topp topn vref trk vdda vssa vsub topswitch
xcomparator topp topn clkc comp vdda vssa vsub comparator
ccomp comp 0 5f

.control
set num_threads=1
save v(topp) v(topn) v(vrefsrc)
tran 10p 320n 0 0.5n uic
let err = max(abs(v(topp)-v(vrefsrc)), abs(v(topn)-v(vrefsrc)))
let win = time le 279n
let tq = vecmax(time*((err gt 0.44m) and win))
let settle_ns = 1e9*tq
echo "settle_ns = $&settle_ns"
let before = (time ge 278n) and (time le 279n)
let after = (time ge 310n) and (time le 320n)
let ed = vecmax(abs(err*before))
let error_mv = 1e3*ed
echo "error_mv = $&error_mv"
let d = v(topp)-v(topn)
let cm = (v(topp)+v(topn))/2
let db = mean(d*before)/mean(before)
let da = mean(d*after)/mean(after)
let cb = mean(cm*before)/mean(before)
let ca = mean(cm*after)/mean(after)
let injection_diff_mv = 1e3*(da-db)
let injection_cm_mv = 1e3*(ca-cb)
echo "injection_diff_mv = $&injection_diff_mv"
echo "injection_cm_mv = $&injection_cm_mv"
.endc
.end
