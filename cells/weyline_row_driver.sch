v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -260 -320 0 0 {name=p1 lab=pa_n}
C {devices/ipin.sym} -260 -440 0 0 {name=p2 lab=pb_n}
C {devices/ipin.sym} 920 -470 0 0 {name=p3 lab=rd_en}
C {devices/ipin.sym} 2480 -470 0 0 {name=p4 lab=wd_en_lo}
C {devices/ipin.sym} 4040 -470 0 0 {name=p5 lab=wd_en_hi}
C {devices/opin.sym} 2180 -320 0 0 {name=p6 lab=rwl}
C {devices/opin.sym} 3740 -320 0 0 {name=p7 lab=wwl_lo}
C {devices/opin.sym} 5300 -320 0 0 {name=p8 lab=wwl_hi}
C {devices/iopin.sym} -260 -760 0 1 {name=p9 lab=vdd}
C {devices/iopin.sym} -260 0 0 1 {name=p10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -640 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, early input outside} 150 -646 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -520 0 0 {name=M2 L=0.18 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {series pair, late input next to sel; long and wide, leaks in standby} 150 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -240 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 150 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 -240 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {deselect edge, matched in the replica} 670 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -240 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the rwl inverter} 1190 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -120 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the rwl inverter} 1190 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -520 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the rwl inverter} 1190 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -520 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the rwl inverter} 1710 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 -520 0 0 {name=M9 L=0.18 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 read gates and 80 um, 60 fF; L 0.18 for standby leakage} 2230 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 -240 0 0 {name=M10 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {16 read gates and 80 um, 60 fF} 2230 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -240 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the wwl_lo inverter} 2750 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -120 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the wwl_lo inverter} 2750 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -520 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wwl_lo inverter} 2750 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3120 -520 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wwl_lo inverter} 3270 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3640 -520 0 0 {name=M15 L=0.18 W=2.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 access gates and 12.3 fF of metal1; L 0.18 for standby leakage} 3790 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3640 -240 0 0 {name=M16 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ends the write; falls before RWL, which the replica copies} 3790 -246 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 20 -580 0 0 {name=l1 sig_type=std_logic lab=nor_p}
C {devices/lab_wire.sym} 820 -380 0 0 {name=l2 sig_type=std_logic lab=sel}
C {devices/lab_wire.sym} 1060 -180 0 0 {name=l3 sig_type=std_logic lab=rd_s}
C {devices/lab_wire.sym} 1860 -440 0 0 {name=l4 sig_type=std_logic lab=rwl_n}
C {devices/lab_wire.sym} 2620 -180 0 0 {name=l5 sig_type=std_logic lab=wd_s_lo}
C {devices/lab_wire.sym} 3420 -440 0 0 {name=l6 sig_type=std_logic lab=wwl_n_lo}
N -260 -760 20 -760 {lab=vdd}
N 20 -760 130 -760 {lab=vdd}
N 130 -760 1060 -760 {lab=vdd}
N 1060 -760 1170 -760 {lab=vdd}
N 1170 -760 1580 -760 {lab=vdd}
N 1580 -760 1690 -760 {lab=vdd}
N 1690 -760 2100 -760 {lab=vdd}
N 2100 -760 2210 -760 {lab=vdd}
N 2210 -760 2620 -760 {lab=vdd}
N 2620 -760 2730 -760 {lab=vdd}
N 2730 -760 3140 -760 {lab=vdd}
N 3140 -760 3250 -760 {lab=vdd}
N 3250 -760 3660 -760 {lab=vdd}
N 3660 -760 3770 -760 {lab=vdd}
N -260 0 20 0 {lab=vss}
N 20 0 130 0 {lab=vss}
N 130 0 540 0 {lab=vss}
N 540 0 650 0 {lab=vss}
N 650 0 1060 0 {lab=vss}
N 1060 0 1170 0 {lab=vss}
N 1170 0 2100 0 {lab=vss}
N 2100 0 2210 0 {lab=vss}
N 2210 0 2620 0 {lab=vss}
N 2620 0 2730 0 {lab=vss}
N 2730 0 3660 0 {lab=vss}
N 3660 0 3770 0 {lab=vss}
N 20 -670 20 -760 {lab=vdd}
N 20 -210 20 0 {lab=vss}
N 540 -210 540 0 {lab=vss}
N 20 -640 130 -640 {lab=vdd}
N 20 -520 130 -520 {lab=vdd}
N 130 -760 130 -640 {lab=vdd}
N 130 -640 130 -520 {lab=vdd}
N 20 -240 130 -240 {lab=vss}
N 130 -240 130 0 {lab=vss}
N 540 -240 650 -240 {lab=vss}
N 650 -240 650 0 {lab=vss}
N 20 -610 20 -580 {lab=nor_p}
N 20 -580 20 -550 {lab=nor_p}
N 20 -490 20 -380 {lab=sel}
N 20 -380 20 -270 {lab=sel}
N 540 -270 540 -380 {lab=sel}
N -260 -440 -60 -440 {lab=pb_n}
N -60 -440 480 -440 {lab=pb_n}
N -60 -440 -60 -640 {lab=pb_n}
N -60 -640 -20 -640 {lab=pb_n}
N 480 -440 480 -240 {lab=pb_n}
N 480 -240 500 -240 {lab=pb_n}
N -260 -320 -20 -320 {lab=pa_n}
N -20 -520 -20 -320 {lab=pa_n}
N -20 -320 -20 -240 {lab=pa_n}
N 20 -380 540 -380 {lab=sel}
N 540 -380 820 -380 {lab=sel}
N 820 -380 1020 -380 {lab=sel}
N 1020 -380 2580 -380 {lab=sel}
N 1060 -550 1060 -760 {lab=vdd}
N 1580 -550 1580 -760 {lab=vdd}
N 1060 -90 1060 0 {lab=vss}
N 1060 -520 1170 -520 {lab=vdd}
N 1170 -760 1170 -520 {lab=vdd}
N 1060 -240 1170 -240 {lab=vss}
N 1060 -120 1170 -120 {lab=vss}
N 1170 -240 1170 -120 {lab=vss}
N 1170 -120 1170 0 {lab=vss}
N 1580 -520 1690 -520 {lab=vdd}
N 1690 -760 1690 -520 {lab=vdd}
N 1020 -520 1020 -380 {lab=sel}
N 1020 -380 1020 -240 {lab=sel}
N 1060 -210 1060 -180 {lab=rd_s}
N 1060 -180 1060 -150 {lab=rd_s}
N 1060 -490 1060 -440 {lab=rwl_n}
N 1060 -440 1060 -270 {lab=rwl_n}
N 1580 -490 1580 -440 {lab=rwl_n}
N 1060 -440 1580 -440 {lab=rwl_n}
N 1580 -440 1860 -440 {lab=rwl_n}
N 1860 -440 2060 -440 {lab=rwl_n}
N 920 -470 980 -470 {lab=rd_en}
N 980 -470 1520 -470 {lab=rd_en}
N 980 -470 980 -120 {lab=rd_en}
N 980 -120 1020 -120 {lab=rd_en}
N 1520 -470 1520 -520 {lab=rd_en}
N 1520 -520 1540 -520 {lab=rd_en}
N 2100 -550 2100 -760 {lab=vdd}
N 2100 -210 2100 0 {lab=vss}
N 2100 -520 2210 -520 {lab=vdd}
N 2210 -760 2210 -520 {lab=vdd}
N 2100 -240 2210 -240 {lab=vss}
N 2210 -240 2210 0 {lab=vss}
N 2060 -520 2060 -440 {lab=rwl_n}
N 2060 -440 2060 -240 {lab=rwl_n}
N 2100 -490 2100 -320 {lab=rwl}
N 2100 -320 2100 -270 {lab=rwl}
N 2100 -320 2180 -320 {lab=rwl}
N 2620 -550 2620 -760 {lab=vdd}
N 3140 -550 3140 -760 {lab=vdd}
N 2620 -90 2620 0 {lab=vss}
N 2620 -520 2730 -520 {lab=vdd}
N 2730 -760 2730 -520 {lab=vdd}
N 2620 -240 2730 -240 {lab=vss}
N 2620 -120 2730 -120 {lab=vss}
N 2730 -240 2730 -120 {lab=vss}
N 2730 -120 2730 0 {lab=vss}
N 3140 -520 3250 -520 {lab=vdd}
N 3250 -760 3250 -520 {lab=vdd}
N 2580 -520 2580 -380 {lab=sel}
N 2580 -380 2580 -240 {lab=sel}
N 2620 -210 2620 -180 {lab=wd_s_lo}
N 2620 -180 2620 -150 {lab=wd_s_lo}
N 2620 -490 2620 -440 {lab=wwl_n_lo}
N 2620 -440 2620 -270 {lab=wwl_n_lo}
N 3140 -490 3140 -440 {lab=wwl_n_lo}
N 2620 -440 3140 -440 {lab=wwl_n_lo}
N 3140 -440 3420 -440 {lab=wwl_n_lo}
N 3420 -440 3620 -440 {lab=wwl_n_lo}
N 2480 -470 2540 -470 {lab=wd_en_lo}
N 2540 -470 3080 -470 {lab=wd_en_lo}
N 2540 -470 2540 -120 {lab=wd_en_lo}
N 2540 -120 2580 -120 {lab=wd_en_lo}
N 3080 -470 3080 -520 {lab=wd_en_lo}
N 3080 -520 3100 -520 {lab=wd_en_lo}
N 3660 -550 3660 -760 {lab=vdd}
N 3660 -210 3660 0 {lab=vss}
N 3660 -520 3770 -520 {lab=vdd}
N 3770 -760 3770 -520 {lab=vdd}
N 3660 -240 3770 -240 {lab=vss}
N 3770 -240 3770 0 {lab=vss}
N 3620 -520 3620 -440 {lab=wwl_n_lo}
N 3620 -440 3620 -240 {lab=wwl_n_lo}
N 3660 -490 3660 -320 {lab=wwl_lo}
N 3660 -320 3660 -270 {lab=wwl_lo}
N 3660 -320 3740 -320 {lab=wwl_lo}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -240 0 0 {name=M17 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the wwl_hi inverter} 4310 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4160 -120 0 0 {name=M18 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the wwl_hi inverter} 4310 -126 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4160 -520 0 0 {name=M19 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wwl_hi inverter} 4310 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4680 -520 0 0 {name=M20 L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wwl_hi inverter} 4830 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5200 -520 0 0 {name=M21 L=0.18 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 access gates and 18 fF of metal1 and metal3; L 0.18 for standby leakage} 5350 -526 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 -240 0 0 {name=M22 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {ends the write; falls before RWL, which the replica copies} 5350 -246 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 4180 -180 0 0 {name=l7 sig_type=std_logic lab=wd_s_hi}
C {devices/lab_wire.sym} 4980 -440 0 0 {name=l8 sig_type=std_logic lab=wwl_n_hi}
N 4180 -760 4290 -760 {lab=vdd}
N 4290 -760 4700 -760 {lab=vdd}
N 4700 -760 4810 -760 {lab=vdd}
N 4810 -760 5220 -760 {lab=vdd}
N 5220 -760 5330 -760 {lab=vdd}
N 4180 0 4290 0 {lab=vss}
N 4290 0 5220 0 {lab=vss}
N 5220 0 5330 0 {lab=vss}
N 4180 -550 4180 -760 {lab=vdd}
N 4700 -550 4700 -760 {lab=vdd}
N 4180 -90 4180 0 {lab=vss}
N 4180 -520 4290 -520 {lab=vdd}
N 4290 -760 4290 -520 {lab=vdd}
N 4180 -240 4290 -240 {lab=vss}
N 4180 -120 4290 -120 {lab=vss}
N 4290 -240 4290 -120 {lab=vss}
N 4290 -120 4290 0 {lab=vss}
N 4700 -520 4810 -520 {lab=vdd}
N 4810 -760 4810 -520 {lab=vdd}
N 4180 -210 4180 -180 {lab=wd_s_hi}
N 4180 -180 4180 -150 {lab=wd_s_hi}
N 4180 -490 4180 -440 {lab=wwl_n_hi}
N 4180 -440 4180 -270 {lab=wwl_n_hi}
N 4700 -490 4700 -440 {lab=wwl_n_hi}
N 4180 -440 4700 -440 {lab=wwl_n_hi}
N 4700 -440 4980 -440 {lab=wwl_n_hi}
N 4980 -440 5180 -440 {lab=wwl_n_hi}
N 4040 -470 4100 -470 {lab=wd_en_hi}
N 4100 -470 4640 -470 {lab=wd_en_hi}
N 4100 -470 4100 -120 {lab=wd_en_hi}
N 4100 -120 4140 -120 {lab=wd_en_hi}
N 4640 -470 4640 -520 {lab=wd_en_hi}
N 4640 -520 4660 -520 {lab=wd_en_hi}
N 5220 -550 5220 -760 {lab=vdd}
N 5220 -210 5220 0 {lab=vss}
N 5220 -520 5330 -520 {lab=vdd}
N 5330 -760 5330 -520 {lab=vdd}
N 5220 -240 5330 -240 {lab=vss}
N 5330 -240 5330 0 {lab=vss}
N 5180 -520 5180 -440 {lab=wwl_n_hi}
N 5180 -440 5180 -240 {lab=wwl_n_hi}
N 5220 -490 5220 -320 {lab=wwl_hi}
N 5220 -320 5220 -270 {lab=wwl_hi}
N 5220 -320 5300 -320 {lab=wwl_hi}
N 2580 -380 4140 -380 {lab=sel}
N 3770 -760 4180 -760 {lab=vdd}
N 3770 0 4180 0 {lab=vss}
N 4140 -520 4140 -380 {lab=sel}
N 4140 -380 4140 -240 {lab=sel}
