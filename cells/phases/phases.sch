v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 30 0 0 {name=p2 lab=cmp_en}
C {devices/ipin.sym} -300 60 0 0 {name=p3 lab=trkt}
C {devices/opin.sym} -300 90 0 0 {name=p4 lab=clkc}
C {devices/opin.sym} -300 120 0 0 {name=p5 lab=trka}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vssa}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MP1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 10 0 0 {name=l2 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -20 40 0 0 {name=l3 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 20 40 0 0 {name=l4 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=cmp_en}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 220 40 0 0 {name=MP2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 70 0 0 {name=l9 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 240 10 0 0 {name=l10 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 200 40 0 0 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 240 40 0 0 {name=l12 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 440 40 0 0 {name=MP3
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 460 10 0 0 {name=l14 sig_type=std_logic lab=xm}
C {devices/lab_pin.sym} 420 40 0 0 {name=l15 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 40 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 220 200 0 0 {name=MN2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 240 170 0 0 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 240 230 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 200 200 0 0 {name=l19 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 240 200 0 0 {name=l20 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MN3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 170 0 0 {name=l21 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 460 230 0 0 {name=l22 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 200 0 0 {name=l23 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 460 200 0 0 {name=l24 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MC1
L=3
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 170 0 0 {name=l25 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 900 230 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 200 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 900 200 0 0 {name=l28 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=MP4
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l29 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN4
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l33 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l35 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l36 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=MP5
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l37 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1340 10 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l39 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MN5
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l41 sig_type=std_logic lab=clkc}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l43 sig_type=std_logic lab=z}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l44 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1540 40 0 0 {name=MP6
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l45 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1560 10 0 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l47 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 1560 40 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MN6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l49 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l51 sig_type=std_logic lab=trkt}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l52 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1760 40 0 0 {name=MP7
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l53 sig_type=std_logic lab=trka}
C {devices/lab_pin.sym} 1780 10 0 0 {name=l54 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l55 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN7
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l57 sig_type=std_logic lab=trka}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l59 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l60 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/res_high_po.sym} 660 200 0 0 {name=R1 W=0.35 L=28.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 660 170 0 0 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 660 230 0 0 {name=l62 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 640 200 0 0 {name=l63 sig_type=std_logic lab=vsub}
T {x = not clk and cmp_en. cmp_en moves
only while clk is high, where x is
already low, so clkc cannot glitch.} 180 260 0 0 0.2 0.2 {}
T {clkc delay from R1 and the gate
capacitance of MC1. We use poly and
gate oxide rather than an inverter
chain because their spread over the
corners is far smaller, and the
positive TC of the poly offsets the
faster devices when hot. R1 is sized
on the extraction, whose wiring on y
adds about 0.3 ns to the fall delay.} 620 260 0 0 0.2 0.2 {}
T {trkt buffered
for the topswitch} 1500 260 0 0 0.2 0.2 {}
