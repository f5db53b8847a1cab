v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {.param weight=1}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} -300 30 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -300 60 0 0 {name=p3 lab=out}
C {devices/ipin.sym} -300 90 0 0 {name=p4 lab=s}
C {devices/ipin.sym} -300 120 0 0 {name=p5 lab=u}
C {devices/iopin.sym} -300 150 0 0 {name=p6 lab=vdda}
C {devices/iopin.sym} -300 180 0 0 {name=p7 lab=vssa}
C {devices/iopin.sym} -300 210 0 0 {name=p8 lab=vsub}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNI
L=0.15
W="'max(0.42,48*weight/512)'"
nf="'max(1,int(weight/64))'"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 0 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 20 230 0 0 {name=l2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 200 0 0 {name=l3 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 20 200 0 0 {name=l4 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=MPI
L=0.35
W="'max(2.4,340*weight/512)'"
nf="'max(1,int(weight/16))'"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 10 0 0 {name=l6 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 20 40 0 0 {name=l8 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 200 0 0 {name=MNR
L=0.15
W="'max(0.42,30*weight/512)'"
nf="'max(1,int(weight/128))'"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 170 0 0 {name=l9 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 240 230 0 0 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 200 200 0 0 {name=l11 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 240 200 0 0 {name=l12 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 220 40 0 0 {name=MPR
L=0.35
W="'max(0.42,120*weight/512)'"
nf="'max(1,int(weight/64))'"
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 240 70 0 0 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 240 10 0 0 {name=l14 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 200 40 0 0 {name=l15 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 240 40 0 0 {name=l16 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 440 200 0 0 {name=MNG
L=0.15
W="'max(0.42,6*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 460 170 0 0 {name=l17 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 460 230 0 0 {name=l18 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 420 200 0 0 {name=l19 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 460 200 0 0 {name=l20 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 660 40 0 0 {name=MP1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 70 0 0 {name=l21 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 680 10 0 0 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 640 40 0 0 {name=l23 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 680 40 0 0 {name=l24 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 660 200 0 0 {name=MN1
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 170 0 0 {name=l25 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 680 230 0 0 {name=l26 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 640 200 0 0 {name=l27 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 680 200 0 0 {name=l28 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 880 40 0 0 {name=MP2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 70 0 0 {name=l29 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 900 10 0 0 {name=l30 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 860 40 0 0 {name=l31 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 900 40 0 0 {name=l32 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 880 200 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 170 0 0 {name=l33 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 900 230 0 0 {name=l34 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 860 200 0 0 {name=l35 sig_type=std_logic lab=u}
C {devices/lab_pin.sym} 900 200 0 0 {name=l36 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1100 40 0 0 {name=MP3
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 70 0 0 {name=l37 sig_type=std_logic lab=uu}
C {devices/lab_pin.sym} 1120 10 0 0 {name=l38 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1080 40 0 0 {name=l39 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 1120 40 0 0 {name=l40 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1100 200 0 0 {name=MN3
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l41 sig_type=std_logic lab=uu}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l42 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l43 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 1120 200 0 0 {name=l44 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1320 40 0 0 {name=MP4
L=2
W="'max(0.42,1*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l45 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1340 10 0 0 {name=l46 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1300 40 0 0 {name=l47 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l48 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1320 200 0 0 {name=MN4
L=0.15
W="'max(0.42,4*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l49 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l50 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l51 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l52 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1540 40 0 0 {name=MP5
L=0.15
W="'max(0.42,16*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 70 0 0 {name=l53 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1560 10 0 0 {name=l54 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l55 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1560 40 0 0 {name=l56 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1540 200 0 0 {name=MN5
L=0.15
W="'max(0.42,4*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l57 sig_type=std_logic lab=ap}
C {devices/lab_pin.sym} 1560 230 0 0 {name=l58 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l59 sig_type=std_logic lab=an}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l60 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 1760 40 0 0 {name=MP6
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 70 0 0 {name=l61 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 1780 10 0 0 {name=l62 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1740 40 0 0 {name=l63 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1780 40 0 0 {name=l64 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 1980 40 0 0 {name=MP7
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 70 0 0 {name=l65 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2000 10 0 0 {name=l66 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 1960 40 0 0 {name=l67 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l68 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN6
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1780 170 0 0 {name=l69 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 1780 230 0 0 {name=l70 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l71 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l72 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 1980 200 0 0 {name=MN7
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l73 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l74 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 1960 200 0 0 {name=l75 sig_type=std_logic lab=ub}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l76 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 2200 40 0 0 {name=MP8
L=0.5
W="'max(0.42,0.5*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l77 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2220 10 0 0 {name=l78 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2180 40 0 0 {name=l79 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2220 40 0 0 {name=l80 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=MN8
L=0.15
W="'max(0.42,1.5*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l81 sig_type=std_logic lab=gn}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l82 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l83 sig_type=std_logic lab=gx}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l84 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 2420 40 0 0 {name=MP9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 70 0 0 {name=l85 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2440 10 0 0 {name=l86 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2400 40 0 0 {name=l87 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2440 40 0 0 {name=l88 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 2640 40 0 0 {name=MP10
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 70 0 0 {name=l89 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2660 10 0 0 {name=l90 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2620 40 0 0 {name=l91 sig_type=std_logic lab=uu}
C {devices/lab_pin.sym} 2660 40 0 0 {name=l92 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2420 200 0 0 {name=MN9
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2440 170 0 0 {name=l93 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2440 230 0 0 {name=l94 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 2400 200 0 0 {name=l95 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 2440 200 0 0 {name=l96 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/nfet_01v8.sym} 2640 200 0 0 {name=MN10
L=4
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2660 170 0 0 {name=l97 sig_type=std_logic lab=rm}
C {devices/lab_pin.sym} 2660 230 0 0 {name=l98 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l99 sig_type=std_logic lab=uu}
C {devices/lab_pin.sym} 2660 200 0 0 {name=l100 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 2860 40 0 0 {name=MP11
L=0.5
W="'max(0.42,2.1*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 70 0 0 {name=l101 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2880 10 0 0 {name=l102 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 2840 40 0 0 {name=l103 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2880 40 0 0 {name=l104 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 2860 200 0 0 {name=MN11
L=0.15
W="'max(0.42,6*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2880 170 0 0 {name=l105 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 2880 230 0 0 {name=l106 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l107 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l108 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/pfet_01v8.sym} 3080 40 0 0 {name=MP12
L=0.15
W="'max(0.42,18*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 70 0 0 {name=l109 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 3100 10 0 0 {name=l110 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} 3060 40 0 0 {name=l111 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 3100 40 0 0 {name=l112 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 3080 200 0 0 {name=MN12
L=0.15
W="'max(0.42,6*weight/512)'"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3100 170 0 0 {name=l113 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} 3100 230 0 0 {name=l114 sig_type=std_logic lab=vssa}
C {devices/lab_pin.sym} 3060 200 0 0 {name=l115 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} 3100 200 0 0 {name=l116 sig_type=std_logic lab=vsub}
T {Input branch. Ron spread over 0 to 1.2 V
times the group capacitance stays under
0.1 ns at slow_cold (0.096 ns at weight 64,
block bench, schematic). The wide PMOS fills
the dead zone near 0.9 V at 1.7 V, and its
2.4 um floor holds weights 1 and 2 as well.} -40 260 0 0 0.2 0.2 {}
T {vref branch: tau 0.42 ns on C9
at slow_cold, near the vssa branch, so
comparator kickback stays common mode
(block bench, schematic)} 180 260 0 0 0.2 0.2 {}
T {vssa branch: tau about
0.3 ns on C9 at slow_cold
(block bench, schematic)} 400 260 0 0 0.2 0.2 {}
T {sb falls slowly (L 4 um), so gx
and rx let go of the vssa and vref
branches before an closes the input} 620 260 0 0 0.2 0.2 {}
T {u and its
complement on vdda} 840 260 0 0 0.2 0.2 {}
T {an rises slowly (L 2 um
pull-up), ap rises fast: the
input branch breaks first
and makes last} 1280 260 0 0 0.2 0.2 {}
T {gx and rx fall slowly (L 4 um
series pull-down), and gn and rn
switch low: vssa and vref make
after the other branches break} 1720 260 0 0 0.2 0.2 {}
T {rp rises fast: the
vref PMOS breaks at once} 3040 260 0 0 0.2 0.2 {}
T {Every size scales with weight (units in the group) above its floor.} -300 -160 0 0 0.3 0.3 {}
