v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=topn}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=trk}
C {devices/iopin.sym} -300 120 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vssa}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNP
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=MPP
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 0 {name=MNN
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 170 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 240 230 0 0 {name=l10 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 200 200 0 0 {name=l11 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 240 200 0 0 {name=l12 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 40 0 0 {name=MPN
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 70 0 0 {name=l13 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 240 10 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 40 0 0 {name=l15 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 240 40 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 200 0 0 {name=MNX
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 170 0 0 {name=l17 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 460 230 0 0 {name=l18 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l19 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 460 200 0 0 {name=l20 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 40 0 0 {name=MPX
L=0.35
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 460 70 0 0 {name=l21 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 460 10 0 0 {name=l22 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 420 40 0 0 {name=l23 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 460 40 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MN1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l25 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 680 230 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 640 200 0 0 {name=l27 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 680 200 0 0 {name=l28 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 660 40 0 0 {name=MP1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 70 0 0 {name=l29 sig_type=std_logic lab=trkb}
C {devices/lab_pin.sym} 680 10 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 640 40 0 0 {name=l31 sig_type=std_logic lab=trk}
C {devices/lab_pin.sym} 680 40 0 0 {name=l32 sig_type=std_logic lab=vdda}
T {Three equal gates: topp and topn
see the same switch and the same
injection. Small on purpose: the
extracted top plates settle to
0.44 mV in 97 ns at slow_cold, about
15 ns a time constant, inside the
280 ns of tracking.} -40 260 0 0 0.2 0.2 {}
T {trk complement for
the PMOS gates} 620 260 0 0 0.2 0.2 {}
