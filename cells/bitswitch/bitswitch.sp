bitswitch block bench: branch settling, break-before-make and held-plate leakage

* Each weight drives its own group capacitance to ground (the top plate floats
* during trials, so this load is the pessimistic one). From 650 ns u lags s by
* 1 ns to cover skew between the selects.
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vssa vssa 0 0
vsub vsub 0 0
vvin vinsrc 0 0.85
vvref vrefsrc 0 {vref}

.param tedge=0.5n
vs ssrc 0 pwl(0 {vddd} 100n {vddd} '100n+tedge' 0 400n 0 '400n+tedge' {vddd}
+ 500n {vddd} '500n+tedge' 0 600n 0 '600n+tedge' {vddd}
+ 650n {vddd} '650n+tedge' 0 700n 0 '700n+tedge' {vddd})
vu usrc 0 pwl(0 0 200n 0 '200n+tedge' {vddd} 300n {vddd} '300n+tedge' 0
+ 500n 0 '500n+tedge' {vddd} 600n {vddd} '600n+tedge' 0
+ 651n 0 '651n+tedge' {vddd} 701n {vddd} '701n+tedge' 0)
rs ssrc s 50
ru usrc u 50

* weight 512
rin9 vinsrc vin9 200
rref9 vrefsrc vref9 50
x9 vin9 vref9 out9 s u vdda vssa vsub bitswitch_512
xc9 out9 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=512
itest9 out9 0 0

* weight 64
rin6 vinsrc vin6 200
rref6 vrefsrc vref6 50
x6 vin6 vref6 out6 s u vdda vssa vsub bitswitch_64
xc6 out6 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=64
itest6 out6 0 0

* weight 2
rin1 vinsrc vin1 200
rref1 vrefsrc vref1 50
x1 vin1 vref1 out1 s u vdda vssa vsub bitswitch_2
xc1 out1 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=2
itest1 out1 0 0

* weight 1
rin0 vinsrc vin0 200
rref0 vrefsrc vref0 50
x0 vin0 vref0 out0 s u vdda vssa vsub bitswitch_1
xc0 out0 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1
itest0 out0 0 0

* one unit to read the unit capacitance of the corner
vunit unit 0 dc 0 ac 1
xcu unit 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=1

.control
set num_threads=1

* unit capacitance of the corner
ac lin 1 1e6 1e6
let cunit = mag(i(vunit))/(2*pi*1e6)
set cu = "$&cunit"
op
let vhigh = v(vddd)
set vh = "$&vhigh"

* held-plate shift from the off branches (DC), input at both ends and mid
alter vs dc=$vh
alter vu dc=0
dc vvin 0 1.2 0.3
let e = max(max(abs(v(out9)-v(vin9)), abs(v(out6)-v(vin6))), max(abs(v(out1)-v(vin1)), abs(v(out0)-v(vin0))))
let leak_track_lsb = vecmax(e)*1024/1.8
echo "leak_track_lsb = $&leak_track_lsb"
echo "leak_lsb = $&leak_track_lsb"
alter vs dc=0
alter vu dc=$vh
dc vvin 0 1.2 0.3
let e = max(max(abs(v(out9)-v(vref9)), abs(v(out6)-v(vref6))), max(abs(v(out1)-v(vref1)), abs(v(out0)-v(vref0))))
let leak_vref_lsb = vecmax(e)*1024/1.8
echo "leak_vref_lsb = $&leak_vref_lsb"
echo "leak_lsb = $&leak_vref_lsb"
alter vs dc=0
alter vu dc=0
dc vvin 0 1.2 0.3
let e = max(max(abs(v(out9)), abs(v(out6))), max(abs(v(out1)), abs(v(out0))))
let leak_vssa_lsb = vecmax(e)*1024/1.8
echo "leak_vssa_lsb = $&leak_vssa_lsb"
echo "leak_lsb = $&leak_vssa_lsb"

* input-branch on-resistance over the normal and the extended range
alter vs dc=$vh
alter vu dc=0
alter itest9 dc=10u
alter itest6 dc=1.25u
alter itest1 dc=1u
alter itest0 dc=1u
dc vvin 0.15 1.05 0.025
let ron = (v(vin9)-v(out9))/10u
let ron9_max = vecmax(ron)
let dtau9_normal_ns = (vecmax(ron)-vecmin(ron))*512*$cu*1e9
echo "ron9_max = $&ron9_max"
echo "dtau9_normal_ns = $&dtau9_normal_ns"
let ron = (v(vin6)-v(out6))/1.25u
let ron6_max = vecmax(ron)
let dtau6_normal_ns = (vecmax(ron)-vecmin(ron))*64*$cu*1e9
echo "ron6_max = $&ron6_max"
echo "dtau6_normal_ns = $&dtau6_normal_ns"
let ron = (v(vin1)-v(out1))/1u
let ron1_max = vecmax(ron)
let dtau1_normal_ns = (vecmax(ron)-vecmin(ron))*2*$cu*1e9
echo "ron1_max = $&ron1_max"
echo "dtau1_normal_ns = $&dtau1_normal_ns"
let ron = (v(vin0)-v(out0))/1u
let ron0_max = vecmax(ron)
let dtau0_normal_ns = (vecmax(ron)-vecmin(ron))*1*$cu*1e9
echo "ron0_max = $&ron0_max"
echo "dtau0_normal_ns = $&dtau0_normal_ns"
dc vvin 0 1.2 0.025
let ron = (v(vin9)-v(out9))/10u
let ron9_max = vecmax(ron)
let dtau9_extended_ns = (vecmax(ron)-vecmin(ron))*512*$cu*1e9
echo "dtau9_extended_ns = $&dtau9_extended_ns"
let ron = (v(vin6)-v(out6))/1.25u
let ron6_max = vecmax(ron)
let dtau6_extended_ns = (vecmax(ron)-vecmin(ron))*64*$cu*1e9
echo "dtau6_extended_ns = $&dtau6_extended_ns"
let ron = (v(vin1)-v(out1))/1u
let ron1_max = vecmax(ron)
let dtau1_extended_ns = (vecmax(ron)-vecmin(ron))*2*$cu*1e9
echo "dtau1_extended_ns = $&dtau1_extended_ns"
let ron = (v(vin0)-v(out0))/1u
let ron0_max = vecmax(ron)
let dtau0_extended_ns = (vecmax(ron)-vecmin(ron))*1*$cu*1e9
echo "dtau0_extended_ns = $&dtau0_extended_ns"
alter itest9 dc=0
alter itest6 dc=0
alter itest1 dc=0
alter itest0 dc=0

* switching sequence
alter vvin dc=0.85
tran 10p 760n 0 20p
let thl = 0.1*v(vdda)
let thh = 0.9*v(vdda)

* weight 512
let a9 = (v(x9.an) gt thl) or (v(x9.ap) lt thh)
let r9 = (v(x9.rn) gt thl) or (v(x9.rp) lt thh)
let g9 = v(x9.gn) gt thl
let ovl9 = (a9 and r9) or (a9 and g9) or (r9 and g9)
let overlap9 = vecmax(ovl9)
echo "overlap9 = $&overlap9"
let win = (time ge 100n) and (time le 150n)
let t1gap = vecmin(time + 1 - (g9 and win)) - vecmax(time*(a9 and win))
let win = (time ge 200n) and (time le 250n)
let t5gap = vecmin(time + 1 - (r9 and win)) - vecmax(time*(g9 and win))
let win = (time ge 300n) and (time le 350n)
let t6gap = vecmin(time + 1 - (g9 and win)) - vecmax(time*(r9 and win))
let win = (time ge 400n) and (time le 450n)
let t3gap = vecmin(time + 1 - (a9 and win)) - vecmax(time*(g9 and win))
let win = (time ge 500n) and (time le 550n)
let t2gap = vecmin(time + 1 - (r9 and win)) - vecmax(time*(a9 and win))
let win = (time ge 600n) and (time le 650n)
let t4gap = vecmin(time + 1 - (a9 and win)) - vecmax(time*(r9 and win))
let win = (time ge 650n) and (time le 700n)
let t7gap = vecmin(time + 1 - (r9 and win)) - vecmax(time*(a9 and win))
let win = (time ge 700n) and (time le 750n)
let t8gap = vecmin(time + 1 - (a9 and win)) - vecmax(time*(r9 and win))
let gap9_min_ns = 1e9*min(min(min(t1gap, t5gap), min(t6gap, t3gap)), min(min(t2gap, t4gap), min(t7gap, t8gap)))
echo "gap9_min_ns = $&gap9_min_ns"
echo "gap_ns = $&gap9_min_ns"
let eref = abs(v(vrefsrc)-v(out9))
let essa = abs(v(out9))
let ein = abs(v(vinsrc)-v(out9))
let win = (time ge 200n) and (time le 290n)
let t10 = vecmax(time*((eref gt 0.0900) and win))
let t1 = vecmax(time*((eref gt 0.00900) and win))
let tq = vecmax(time*((eref gt 0.44m) and win))
let tau9_ref_ns = 1e9*(t1-t10)/ln(10)
let settle9_ref_ns = 1e9*(tq-200n)
echo "tau9_ref_ns = $&tau9_ref_ns"
echo "tau_ns = $&tau9_ref_ns"
echo "settle9_ref_ns = $&settle9_ref_ns"
let win = (time ge 300n) and (time le 390n)
let t10 = vecmax(time*((essa gt 0.0900) and win))
let t1 = vecmax(time*((essa gt 0.00900) and win))
let tq = vecmax(time*((essa gt 0.44m) and win))
let tau9_ssa_ns = 1e9*(t1-t10)/ln(10)
let settle9_ssa_ns = 1e9*(tq-300n)
echo "tau9_ssa_ns = $&tau9_ssa_ns"
echo "tau_ns = $&tau9_ssa_ns"
echo "settle9_ssa_ns = $&settle9_ssa_ns"
let win = (time ge 400n) and (time le 490n)
let t10 = vecmax(time*((ein gt 0.0850) and win))
let t1 = vecmax(time*((ein gt 0.00850) and win))
let tq = vecmax(time*((ein gt 0.44m) and win))
let tau9_in_ns = 1e9*(t1-t10)/ln(10)
let settle9_in_ns = 1e9*(tq-400n)
echo "tau9_in_ns = $&tau9_in_ns"
echo "tau_ns = $&tau9_in_ns"
echo "settle9_in_ns = $&settle9_in_ns"

* weight 64
let a6 = (v(x6.an) gt thl) or (v(x6.ap) lt thh)
let r6 = (v(x6.rn) gt thl) or (v(x6.rp) lt thh)
let g6 = v(x6.gn) gt thl
let ovl6 = (a6 and r6) or (a6 and g6) or (r6 and g6)
let overlap6 = vecmax(ovl6)
echo "overlap6 = $&overlap6"
let win = (time ge 100n) and (time le 150n)
let t1gap = vecmin(time + 1 - (g6 and win)) - vecmax(time*(a6 and win))
let win = (time ge 200n) and (time le 250n)
let t5gap = vecmin(time + 1 - (r6 and win)) - vecmax(time*(g6 and win))
let win = (time ge 300n) and (time le 350n)
let t6gap = vecmin(time + 1 - (g6 and win)) - vecmax(time*(r6 and win))
let win = (time ge 400n) and (time le 450n)
let t3gap = vecmin(time + 1 - (a6 and win)) - vecmax(time*(g6 and win))
let win = (time ge 500n) and (time le 550n)
let t2gap = vecmin(time + 1 - (r6 and win)) - vecmax(time*(a6 and win))
let win = (time ge 600n) and (time le 650n)
let t4gap = vecmin(time + 1 - (a6 and win)) - vecmax(time*(r6 and win))
let win = (time ge 650n) and (time le 700n)
let t7gap = vecmin(time + 1 - (r6 and win)) - vecmax(time*(a6 and win))
let win = (time ge 700n) and (time le 750n)
let t8gap = vecmin(time + 1 - (a6 and win)) - vecmax(time*(r6 and win))
let gap6_min_ns = 1e9*min(min(min(t1gap, t5gap), min(t6gap, t3gap)), min(min(t2gap, t4gap), min(t7gap, t8gap)))
echo "gap6_min_ns = $&gap6_min_ns"
echo "gap_ns = $&gap6_min_ns"
let eref = abs(v(vrefsrc)-v(out6))
let essa = abs(v(out6))
let ein = abs(v(vinsrc)-v(out6))
let win = (time ge 200n) and (time le 290n)
let t10 = vecmax(time*((eref gt 0.0900) and win))
let t1 = vecmax(time*((eref gt 0.00900) and win))
let tq = vecmax(time*((eref gt 0.44m) and win))
let tau6_ref_ns = 1e9*(t1-t10)/ln(10)
let settle6_ref_ns = 1e9*(tq-200n)
echo "tau6_ref_ns = $&tau6_ref_ns"
echo "tau_ns = $&tau6_ref_ns"
echo "settle6_ref_ns = $&settle6_ref_ns"
let win = (time ge 300n) and (time le 390n)
let t10 = vecmax(time*((essa gt 0.0900) and win))
let t1 = vecmax(time*((essa gt 0.00900) and win))
let tq = vecmax(time*((essa gt 0.44m) and win))
let tau6_ssa_ns = 1e9*(t1-t10)/ln(10)
let settle6_ssa_ns = 1e9*(tq-300n)
echo "tau6_ssa_ns = $&tau6_ssa_ns"
echo "tau_ns = $&tau6_ssa_ns"
echo "settle6_ssa_ns = $&settle6_ssa_ns"
let win = (time ge 400n) and (time le 490n)
let t10 = vecmax(time*((ein gt 0.0850) and win))
let t1 = vecmax(time*((ein gt 0.00850) and win))
let tq = vecmax(time*((ein gt 0.44m) and win))
let tau6_in_ns = 1e9*(t1-t10)/ln(10)
let settle6_in_ns = 1e9*(tq-400n)
echo "tau6_in_ns = $&tau6_in_ns"
echo "tau_ns = $&tau6_in_ns"
echo "settle6_in_ns = $&settle6_in_ns"

* weight 2
let a1 = (v(x1.an) gt thl) or (v(x1.ap) lt thh)
let r1 = (v(x1.rn) gt thl) or (v(x1.rp) lt thh)
let g1 = v(x1.gn) gt thl
let ovl1 = (a1 and r1) or (a1 and g1) or (r1 and g1)
let overlap1 = vecmax(ovl1)
echo "overlap1 = $&overlap1"
let win = (time ge 100n) and (time le 150n)
let t1gap = vecmin(time + 1 - (g1 and win)) - vecmax(time*(a1 and win))
let win = (time ge 200n) and (time le 250n)
let t5gap = vecmin(time + 1 - (r1 and win)) - vecmax(time*(g1 and win))
let win = (time ge 300n) and (time le 350n)
let t6gap = vecmin(time + 1 - (g1 and win)) - vecmax(time*(r1 and win))
let win = (time ge 400n) and (time le 450n)
let t3gap = vecmin(time + 1 - (a1 and win)) - vecmax(time*(g1 and win))
let win = (time ge 500n) and (time le 550n)
let t2gap = vecmin(time + 1 - (r1 and win)) - vecmax(time*(a1 and win))
let win = (time ge 600n) and (time le 650n)
let t4gap = vecmin(time + 1 - (a1 and win)) - vecmax(time*(r1 and win))
let win = (time ge 650n) and (time le 700n)
let t7gap = vecmin(time + 1 - (r1 and win)) - vecmax(time*(a1 and win))
let win = (time ge 700n) and (time le 750n)
let t8gap = vecmin(time + 1 - (a1 and win)) - vecmax(time*(r1 and win))
let gap1_min_ns = 1e9*min(min(min(t1gap, t5gap), min(t6gap, t3gap)), min(min(t2gap, t4gap), min(t7gap, t8gap)))
echo "gap1_min_ns = $&gap1_min_ns"
echo "gap_ns = $&gap1_min_ns"
let eref = abs(v(vrefsrc)-v(out1))
let essa = abs(v(out1))
let ein = abs(v(vinsrc)-v(out1))
let win = (time ge 200n) and (time le 290n)
let t10 = vecmax(time*((eref gt 0.0900) and win))
let t1 = vecmax(time*((eref gt 0.00900) and win))
let tq = vecmax(time*((eref gt 0.44m) and win))
let tau1_ref_ns = 1e9*(t1-t10)/ln(10)
let settle1_ref_ns = 1e9*(tq-200n)
echo "tau1_ref_ns = $&tau1_ref_ns"
echo "tau_ns = $&tau1_ref_ns"
echo "settle1_ref_ns = $&settle1_ref_ns"
let win = (time ge 300n) and (time le 390n)
let t10 = vecmax(time*((essa gt 0.0900) and win))
let t1 = vecmax(time*((essa gt 0.00900) and win))
let tq = vecmax(time*((essa gt 0.44m) and win))
let tau1_ssa_ns = 1e9*(t1-t10)/ln(10)
let settle1_ssa_ns = 1e9*(tq-300n)
echo "tau1_ssa_ns = $&tau1_ssa_ns"
echo "tau_ns = $&tau1_ssa_ns"
echo "settle1_ssa_ns = $&settle1_ssa_ns"
let win = (time ge 400n) and (time le 490n)
let t10 = vecmax(time*((ein gt 0.0850) and win))
let t1 = vecmax(time*((ein gt 0.00850) and win))
let tq = vecmax(time*((ein gt 0.44m) and win))
let tau1_in_ns = 1e9*(t1-t10)/ln(10)
let settle1_in_ns = 1e9*(tq-400n)
echo "tau1_in_ns = $&tau1_in_ns"
echo "tau_ns = $&tau1_in_ns"
echo "settle1_in_ns = $&settle1_in_ns"

* weight 1
let a0 = (v(x0.an) gt thl) or (v(x0.ap) lt thh)
let r0 = (v(x0.rn) gt thl) or (v(x0.rp) lt thh)
let g0 = v(x0.gn) gt thl
let ovl0 = (a0 and r0) or (a0 and g0) or (r0 and g0)
let overlap0 = vecmax(ovl0)
echo "overlap0 = $&overlap0"
let win = (time ge 100n) and (time le 150n)
let t1gap = vecmin(time + 1 - (g0 and win)) - vecmax(time*(a0 and win))
let win = (time ge 200n) and (time le 250n)
let t5gap = vecmin(time + 1 - (r0 and win)) - vecmax(time*(g0 and win))
let win = (time ge 300n) and (time le 350n)
let t6gap = vecmin(time + 1 - (g0 and win)) - vecmax(time*(r0 and win))
let win = (time ge 400n) and (time le 450n)
let t3gap = vecmin(time + 1 - (a0 and win)) - vecmax(time*(g0 and win))
let win = (time ge 500n) and (time le 550n)
let t2gap = vecmin(time + 1 - (r0 and win)) - vecmax(time*(a0 and win))
let win = (time ge 600n) and (time le 650n)
let t4gap = vecmin(time + 1 - (a0 and win)) - vecmax(time*(r0 and win))
let win = (time ge 650n) and (time le 700n)
let t7gap = vecmin(time + 1 - (r0 and win)) - vecmax(time*(a0 and win))
let win = (time ge 700n) and (time le 750n)
let t8gap = vecmin(time + 1 - (a0 and win)) - vecmax(time*(r0 and win))
let gap0_min_ns = 1e9*min(min(min(t1gap, t5gap), min(t6gap, t3gap)), min(min(t2gap, t4gap), min(t7gap, t8gap)))
echo "gap0_min_ns = $&gap0_min_ns"
echo "gap_ns = $&gap0_min_ns"
let eref = abs(v(vrefsrc)-v(out0))
let essa = abs(v(out0))
let ein = abs(v(vinsrc)-v(out0))
let win = (time ge 200n) and (time le 290n)
let t10 = vecmax(time*((eref gt 0.0900) and win))
let t1 = vecmax(time*((eref gt 0.00900) and win))
let tq = vecmax(time*((eref gt 0.44m) and win))
let tau0_ref_ns = 1e9*(t1-t10)/ln(10)
let settle0_ref_ns = 1e9*(tq-200n)
echo "tau0_ref_ns = $&tau0_ref_ns"
echo "tau_ns = $&tau0_ref_ns"
echo "settle0_ref_ns = $&settle0_ref_ns"
let win = (time ge 300n) and (time le 390n)
let t10 = vecmax(time*((essa gt 0.0900) and win))
let t1 = vecmax(time*((essa gt 0.00900) and win))
let tq = vecmax(time*((essa gt 0.44m) and win))
let tau0_ssa_ns = 1e9*(t1-t10)/ln(10)
let settle0_ssa_ns = 1e9*(tq-300n)
echo "tau0_ssa_ns = $&tau0_ssa_ns"
echo "tau_ns = $&tau0_ssa_ns"
echo "settle0_ssa_ns = $&settle0_ssa_ns"
let win = (time ge 400n) and (time le 490n)
let t10 = vecmax(time*((ein gt 0.0850) and win))
let t1 = vecmax(time*((ein gt 0.00850) and win))
let tq = vecmax(time*((ein gt 0.44m) and win))
let tau0_in_ns = 1e9*(t1-t10)/ln(10)
let settle0_in_ns = 1e9*(tq-400n)
echo "tau0_in_ns = $&tau0_in_ns"
echo "tau_ns = $&tau0_in_ns"
echo "settle0_in_ns = $&settle0_in_ns"
.endc
.end
