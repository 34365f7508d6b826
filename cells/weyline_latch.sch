v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -80 -380 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 430 -460 0 0 {name=p2 lab=le_n}
C {devices/opin.sym} 2680 -380 0 0 {name=p3 lab=q}
C {devices/opin.sym} 3220 -380 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} -220 -760 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -220 0 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 -240 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {local le, two small gates} 670 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -520 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {local le, two small gates} 670 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long input stage sets the hold time} 150 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {long input stage sets the hold time} 150 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 0 {name=M5 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input stack, x sees 6 fF; L 0.18, off in standby} 1190 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -520 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clocked device next to x} 1190 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -240 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked device next to x} 1190 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input stack, x sees 6 fF} 1190 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -240 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {storage inverter, fast regeneration} 2230 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -520 0 0 {name=M10 L=0.18 W=1.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {storage inverter; L 0.18 for standby leakage, wider to keep regeneration} 2230 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -640 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clocked keeper, fast regeneration} 1710 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -520 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clocked keeper, fast regeneration} 1710 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -240 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked keeper, fast regeneration} 1710 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -120 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked keeper, fast regeneration} 1710 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives two nand3 inputs, 8 fF} 2750 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -520 0 0 {name=M16 L=0.18 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives two nand3 inputs, 8 fF; L 0.18, off in standby} 2750 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3120 -240 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives two nand3 inputs, 8 fF} 3270 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -520 0 0 {name=M18 L=0.18 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives two nand3 inputs, 8 fF; L 0.18, off in standby} 3270 -526 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 120 -380 0 0 {name=l1 sig_type=std_logic lab=dn}
C {devices/lab_wire.sym} 820 -300 0 0 {name=l2 sig_type=std_logic lab=le}
C {devices/lab_wire.sym} 1060 -580 0 0 {name=l3 sig_type=std_logic lab=in_p}
C {devices/lab_wire.sym} 1060 -180 0 0 {name=l4 sig_type=std_logic lab=in_n}
C {devices/lab_wire.sym} 1340 -380 0 0 {name=l5 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 1580 -580 0 0 {name=l6 sig_type=std_logic lab=fb_p}
C {devices/lab_wire.sym} 1580 -180 0 0 {name=l7 sig_type=std_logic lab=fb_n}
C {devices/lab_wire.sym} 2380 -340 0 0 {name=l8 sig_type=std_logic lab=y}
N -220 -760 20 -760 {lab=vdd}
N 20 -760 130 -760 {lab=vdd}
N 130 -760 540 -760 {lab=vdd}
N 540 -760 650 -760 {lab=vdd}
N 650 -760 1060 -760 {lab=vdd}
N 1060 -760 1170 -760 {lab=vdd}
N 1170 -760 1580 -760 {lab=vdd}
N 1580 -760 1690 -760 {lab=vdd}
N 1690 -760 2100 -760 {lab=vdd}
N 2100 -760 2210 -760 {lab=vdd}
N 2210 -760 2620 -760 {lab=vdd}
N 2620 -760 2730 -760 {lab=vdd}
N 2730 -760 3140 -760 {lab=vdd}
N 3140 -760 3250 -760 {lab=vdd}
N -220 0 20 0 {lab=vss}
N 20 0 130 0 {lab=vss}
N 130 0 540 0 {lab=vss}
N 540 0 650 0 {lab=vss}
N 650 0 1060 0 {lab=vss}
N 1060 0 1170 0 {lab=vss}
N 1170 0 1580 0 {lab=vss}
N 1580 0 1690 0 {lab=vss}
N 1690 0 2100 0 {lab=vss}
N 2100 0 2210 0 {lab=vss}
N 2210 0 2620 0 {lab=vss}
N 2620 0 2730 0 {lab=vss}
N 2730 0 3140 0 {lab=vss}
N 3140 0 3250 0 {lab=vss}
N 20 -550 20 -760 {lab=vdd}
N 20 -210 20 0 {lab=vss}
N 20 -520 130 -520 {lab=vdd}
N 130 -760 130 -520 {lab=vdd}
N 20 -240 130 -240 {lab=vss}
N 130 -240 130 0 {lab=vss}
N -20 -520 -20 -380 {lab=d}
N -20 -380 -20 -240 {lab=d}
N 20 -490 20 -380 {lab=dn}
N 20 -380 20 -270 {lab=dn}
N -80 -380 -20 -380 {lab=d}
N 20 -380 120 -380 {lab=dn}
N 120 -380 960 -380 {lab=dn}
N 540 -550 540 -760 {lab=vdd}
N 540 -210 540 0 {lab=vss}
N 540 -520 650 -520 {lab=vdd}
N 650 -760 650 -520 {lab=vdd}
N 540 -240 650 -240 {lab=vss}
N 650 -240 650 0 {lab=vss}
N 500 -520 500 -460 {lab=le_n}
N 500 -460 500 -240 {lab=le_n}
N 540 -490 540 -300 {lab=le}
N 540 -300 540 -270 {lab=le}
N 430 -460 500 -460 {lab=le_n}
N 500 -460 1000 -460 {lab=le_n}
N 1000 -460 1480 -460 {lab=le_n}
N 540 -300 820 -300 {lab=le}
N 820 -300 1000 -300 {lab=le}
N 1000 -300 1520 -300 {lab=le}
N 1060 -670 1060 -760 {lab=vdd}
N 1060 -90 1060 0 {lab=vss}
N 1060 -640 1170 -640 {lab=vdd}
N 1060 -520 1170 -520 {lab=vdd}
N 1170 -760 1170 -640 {lab=vdd}
N 1170 -640 1170 -520 {lab=vdd}
N 1060 -240 1170 -240 {lab=vss}
N 1060 -120 1170 -120 {lab=vss}
N 1170 -240 1170 -120 {lab=vss}
N 1170 -120 1170 0 {lab=vss}
N 1060 -610 1060 -580 {lab=in_p}
N 1060 -580 1060 -550 {lab=in_p}
N 1060 -210 1060 -180 {lab=in_n}
N 1060 -180 1060 -150 {lab=in_n}
N 1060 -490 1060 -380 {lab=x}
N 1060 -380 1060 -270 {lab=x}
N 960 -640 960 -380 {lab=dn}
N 960 -380 960 -120 {lab=dn}
N 960 -640 1020 -640 {lab=dn}
N 960 -120 1020 -120 {lab=dn}
N 1000 -460 1000 -520 {lab=le_n}
N 1000 -520 1020 -520 {lab=le_n}
N 1000 -300 1000 -240 {lab=le}
N 1000 -240 1020 -240 {lab=le}
N 1060 -380 1340 -380 {lab=x}
N 1340 -380 1580 -380 {lab=x}
N 1580 -380 2060 -380 {lab=x}
N 1580 -670 1580 -760 {lab=vdd}
N 1580 -90 1580 0 {lab=vss}
N 1580 -640 1690 -640 {lab=vdd}
N 1580 -520 1690 -520 {lab=vdd}
N 1690 -760 1690 -640 {lab=vdd}
N 1690 -640 1690 -520 {lab=vdd}
N 1580 -240 1690 -240 {lab=vss}
N 1580 -120 1690 -120 {lab=vss}
N 1690 -240 1690 -120 {lab=vss}
N 1690 -120 1690 0 {lab=vss}
N 1580 -610 1580 -580 {lab=fb_p}
N 1580 -580 1580 -550 {lab=fb_p}
N 1580 -210 1580 -180 {lab=fb_n}
N 1580 -180 1580 -150 {lab=fb_n}
N 1580 -490 1580 -380 {lab=x}
N 1580 -380 1580 -270 {lab=x}
N 1460 -640 1460 -340 {lab=y}
N 1460 -340 1460 -120 {lab=y}
N 1460 -640 1540 -640 {lab=y}
N 1460 -120 1540 -120 {lab=y}
N 1520 -300 1520 -520 {lab=le}
N 1520 -520 1540 -520 {lab=le}
N 1480 -460 1480 -240 {lab=le_n}
N 1480 -240 1540 -240 {lab=le_n}
N 2100 -550 2100 -760 {lab=vdd}
N 2100 -210 2100 0 {lab=vss}
N 2100 -520 2210 -520 {lab=vdd}
N 2210 -760 2210 -520 {lab=vdd}
N 2100 -240 2210 -240 {lab=vss}
N 2210 -240 2210 0 {lab=vss}
N 2060 -520 2060 -420 {lab=x}
N 2060 -420 2060 -380 {lab=x}
N 2060 -380 2060 -240 {lab=x}
N 2100 -490 2100 -340 {lab=y}
N 2100 -340 2100 -270 {lab=y}
N 1460 -340 2100 -340 {lab=y}
N 2100 -340 2380 -340 {lab=y}
N 2380 -340 2580 -340 {lab=y}
N 2620 -550 2620 -760 {lab=vdd}
N 2620 -210 2620 0 {lab=vss}
N 2620 -520 2730 -520 {lab=vdd}
N 2730 -760 2730 -520 {lab=vdd}
N 2620 -240 2730 -240 {lab=vss}
N 2730 -240 2730 0 {lab=vss}
N 2580 -520 2580 -340 {lab=y}
N 2580 -340 2580 -240 {lab=y}
N 2620 -490 2620 -380 {lab=q}
N 2620 -380 2620 -270 {lab=q}
N 2620 -380 2680 -380 {lab=q}
N 2060 -420 3100 -420 {lab=x}
N 3140 -550 3140 -760 {lab=vdd}
N 3140 -210 3140 0 {lab=vss}
N 3140 -520 3250 -520 {lab=vdd}
N 3250 -760 3250 -520 {lab=vdd}
N 3140 -240 3250 -240 {lab=vss}
N 3250 -240 3250 0 {lab=vss}
N 3100 -520 3100 -420 {lab=x}
N 3100 -420 3100 -240 {lab=x}
N 3140 -490 3140 -380 {lab=q_n}
N 3140 -380 3140 -270 {lab=q_n}
N 3140 -380 3220 -380 {lab=q_n}
