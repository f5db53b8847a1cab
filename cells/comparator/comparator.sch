v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -400 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -360 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -320 0 0 {name=p3 lab=clkc}
C {devices/opin.sym} -200 -280 0 0 {name=p4 lab=comp}
C {devices/iopin.sym} -200 -240 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 -200 0 0 {name=p6 lab=vssa}
C {devices/iopin.sym} -200 -160 0 0 {name=p7 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M13
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 2 0 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 0 0 0 {name=l4 sig_type=std_logic lab=clkc}
T {clock inverters on vdda} -40 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=M14
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 230 2 0 {name=l5 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 20 290 2 0 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 20 260 2 0 {name=l7 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} -20 260 0 0 {name=l8 sig_type=std_logic lab=clkc}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M15
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l9 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 320 30 2 0 {name=l10 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 320 0 2 0 {name=l11 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M16
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 230 2 0 {name=l13 sig_type=std_logic lab=clki}
C {devices/lab_pin.sym} 320 290 2 0 {name=l14 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 320 260 2 0 {name=l15 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 280 260 0 0 {name=l16 sig_type=std_logic lab=clkb}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 2 0 {name=l17 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 620 30 2 0 {name=l18 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 0 2 0 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=clki}
T {reset of dp and dn} 560 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -30 2 0 {name=l21 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 920 30 2 0 {name=l22 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 0 2 0 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 880 0 0 0 {name=l24 sig_type=std_logic lab=clki}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=M2
L=0.75
W=60
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 230 2 0 {name=l25 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 290 2 0 {name=l26 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 260 2 0 {name=l27 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 580 260 0 0 {name=l28 sig_type=std_logic lab=inp}
T {W 60 L 0.75: offset sigma 1.5 mV, gm/Id about 17 at fast_hot} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 260 0 0 {name=M3
L=0.75
W=60
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 920 230 2 0 {name=l29 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 920 290 2 0 {name=l30 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 260 2 0 {name=l31 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 880 260 0 0 {name=l32 sig_type=std_logic lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 490 2 0 {name=l33 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 550 2 0 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 620 520 2 0 {name=l35 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 580 520 0 0 {name=l36 sig_type=std_logic lab=clki}
T {W 1 L 0.5: current-limited tail, T_int 2.8 to 3.9 ns at the three corners, 4.9 ns at ss 125 C (noise bench, extracted)} 560 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M12
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 2 0 {name=l37 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1220 30 2 0 {name=l38 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1220 0 2 0 {name=l39 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=clkb}
T {W 4: 1 mV decided in 4.24 ns at slow_cold, extracted} 1160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=M8
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 2 0 {name=l41 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1220 290 2 0 {name=l42 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1220 260 2 0 {name=l43 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l44 sig_type=std_logic lab=ln}
T {L 0.3: latch mismatch small after the first-stage gain} 1160 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 260 0 0 {name=M9
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 230 2 0 {name=l45 sig_type=std_logic lab=tail2}
C {devices/lab_pin.sym} 1520 290 2 0 {name=l46 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1520 260 2 0 {name=l47 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l48 sig_type=std_logic lab=lp}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=M6
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 490 2 0 {name=l49 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1220 550 2 0 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1220 520 2 0 {name=l51 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l52 sig_type=std_logic lab=ln}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=M7
L=0.3
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1520 490 2 0 {name=l53 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 1520 550 2 0 {name=l54 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 520 2 0 {name=l55 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l56 sig_type=std_logic lab=lp}
C {sky130_fd_pr/nfet_01v8.sym} 1800 520 0 0 {name=M10
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 490 2 0 {name=l57 sig_type=std_logic lab=lp}
C {devices/lab_pin.sym} 1820 550 2 0 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1820 520 2 0 {name=l59 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l60 sig_type=std_logic lab=dp}
T {W 4: lp and ln stay low until dp and dn reach about 0.8 V, for first-stage gain} 1760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=M11
L=0.3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2120 490 2 0 {name=l61 sig_type=std_logic lab=ln}
C {devices/lab_pin.sym} 2120 550 2 0 {name=l62 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2120 520 2 0 {name=l63 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l64 sig_type=std_logic lab=dn}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M29
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 -30 2 0 {name=l65 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2420 30 2 0 {name=l66 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 2420 0 2 0 {name=l67 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l68 sig_type=std_logic lab=lp}
T {equal inverters: the loads on lp and ln do not depend on the state the latch holds} 2360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 260 0 0 {name=M30
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 230 2 0 {name=l69 sig_type=std_logic lab=lpb}
C {devices/lab_pin.sym} 2420 290 2 0 {name=l70 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 260 2 0 {name=l71 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2380 260 0 0 {name=l72 sig_type=std_logic lab=lp}
C {sky130_fd_pr/pfet_01v8.sym} 2700 0 0 0 {name=M31
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 -30 2 0 {name=l73 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2720 30 2 0 {name=l74 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 2720 0 2 0 {name=l75 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l76 sig_type=std_logic lab=ln}
C {sky130_fd_pr/nfet_01v8.sym} 2700 260 0 0 {name=M32
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 230 2 0 {name=l77 sig_type=std_logic lab=lnb}
C {devices/lab_pin.sym} 2720 290 2 0 {name=l78 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2720 260 2 0 {name=l79 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2680 260 0 0 {name=l80 sig_type=std_logic lab=ln}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M17
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 -30 2 0 {name=l81 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3020 30 2 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 0 2 0 {name=l83 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l84 sig_type=std_logic lab=lpb}
T {NAND latch: holds comp while lpb and lnb sit high in reset} 2960 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M18
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3320 -30 2 0 {name=l85 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3320 30 2 0 {name=l86 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3320 0 2 0 {name=l87 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l88 sig_type=std_logic lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 3000 260 0 0 {name=M19
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 230 2 0 {name=l89 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3020 290 2 0 {name=l90 sig_type=std_logic lab=qm}
C {devices/lab_pin.sym} 3020 260 2 0 {name=l91 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2980 260 0 0 {name=l92 sig_type=std_logic lab=lpb}
C {sky130_fd_pr/nfet_01v8.sym} 3000 520 0 0 {name=M20
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 490 2 0 {name=l93 sig_type=std_logic lab=qm}
C {devices/lab_pin.sym} 3020 550 2 0 {name=l94 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3020 520 2 0 {name=l95 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2980 520 0 0 {name=l96 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=M21
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 -30 2 0 {name=l97 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3620 30 2 0 {name=l98 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3620 0 2 0 {name=l99 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3580 0 0 0 {name=l100 sig_type=std_logic lab=lnb}
C {sky130_fd_pr/pfet_01v8.sym} 3900 0 0 0 {name=M22
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3920 -30 2 0 {name=l101 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3920 30 2 0 {name=l102 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3920 0 2 0 {name=l103 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3880 0 0 0 {name=l104 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 3600 260 0 0 {name=M23
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 230 2 0 {name=l105 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 3620 290 2 0 {name=l106 sig_type=std_logic lab=qbm}
C {devices/lab_pin.sym} 3620 260 2 0 {name=l107 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 3580 260 0 0 {name=l108 sig_type=std_logic lab=lnb}
C {sky130_fd_pr/nfet_01v8.sym} 3600 520 0 0 {name=M24
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 490 2 0 {name=l109 sig_type=std_logic lab=qbm}
C {devices/lab_pin.sym} 3620 550 2 0 {name=l110 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3620 520 2 0 {name=l111 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 3580 520 0 0 {name=l112 sig_type=std_logic lab=q}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M25
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 -30 2 0 {name=l113 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4220 30 2 0 {name=l114 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 4220 0 2 0 {name=l115 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4180 0 0 0 {name=l116 sig_type=std_logic lab=qb}
T {equal inverters on q and qb keep the latch loads matched} 4160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 260 0 0 {name=M26
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4220 230 2 0 {name=l117 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 4220 290 2 0 {name=l118 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4220 260 2 0 {name=l119 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 4180 260 0 0 {name=l120 sig_type=std_logic lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 4500 0 0 0 {name=M27
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 -30 2 0 {name=l121 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4520 30 2 0 {name=l122 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 4520 0 2 0 {name=l123 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 4480 0 0 0 {name=l124 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 4500 260 0 0 {name=M28
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 4520 230 2 0 {name=l125 sig_type=std_logic lab=compb}
C {devices/lab_pin.sym} 4520 290 2 0 {name=l126 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 4520 260 2 0 {name=l127 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 4480 260 0 0 {name=l128 sig_type=std_logic lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=M38
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -290 2 0 {name=l129 sig_type=std_logic lab=dp}
C {devices/lab_pin.sym} 620 -230 2 0 {name=l130 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 620 -260 2 0 {name=l131 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l132 sig_type=std_logic lab=vdda}
T {cascode, gate on vdda: the pair's channel charge lifts xp, not dp, at the start of evaluation} 560 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -260 0 0 {name=M39
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 920 -290 2 0 {name=l133 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 920 -230 2 0 {name=l134 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 920 -260 2 0 {name=l135 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 880 -260 0 0 {name=l136 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3000 780 0 0 {name=M40
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3020 750 2 0 {name=l137 sig_type=std_logic lab=qm}
C {devices/lab_pin.sym} 3020 810 2 0 {name=l138 sig_type=std_logic lab=qm}
C {devices/lab_pin.sym} 3020 780 2 0 {name=l139 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2980 780 0 0 {name=l140 sig_type=std_logic lab=vdda}
T {NMOS capacitors from the stack nodes to vdda: qm and qbm float when both inputs switch and were pulled 0.27 V below vssa} 2960 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 780 0 0 {name=M41
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3620 750 2 0 {name=l141 sig_type=std_logic lab=qbm}
C {devices/lab_pin.sym} 3620 810 2 0 {name=l142 sig_type=std_logic lab=qbm}
C {devices/lab_pin.sym} 3620 780 2 0 {name=l143 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 3580 780 0 0 {name=l144 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2400 780 0 0 {name=M42
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 750 2 0 {name=l145 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 810 2 0 {name=l146 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2420 780 2 0 {name=l147 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2380 780 0 0 {name=l148 sig_type=std_logic lab=lpb}
T {gate capacitance on lpb and lnb: a fast fall of lp or ln at reset lifted them 0.19 V above vdda through the inverter} 2360 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 780 0 0 {name=M43
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2720 750 2 0 {name=l149 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2720 810 2 0 {name=l150 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2720 780 2 0 {name=l151 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 2680 780 0 0 {name=l152 sig_type=std_logic lab=lnb}
