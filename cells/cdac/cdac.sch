v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=topp}
C {devices/iopin.sym} -200 20 0 0 {name=p2 lab=topn}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=bp0}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=bp1}
C {devices/iopin.sym} -200 80 0 0 {name=p5 lab=bp2}
C {devices/iopin.sym} -200 100 0 0 {name=p6 lab=bp3}
C {devices/iopin.sym} -200 120 0 0 {name=p7 lab=bp4}
C {devices/iopin.sym} -200 140 0 0 {name=p8 lab=bp5}
C {devices/iopin.sym} -200 160 0 0 {name=p9 lab=bp6}
C {devices/iopin.sym} -200 180 0 0 {name=p10 lab=bp7}
C {devices/iopin.sym} -200 200 0 0 {name=p11 lab=bp8}
C {devices/iopin.sym} -200 220 0 0 {name=p12 lab=bp9}
C {devices/iopin.sym} -200 240 0 0 {name=p13 lab=bp10}
C {devices/iopin.sym} -200 260 0 0 {name=p14 lab=bn0}
C {devices/iopin.sym} -200 280 0 0 {name=p15 lab=bn1}
C {devices/iopin.sym} -200 300 0 0 {name=p16 lab=bn2}
C {devices/iopin.sym} -200 320 0 0 {name=p17 lab=bn3}
C {devices/iopin.sym} -200 340 0 0 {name=p18 lab=bn4}
C {devices/iopin.sym} -200 360 0 0 {name=p19 lab=bn5}
C {devices/iopin.sym} -200 380 0 0 {name=p20 lab=bn6}
C {devices/iopin.sym} -200 400 0 0 {name=p21 lab=bn7}
C {devices/iopin.sym} -200 420 0 0 {name=p22 lab=bn8}
C {devices/iopin.sym} -200 440 0 0 {name=p23 lab=bn9}
C {devices/iopin.sym} -200 460 0 0 {name=p24 lab=bn10}
C {devices/iopin.sym} -200 480 0 0 {name=p25 lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CTP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 0 0 0 {name=C9P[511:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 -30 0 0 {name=l3 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 160 30 0 0 {name=l4 sig_type=std_logic lab=bp9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=C8P[255:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 320 30 0 0 {name=l6 sig_type=std_logic lab=bp8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C7P[127:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l7 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 480 30 0 0 {name=l8 sig_type=std_logic lab=bp7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=C6P[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l9 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 640 30 0 0 {name=l10 sig_type=std_logic lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C5P[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l11 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l12 sig_type=std_logic lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C4P[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l13 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 960 30 0 0 {name=l14 sig_type=std_logic lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 0 0 0 {name=C3P[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l15 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l16 sig_type=std_logic lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=C2P[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 0 {name=l17 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1280 30 0 0 {name=l18 sig_type=std_logic lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C1P[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l19 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l20 sig_type=std_logic lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=C0P model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l21 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l22 sig_type=std_logic lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=CTN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l23 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 0 230 0 0 {name=l24 sig_type=std_logic lab=bn10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 200 0 0 {name=C9N[511:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 170 0 0 {name=l25 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 160 230 0 0 {name=l26 sig_type=std_logic lab=bn9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 200 0 0 {name=C8N[255:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l27 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 320 230 0 0 {name=l28 sig_type=std_logic lab=bn8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C7N[127:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 0 {name=l29 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 480 230 0 0 {name=l30 sig_type=std_logic lab=bn7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C6N[63:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=l31 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 640 230 0 0 {name=l32 sig_type=std_logic lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=C5N[31:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 170 0 0 {name=l33 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 800 230 0 0 {name=l34 sig_type=std_logic lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 200 0 0 {name=C4N[15:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 170 0 0 {name=l35 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 960 230 0 0 {name=l36 sig_type=std_logic lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 200 0 0 {name=C3N[7:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 0 0 {name=l37 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1120 230 0 0 {name=l38 sig_type=std_logic lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 200 0 0 {name=C2N[3:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 170 0 0 {name=l39 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1280 230 0 0 {name=l40 sig_type=std_logic lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 200 0 0 {name=C1N[1:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l41 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1440 230 0 0 {name=l42 sig_type=std_logic lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 200 0 0 {name=C0N model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l43 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l44 sig_type=std_logic lab=bn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=CDP[129:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 370 0 0 {name=l45 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 0 430 0 0 {name=l46 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 400 0 0 {name=CD0P model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 370 0 0 {name=l47 sig_type=std_logic lab=bp0}
C {devices/lab_pin.sym} 160 430 0 0 {name=l48 sig_type=std_logic lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=CDTP model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 0 {name=l49 sig_type=std_logic lab=bp10}
C {devices/lab_pin.sym} 320 430 0 0 {name=l50 sig_type=std_logic lab=bp10}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CDN[129:0] model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l51 sig_type=std_logic lab=vsub}
C {devices/lab_pin.sym} 0 630 0 0 {name=l52 sig_type=std_logic lab=vsub}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 600 0 0 {name=CD0N model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 160 570 0 0 {name=l53 sig_type=std_logic lab=bn0}
C {devices/lab_pin.sym} 160 630 0 0 {name=l54 sig_type=std_logic lab=bn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 600 0 0 {name=CDTN model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l55 sig_type=std_logic lab=bn10}
C {devices/lab_pin.sym} 320 630 0 0 {name=l56 sig_type=std_logic lab=bn10}
T {2 x 1024 units of 1 um x 1 um, one instance per unit for its own mismatch draw} 0 -120 0 0 0.3 0.3 {}
T {ring dummies, each shorted, and the two in line with C0 and the terminating unit sit on those strips} 0 340 0 0 0.3 0.3 {}
