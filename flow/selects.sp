sar_logic alone on transistors: latest select edge after each rising clk edge

vddd vddd 0 {vddd}
vssd vssd 0 0
vdda vdda 0 {vdd}

* clk at 16 MHz and the controller's inputs, each through 50 ohm with 0.5 ns edges.
* start stays high for back-to-back conversions, the first in the extended range
* and the second in the normal range, and comp alternates one decision to the next.
vclk clksrc 0 pulse(0 {vddd} 50n 0.5n 0.5n 30.75n 62.5n)
vrst rstsrc 0 pwl(0 0 20n 0 20.5n {vddd})
vstart startsrc 0 pwl(0 0 10n 0 10.5n {vddd})
vrange rangesrc 0 pwl(0 {vddd} 550n {vddd} 550.5n 0)
vcomp compsrc 0 pulse(0 {vddd} 84n 0.5n 0.5n 62n 125n)
rclk clksrc clk 50
rrst rstsrc rst_n 50
rstart startsrc start 50
rrange rangesrc range 50
rcomp compsrc comp 50

xdut clk cmp_en comp data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 done
+ range rst_n s0 s10 s1 s2 s3 s4 s5 s6 s7 s8 s9 start trkt un0 un10 un1 un2 un3 un4 un5
+ un6 un7 un8 un9 up0 up10 up1 up2 up3 up4 up5 up6 up7 up8 up9 vssd vddd sar_logic

* Select loads as in the top level: the input inverters of the bitswitch driver
* of each half (s to both halves, up and un to one each) and 8 fF of route.
.subckt select_inputs s u vdda vssa
xps sb s vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns sb s vssa vssa sky130_fd_pr__nfet_01v8 l=4 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu ub u vdda vdda sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnu ub u vssa vssa sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends select_inputs

xlp0 s0 up0 vdda 0 select_inputs
xln0 s0 un0 vdda 0 select_inputs
xlp1 s1 up1 vdda 0 select_inputs
xln1 s1 un1 vdda 0 select_inputs
xlp2 s2 up2 vdda 0 select_inputs
xln2 s2 un2 vdda 0 select_inputs
xlp3 s3 up3 vdda 0 select_inputs
xln3 s3 un3 vdda 0 select_inputs
xlp4 s4 up4 vdda 0 select_inputs
xln4 s4 un4 vdda 0 select_inputs
xlp5 s5 up5 vdda 0 select_inputs
xln5 s5 un5 vdda 0 select_inputs
xlp6 s6 up6 vdda 0 select_inputs
xln6 s6 un6 vdda 0 select_inputs
xlp7 s7 up7 vdda 0 select_inputs
xln7 s7 un7 vdda 0 select_inputs
xlp8 s8 up8 vdda 0 select_inputs
xln8 s8 un8 vdda 0 select_inputs
xlp9 s9 up9 vdda 0 select_inputs
xln9 s9 un9 vdda 0 select_inputs
xlp10 s10 up10 vdda 0 select_inputs
xln10 s10 un10 vdda 0 select_inputs
cws0 s0 0 8f
cws1 s1 0 8f
cws2 s2 0 8f
cws3 s3 0 8f
cws4 s4 0 8f
cws5 s5 0 8f
cws6 s6 0 8f
cws7 s7 0 8f
cws8 s8 0 8f
cws9 s9 0 8f
cws10 s10 0 8f
cwup0 up0 0 8f
cwup1 up1 0 8f
cwup2 up2 0 8f
cwup3 up3 0 8f
cwup4 up4 0 8f
cwup5 up5 0 8f
cwup6 up6 0 8f
cwup7 up7 0 8f
cwup8 up8 0 8f
cwup9 up9 0 8f
cwup10 up10 0 8f
cwun0 un0 0 8f
cwun1 un1 0 8f
cwun2 un2 0 8f
cwun3 un3 0 8f
cwun4 un4 0 8f
cwun5 un5 0 8f
cwun6 un6 0 8f
cwun7 un7 0 8f
cwun8 un8 0 8f
cwun9 un9 0 8f
cwun10 un10 0 8f
cwtrkt trkt 0 8f
cwcmpen cmp_en 0 8f

.control
set num_threads=1
save v(clk) v(vddd) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(up0) v(up1) v(up2) v(up3) v(up4) v(up5) v(up6) v(up7) v(up8) v(up9) v(up10) v(un0) v(un1) v(un2) v(un3) v(un4) v(un5) v(un6) v(un7) v(un8) v(un9) v(un10)
tran 50p 1395n 0 100p
let vh = 0.5*v(vddd)

* Each window runs from 1 ns before a rising clk edge to 30 ns after it, over the
* 22 edges up to the first trial of the second conversion. A select's edge is the
* last time point on the side it leaves, and so is the clk edge's, so each is
* early by less than the simulator's step at that crossing.
let latest = -1
let active = 0
let edge = 0
while edge < 22
  let start_time = 49n + edge*62.5n
  let end_time = start_time + 31n
  let before = (time ge start_time) and (time le start_time + 3n)
  let clk_edge = vecmax(time*(before and (v(clk) lt vh)))
  let window = (time ge start_time) and (time le end_time)
  let final = (time ge end_time - 0.1n) and (time le end_time)
  let last = 0
  foreach select s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 un0 un1 un2 un3 un4 un5 un6 un7 un8 un9 un10
    let high = v($select) gt vh
    let settled = vecmax(high*final)
    let moved = vecmax(time*(window and (high ne settled)))
    let last = max(last, moved)
  end
  if last gt 0
    let active = active + 1
    let latest = max(latest, 1e9*(last - clk_edge))
  end
  let edge = edge + 1
end
echo "delay_ns = $&latest"
echo "active_edges = $&active"
.endc
.end
