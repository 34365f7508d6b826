v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -440 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} -300 -470 0 0 {name=p2 lab=a0_n}
C {devices/ipin.sym} -300 -500 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} -300 -530 0 0 {name=p4 lab=a1_n}
C {devices/ipin.sym} -300 -560 0 0 {name=p5 lab=en}
C {devices/opin.sym} 930 -590 0 0 {name=p6 lab=y0_n}
C {devices/opin.sym} 2230 -590 0 0 {name=p7 lab=y1_n}
C {devices/opin.sym} 3530 -590 0 0 {name=p8 lab=y2_n}
C {devices/opin.sym} 4830 -590 0 0 {name=p9 lab=y3_n}
C {devices/iopin.sym} -300 -760 0 1 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 0 0 1 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -360 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late enable on top, 20 fF line} 150 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 150 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -120 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 150 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 150 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 -640 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 570 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 -640 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 990 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -360 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late enable on top, 20 fF line} 1450 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -240 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 1450 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -120 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 1450 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -640 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 1450 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -640 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 1870 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -640 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 2290 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -360 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late enable on top, 20 fF line} 2750 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 2750 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -120 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 2750 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -640 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 2750 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -640 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 3170 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3440 -640 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 3590 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -360 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late enable on top, 20 fF line} 4050 -366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -240 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 4050 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -120 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three, 20 fF line} 4050 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 -640 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 4050 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -640 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 4470 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4740 -640 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 4890 -646 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -300 0 0 {name=l1 sig_type=std_logic lab=s0a}
C {devices/lab_wire.sym} 20 -180 0 0 {name=l2 sig_type=std_logic lab=s0b}
C {devices/lab_wire.sym} 1320 -300 0 0 {name=l3 sig_type=std_logic lab=s1a}
C {devices/lab_wire.sym} 1320 -180 0 0 {name=l4 sig_type=std_logic lab=s1b}
C {devices/lab_wire.sym} 2620 -300 0 0 {name=l5 sig_type=std_logic lab=s2a}
C {devices/lab_wire.sym} 2620 -180 0 0 {name=l6 sig_type=std_logic lab=s2b}
C {devices/lab_wire.sym} 3920 -300 0 0 {name=l7 sig_type=std_logic lab=s3a}
C {devices/lab_wire.sym} 3920 -180 0 0 {name=l8 sig_type=std_logic lab=s3b}
N -300 -760 20 -760 {lab=vdd}
N 20 -760 130 -760 {lab=vdd}
N 130 -760 440 -760 {lab=vdd}
N 440 -760 550 -760 {lab=vdd}
N 550 -760 860 -760 {lab=vdd}
N 860 -760 970 -760 {lab=vdd}
N 970 -760 1320 -760 {lab=vdd}
N 1320 -760 1430 -760 {lab=vdd}
N 1430 -760 1740 -760 {lab=vdd}
N 1740 -760 1850 -760 {lab=vdd}
N 1850 -760 2160 -760 {lab=vdd}
N 2160 -760 2270 -760 {lab=vdd}
N 2270 -760 2620 -760 {lab=vdd}
N 2620 -760 2730 -760 {lab=vdd}
N 2730 -760 3040 -760 {lab=vdd}
N 3040 -760 3150 -760 {lab=vdd}
N 3150 -760 3460 -760 {lab=vdd}
N 3460 -760 3570 -760 {lab=vdd}
N 3570 -760 3920 -760 {lab=vdd}
N 3920 -760 4030 -760 {lab=vdd}
N 4030 -760 4340 -760 {lab=vdd}
N 4340 -760 4450 -760 {lab=vdd}
N 4450 -760 4760 -760 {lab=vdd}
N 4760 -760 4870 -760 {lab=vdd}
N -300 0 20 0 {lab=vss}
N 20 0 130 0 {lab=vss}
N 130 0 1320 0 {lab=vss}
N 1320 0 1430 0 {lab=vss}
N 1430 0 2620 0 {lab=vss}
N 2620 0 2730 0 {lab=vss}
N 2730 0 3920 0 {lab=vss}
N 3920 0 4030 0 {lab=vss}
N 20 -90 20 0 {lab=vss}
N 20 -360 130 -360 {lab=vss}
N 20 -240 130 -240 {lab=vss}
N 20 -120 130 -120 {lab=vss}
N 130 -360 130 -240 {lab=vss}
N 130 -240 130 -120 {lab=vss}
N 130 -120 130 0 {lab=vss}
N 20 -330 20 -300 {lab=s0a}
N 20 -300 20 -270 {lab=s0a}
N 20 -210 20 -180 {lab=s0b}
N 20 -180 20 -150 {lab=s0b}
N 20 -670 20 -760 {lab=vdd}
N 20 -640 130 -640 {lab=vdd}
N 130 -760 130 -640 {lab=vdd}
N 20 -610 20 -590 {lab=y0_n}
N 440 -670 440 -760 {lab=vdd}
N 440 -640 550 -640 {lab=vdd}
N 550 -760 550 -640 {lab=vdd}
N 440 -610 440 -590 {lab=y0_n}
N 380 -530 380 -640 {lab=a1_n}
N 380 -640 400 -640 {lab=a1_n}
N 860 -670 860 -760 {lab=vdd}
N 860 -640 970 -640 {lab=vdd}
N 970 -760 970 -640 {lab=vdd}
N 860 -610 860 -590 {lab=y0_n}
N 800 -470 800 -640 {lab=a0_n}
N 800 -640 820 -640 {lab=a0_n}
N -20 -640 -40 -640 {lab=en}
N -40 -640 -40 -560 {lab=en}
N -40 -560 -40 -360 {lab=en}
N -40 -360 -20 -360 {lab=en}
N -60 -530 -60 -240 {lab=a1_n}
N -60 -240 -20 -240 {lab=a1_n}
N -80 -470 -80 -120 {lab=a0_n}
N -80 -120 -20 -120 {lab=a0_n}
N 20 -390 20 -590 {lab=y0_n}
N 20 -590 440 -590 {lab=y0_n}
N 440 -590 860 -590 {lab=y0_n}
N 860 -590 930 -590 {lab=y0_n}
N 1320 -90 1320 0 {lab=vss}
N 1320 -360 1430 -360 {lab=vss}
N 1320 -240 1430 -240 {lab=vss}
N 1320 -120 1430 -120 {lab=vss}
N 1430 -360 1430 -240 {lab=vss}
N 1430 -240 1430 -120 {lab=vss}
N 1430 -120 1430 0 {lab=vss}
N 1320 -330 1320 -300 {lab=s1a}
N 1320 -300 1320 -270 {lab=s1a}
N 1320 -210 1320 -180 {lab=s1b}
N 1320 -180 1320 -150 {lab=s1b}
N 1320 -670 1320 -760 {lab=vdd}
N 1320 -640 1430 -640 {lab=vdd}
N 1430 -760 1430 -640 {lab=vdd}
N 1320 -610 1320 -590 {lab=y1_n}
N 1740 -670 1740 -760 {lab=vdd}
N 1740 -640 1850 -640 {lab=vdd}
N 1850 -760 1850 -640 {lab=vdd}
N 1740 -610 1740 -590 {lab=y1_n}
N 1680 -530 1680 -640 {lab=a1_n}
N 1680 -640 1700 -640 {lab=a1_n}
N 2160 -670 2160 -760 {lab=vdd}
N 2160 -640 2270 -640 {lab=vdd}
N 2270 -760 2270 -640 {lab=vdd}
N 2160 -610 2160 -590 {lab=y1_n}
N 2100 -440 2100 -640 {lab=a0}
N 2100 -640 2120 -640 {lab=a0}
N 1280 -640 1260 -640 {lab=en}
N 1260 -640 1260 -560 {lab=en}
N 1260 -560 1260 -360 {lab=en}
N 1260 -360 1280 -360 {lab=en}
N 1240 -530 1240 -240 {lab=a1_n}
N 1240 -240 1280 -240 {lab=a1_n}
N 1220 -440 1220 -120 {lab=a0}
N 1220 -120 1280 -120 {lab=a0}
N 1320 -390 1320 -590 {lab=y1_n}
N 1320 -590 1740 -590 {lab=y1_n}
N 1740 -590 2160 -590 {lab=y1_n}
N 2160 -590 2230 -590 {lab=y1_n}
N 2620 -90 2620 0 {lab=vss}
N 2620 -360 2730 -360 {lab=vss}
N 2620 -240 2730 -240 {lab=vss}
N 2620 -120 2730 -120 {lab=vss}
N 2730 -360 2730 -240 {lab=vss}
N 2730 -240 2730 -120 {lab=vss}
N 2730 -120 2730 0 {lab=vss}
N 2620 -330 2620 -300 {lab=s2a}
N 2620 -300 2620 -270 {lab=s2a}
N 2620 -210 2620 -180 {lab=s2b}
N 2620 -180 2620 -150 {lab=s2b}
N 2620 -670 2620 -760 {lab=vdd}
N 2620 -640 2730 -640 {lab=vdd}
N 2730 -760 2730 -640 {lab=vdd}
N 2620 -610 2620 -590 {lab=y2_n}
N 3040 -670 3040 -760 {lab=vdd}
N 3040 -640 3150 -640 {lab=vdd}
N 3150 -760 3150 -640 {lab=vdd}
N 3040 -610 3040 -590 {lab=y2_n}
N 2980 -500 2980 -640 {lab=a1}
N 2980 -640 3000 -640 {lab=a1}
N 3460 -670 3460 -760 {lab=vdd}
N 3460 -640 3570 -640 {lab=vdd}
N 3570 -760 3570 -640 {lab=vdd}
N 3460 -610 3460 -590 {lab=y2_n}
N 3400 -470 3400 -640 {lab=a0_n}
N 3400 -640 3420 -640 {lab=a0_n}
N 2580 -640 2560 -640 {lab=en}
N 2560 -640 2560 -560 {lab=en}
N 2560 -560 2560 -360 {lab=en}
N 2560 -360 2580 -360 {lab=en}
N 2540 -500 2540 -240 {lab=a1}
N 2540 -240 2580 -240 {lab=a1}
N 2520 -470 2520 -120 {lab=a0_n}
N 2520 -120 2580 -120 {lab=a0_n}
N 2620 -390 2620 -590 {lab=y2_n}
N 2620 -590 3040 -590 {lab=y2_n}
N 3040 -590 3460 -590 {lab=y2_n}
N 3460 -590 3530 -590 {lab=y2_n}
N 3920 -90 3920 0 {lab=vss}
N 3920 -360 4030 -360 {lab=vss}
N 3920 -240 4030 -240 {lab=vss}
N 3920 -120 4030 -120 {lab=vss}
N 4030 -360 4030 -240 {lab=vss}
N 4030 -240 4030 -120 {lab=vss}
N 4030 -120 4030 0 {lab=vss}
N 3920 -330 3920 -300 {lab=s3a}
N 3920 -300 3920 -270 {lab=s3a}
N 3920 -210 3920 -180 {lab=s3b}
N 3920 -180 3920 -150 {lab=s3b}
N 3920 -670 3920 -760 {lab=vdd}
N 3920 -640 4030 -640 {lab=vdd}
N 4030 -760 4030 -640 {lab=vdd}
N 3920 -610 3920 -590 {lab=y3_n}
N 4340 -670 4340 -760 {lab=vdd}
N 4340 -640 4450 -640 {lab=vdd}
N 4450 -760 4450 -640 {lab=vdd}
N 4340 -610 4340 -590 {lab=y3_n}
N 4280 -500 4280 -640 {lab=a1}
N 4280 -640 4300 -640 {lab=a1}
N 4760 -670 4760 -760 {lab=vdd}
N 4760 -640 4870 -640 {lab=vdd}
N 4870 -760 4870 -640 {lab=vdd}
N 4760 -610 4760 -590 {lab=y3_n}
N 4700 -440 4700 -640 {lab=a0}
N 4700 -640 4720 -640 {lab=a0}
N 3880 -640 3860 -640 {lab=en}
N 3860 -640 3860 -560 {lab=en}
N 3860 -560 3860 -360 {lab=en}
N 3860 -360 3880 -360 {lab=en}
N 3840 -500 3840 -240 {lab=a1}
N 3840 -240 3880 -240 {lab=a1}
N 3820 -440 3820 -120 {lab=a0}
N 3820 -120 3880 -120 {lab=a0}
N 3920 -390 3920 -590 {lab=y3_n}
N 3920 -590 4340 -590 {lab=y3_n}
N 4340 -590 4760 -590 {lab=y3_n}
N 4760 -590 4830 -590 {lab=y3_n}
N -300 -560 -40 -560 {lab=en}
N -40 -560 1260 -560 {lab=en}
N 1260 -560 2560 -560 {lab=en}
N 2560 -560 3860 -560 {lab=en}
N -300 -530 -60 -530 {lab=a1_n}
N -60 -530 380 -530 {lab=a1_n}
N 380 -530 1240 -530 {lab=a1_n}
N 1240 -530 1680 -530 {lab=a1_n}
N -300 -500 2540 -500 {lab=a1}
N 2540 -500 2980 -500 {lab=a1}
N 2980 -500 3840 -500 {lab=a1}
N 3840 -500 4280 -500 {lab=a1}
N -300 -470 -80 -470 {lab=a0_n}
N -80 -470 800 -470 {lab=a0_n}
N 800 -470 2520 -470 {lab=a0_n}
N 2520 -470 3400 -470 {lab=a0_n}
N -300 -440 1220 -440 {lab=a0}
N 1220 -440 2100 -440 {lab=a0}
N 2100 -440 3820 -440 {lab=a0}
N 3820 -440 4700 -440 {lab=a0}
