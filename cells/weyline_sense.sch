v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 440 -380 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} -220 -300 0 0 {name=p2 lab=rd_en}
C {devices/opin.sym} 2720 -380 0 0 {name=p3 lab=dout}
C {devices/opin.sym} 780 -420 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} -220 -760 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -220 0 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 -520 0 0 {name=M1 L=0.18 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {5x the nfet to lift the trip, 0.18 long for idle leakage} 670 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -240 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, a long one couples rbl into sn} 670 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=M3 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {rd_en inverter, two gates of load} 150 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rd_en inverter} 150 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -640 0 0 {name=M5 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch input, narrow to keep sn light} 1190 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -520 0 0 {name=M6 L=0.2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {latch input, wide for a fast 0 after 1} 1190 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -240 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch input, fast fall on a 1 read} 1190 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch input, fast fall on a 1 read} 1190 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -520 0 0 {name=M9 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {storage inverter, minimum} 1710 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -240 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {storage inverter, minimum} 1710 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -640 0 0 {name=M11 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback, minimum} 2230 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -520 0 0 {name=M12 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {feedback, off while rd_en is high} 2230 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -240 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, off while rd_en is high} 2230 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -120 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {feedback, minimum} 2230 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -520 0 0 {name=M15 L=0.2 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dout, lifts inv_1 and 20 fF in 0.33 ns at ss 70 C} 2750 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {dout pull-down} 2750 -246 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 300 -460 0 0 {name=l1 sig_type=std_logic lab=rd_en_n}
C {devices/lab_wire.sym} 1060 -580 0 0 {name=l2 sig_type=std_logic lab=input_up}
C {devices/lab_wire.sym} 1060 -180 0 0 {name=l3 sig_type=std_logic lab=input_down}
C {devices/lab_wire.sym} 1860 -340 0 0 {name=l4 sig_type=std_logic lab=held}
C {devices/lab_wire.sym} 1440 -380 0 0 {name=l5 sig_type=std_logic lab=held_n}
C {devices/lab_wire.sym} 2100 -580 0 0 {name=l6 sig_type=std_logic lab=feedback_up}
C {devices/lab_wire.sym} 2100 -180 0 0 {name=l7 sig_type=std_logic lab=feedback_down}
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
N 20 -550 20 -760 {lab=vdd}
N 20 -210 20 0 {lab=vss}
N 20 -520 130 -520 {lab=vdd}
N 130 -760 130 -520 {lab=vdd}
N 20 -240 130 -240 {lab=vss}
N 130 -240 130 0 {lab=vss}
N -20 -520 -20 -300 {lab=rd_en}
N -20 -300 -20 -240 {lab=rd_en}
N 20 -490 20 -460 {lab=rd_en_n}
N 20 -460 20 -270 {lab=rd_en_n}
N -220 -300 -20 -300 {lab=rd_en}
N -20 -300 1000 -300 {lab=rd_en}
N 1000 -300 2040 -300 {lab=rd_en}
N 20 -460 300 -460 {lab=rd_en_n}
N 300 -460 1000 -460 {lab=rd_en_n}
N 1000 -460 2000 -460 {lab=rd_en_n}
N 540 -550 540 -760 {lab=vdd}
N 540 -210 540 0 {lab=vss}
N 540 -520 650 -520 {lab=vdd}
N 650 -760 650 -520 {lab=vdd}
N 540 -240 650 -240 {lab=vss}
N 650 -240 650 0 {lab=vss}
N 500 -520 500 -380 {lab=rbl}
N 500 -380 500 -240 {lab=rbl}
N 540 -490 540 -380 {lab=sn}
N 540 -380 540 -270 {lab=sn}
N 440 -380 500 -380 {lab=rbl}
N 540 -380 760 -380 {lab=sn}
N 760 -380 960 -380 {lab=sn}
N 760 -380 760 -420 {lab=sn}
N 760 -420 780 -420 {lab=sn}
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
N 1060 -610 1060 -580 {lab=input_up}
N 1060 -580 1060 -550 {lab=input_up}
N 1060 -210 1060 -180 {lab=input_down}
N 1060 -180 1060 -150 {lab=input_down}
N 1060 -490 1060 -380 {lab=held_n}
N 1060 -380 1060 -270 {lab=held_n}
N 960 -640 960 -380 {lab=sn}
N 960 -380 960 -120 {lab=sn}
N 960 -640 1020 -640 {lab=sn}
N 960 -120 1020 -120 {lab=sn}
N 1000 -460 1000 -520 {lab=rd_en_n}
N 1000 -520 1020 -520 {lab=rd_en_n}
N 1000 -300 1000 -240 {lab=rd_en}
N 1000 -240 1020 -240 {lab=rd_en}
N 1060 -380 1440 -380 {lab=held_n}
N 1440 -380 1540 -380 {lab=held_n}
N 1580 -550 1580 -760 {lab=vdd}
N 1580 -210 1580 0 {lab=vss}
N 1580 -520 1690 -520 {lab=vdd}
N 1690 -760 1690 -520 {lab=vdd}
N 1580 -240 1690 -240 {lab=vss}
N 1690 -240 1690 0 {lab=vss}
N 1540 -520 1540 -420 {lab=held_n}
N 1540 -420 1540 -380 {lab=held_n}
N 1540 -380 1540 -240 {lab=held_n}
N 1580 -490 1580 -340 {lab=held}
N 1580 -340 1580 -270 {lab=held}
N 1580 -340 1860 -340 {lab=held}
N 1860 -340 1980 -340 {lab=held}
N 1540 -420 2100 -420 {lab=held_n}
N 2100 -670 2100 -760 {lab=vdd}
N 2100 -90 2100 0 {lab=vss}
N 2100 -640 2210 -640 {lab=vdd}
N 2100 -520 2210 -520 {lab=vdd}
N 2210 -760 2210 -640 {lab=vdd}
N 2210 -640 2210 -520 {lab=vdd}
N 2100 -240 2210 -240 {lab=vss}
N 2100 -120 2210 -120 {lab=vss}
N 2210 -240 2210 -120 {lab=vss}
N 2210 -120 2210 0 {lab=vss}
N 2100 -610 2100 -580 {lab=feedback_up}
N 2100 -580 2100 -550 {lab=feedback_up}
N 2100 -210 2100 -180 {lab=feedback_down}
N 2100 -180 2100 -150 {lab=feedback_down}
N 2100 -490 2100 -420 {lab=held_n}
N 2100 -420 2100 -380 {lab=held_n}
N 2100 -380 2100 -270 {lab=held_n}
N 1980 -640 1980 -340 {lab=held}
N 1980 -340 1980 -120 {lab=held}
N 1980 -640 2060 -640 {lab=held}
N 1980 -120 2060 -120 {lab=held}
N 2040 -300 2040 -520 {lab=rd_en}
N 2040 -520 2060 -520 {lab=rd_en}
N 2000 -460 2000 -240 {lab=rd_en_n}
N 2000 -240 2060 -240 {lab=rd_en_n}
N 2100 -380 2580 -380 {lab=held_n}
N 2620 -550 2620 -760 {lab=vdd}
N 2620 -210 2620 0 {lab=vss}
N 2620 -520 2730 -520 {lab=vdd}
N 2730 -760 2730 -520 {lab=vdd}
N 2620 -240 2730 -240 {lab=vss}
N 2730 -240 2730 0 {lab=vss}
N 2580 -520 2580 -380 {lab=held_n}
N 2580 -380 2580 -240 {lab=held_n}
N 2620 -490 2620 -380 {lab=dout}
N 2620 -380 2620 -270 {lab=dout}
N 2620 -380 2720 -380 {lab=dout}
