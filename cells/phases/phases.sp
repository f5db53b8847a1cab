phases block bench: clkc fall delay, glitch-free gating and trka

vdda vdda 0 {vdd}
vssa vssa 0 0
vsub vsub 0 0

* clk at 16 MHz, cmp_en moved 0.5 ns or 2.5 ns after a rising edge, trkt toggled once
vclk clksrc 0 pulse(0 {vddd} 10n 0.5n 0.5n 30.75n 62.5n)
ven ensrc 0 pwl(0 0 10.5n 0 11.0n {vddd} 135.5n {vddd} 136.0n 0 200.0n 0 200.5n {vddd} 325.0n {vddd} 325.5n 0 385.5n 0 386.0n {vddd})
vtrk trksrc 0 pwl(0 {vddd} 260n {vddd} 260.5n 0 320n 0 320.5n {vddd})
rclk clksrc clk 50
ren ensrc cmp_en 50
rtrk trksrc trkt 50

xdut clk cmp_en trkt clkc trka vdda vssa vsub phases
cclkc clkc 0 30f
ctrka trka 0 20f

.control
set num_threads=1
save v(clk) v(cmp_en) v(clkc) v(trkt) v(trka) v(vdda)
tran 10p 520n 0 50p
let vh = 0.5*v(vdda)
let vl = 0.1*v(vdda)
* fall delay: clk at half swing to clkc at half swing
let win = (time ge 72.5n) and (time le 87.5n)
let tclk = vecmin(time + 1 - ((v(clk) gt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) lt vh) and win))
let fall1 = 1e9*(tc - tclk)
let win = (time ge 135.0n) and (time le 150.0n)
let tclk = vecmin(time + 1 - ((v(clk) gt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) lt vh) and win))
let fall2 = 1e9*(tc - tclk)
let win = (time ge 260.0n) and (time le 275.0n)
let tclk = vecmin(time + 1 - ((v(clk) gt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) lt vh) and win))
let fall4 = 1e9*(tc - tclk)
let win = (time ge 322.5n) and (time le 337.5n)
let tclk = vecmin(time + 1 - ((v(clk) gt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) lt vh) and win))
let fall5 = 1e9*(tc - tclk)
let win = (time ge 447.5n) and (time le 462.5n)
let tclk = vecmin(time + 1 - ((v(clk) gt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) lt vh) and win))
let fall7 = 1e9*(tc - tclk)
let clkc_fall_min_ns = min(min(min(min(fall1, fall2), fall4), fall5), fall7)
let clkc_fall_max_ns = max(max(max(max(fall1, fall2), fall4), fall5), fall7)
echo "clkc_fall_min_ns = $&clkc_fall_min_ns"
echo "clkc_fall_max_ns = $&clkc_fall_max_ns"
* rise delay after the falling clk edge
let win = (time ge 41.25n) and (time le 56.25n)
let tclk = vecmin(time + 1 - ((v(clk) lt vh) and win))
let tc = vecmin(time + 1 - ((v(clkc) gt vh) and win))
let clkc_rise_ns = 1e9*(tc - tclk)
echo "clkc_rise_ns = $&clkc_rise_ns"
* clkc must stay low from 6 ns after each rising edge to the next falling edge,
* and for the whole low phase when cmp_en is 0
let low = ((time ge 16.0n) and (time le 41.0n)) or ((time ge 78.5n) and (time le 103.5n)) or ((time ge 141.0n) and (time le 166.0n)) or ((time ge 203.5n) and (time le 228.5n))
let low = low or ((time ge 266.0n) and (time le 291.0n))
let low = low or ((time ge 328.5n) and (time le 353.5n))
let low = low or ((time ge 391.0n) and (time le 416.0n))
let low = low or ((time ge 453.5n) and (time le 478.5n))
let low = low or ((time ge 166.0n) and (time le 199.0n))
let low = low or ((time ge 353.5n) and (time le 386.5n))
let clkc_glitch_v = vecmax(v(clkc)*low)
echo "clkc_glitch_v = $&clkc_glitch_v"
* trka follows trkt
let win = (time ge 260n) and (time le 280n)
let t1 = vecmin(time + 1 - ((v(trkt) lt vh) and win))
let t2 = vecmin(time + 1 - ((v(trka) lt vh) and win))
let trka_delay_ns = 1e9*(t2 - t1)
echo "trka_delay_ns = $&trka_delay_ns"
.endc
.end
