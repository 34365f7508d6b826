v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -60 -600 0 0 {name=p1 lab=wwl}
C {devices/ipin.sym} -680 -420 0 1 {name=p2 lab=rwl}
C {devices/iopin.sym} -200 -640 0 1 {name=p3 lab=wbl}
C {devices/iopin.sym} 1520 -640 0 0 {name=p4 lab=wblb}
C {devices/iopin.sym} -820 -640 0 1 {name=p5 lab=rbl}
C {devices/iopin.sym} 230 -520 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -930 -40 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 -140 0 0 {name=M1 L=0.3 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down 0.7/0.3, 15 mV sigma, sets the hold margin against the pull-up} 960 -185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -140 0 1 {name=M2 L=0.3 W=0.7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down 0.7/0.3, 15 mV sigma, sets the hold margin against the pull-up} 440 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 920 -420 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up at minimum width, L 0.5 for 13 mV sigma and to lose a write} 960 -388 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -420 0 1 {name=M4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up at minimum width, L 0.5 for 13 mV sigma and to lose a write} 440 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -140 -380 0 1 {name=M5 L=0.3 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {access 0.55/0.3, 19 mV sigma, still overpowers the pull-up at 5 sigma} -100 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -380 0 0 {name=M6 L=0.3 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {access 0.55/0.3, 19 mV sigma, still overpowers the pull-up at 5 sigma} 1500 -425 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 -300 0 1 {name=M7 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {read buffer 1.0/0.3 for 10.6 mV sigma and a fast rbl fall} -720 -285 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -760 -420 0 1 {name=M8 L=0.3 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {read select, same size as the read buffer to share its diffusion} -720 -405 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 120 -300 0 0 {name=l1 sig_type=std_logic lab=q}
C {devices/lab_wire.sym} 700 -250 0 0 {name=l2 sig_type=std_logic lab=qb}
C {devices/lab_wire.sym} -780 -360 0 0 {name=l3 sig_type=std_logic lab=rbl_mid}
N 230 -520 270 -520 {lab=vdd}
N 270 -520 380 -520 {lab=vdd}
N 380 -520 940 -520 {lab=vdd}
N 940 -520 1050 -520 {lab=vdd}
N 380 -450 380 -520 {lab=vdd}
N 380 -420 270 -420 {lab=vdd}
N 270 -420 270 -520 {lab=vdd}
N 940 -450 940 -520 {lab=vdd}
N 940 -420 1050 -420 {lab=vdd}
N 1050 -420 1050 -520 {lab=vdd}
N -930 -40 -890 -40 {lab=vss}
N -890 -40 -780 -40 {lab=vss}
N -780 -40 -270 -40 {lab=vss}
N -270 -40 270 -40 {lab=vss}
N 270 -40 380 -40 {lab=vss}
N 380 -40 940 -40 {lab=vss}
N 940 -40 1050 -40 {lab=vss}
N 1050 -40 1590 -40 {lab=vss}
N 380 -110 380 -40 {lab=vss}
N 380 -140 270 -140 {lab=vss}
N 270 -140 270 -40 {lab=vss}
N 940 -110 940 -40 {lab=vss}
N 940 -140 1050 -140 {lab=vss}
N 1050 -140 1050 -40 {lab=vss}
N -160 -380 -270 -380 {lab=vss}
N -270 -380 -270 -40 {lab=vss}
N 1480 -380 1590 -380 {lab=vss}
N 1590 -380 1590 -40 {lab=vss}
N -780 -270 -780 -40 {lab=vss}
N -780 -300 -890 -300 {lab=vss}
N -780 -420 -890 -420 {lab=vss}
N -890 -420 -890 -300 {lab=vss}
N -890 -300 -890 -40 {lab=vss}
N 380 -390 380 -300 {lab=q}
N 380 -300 380 -170 {lab=q}
N 900 -420 900 -300 {lab=q}
N 900 -300 900 -140 {lab=q}
N -160 -350 -160 -300 {lab=q}
N -740 -300 -160 -300 {lab=q}
N -160 -300 120 -300 {lab=q}
N 120 -300 380 -300 {lab=q}
N 380 -300 900 -300 {lab=q}
N 940 -390 940 -250 {lab=qb}
N 940 -250 940 -170 {lab=qb}
N 420 -420 420 -250 {lab=qb}
N 420 -250 420 -140 {lab=qb}
N 420 -250 700 -250 {lab=qb}
N 700 -250 940 -250 {lab=qb}
N 940 -250 1480 -250 {lab=qb}
N 1480 -250 1480 -350 {lab=qb}
N -60 -600 -20 -600 {lab=wwl}
N -20 -600 1400 -600 {lab=wwl}
N -20 -600 -20 -380 {lab=wwl}
N -20 -380 -120 -380 {lab=wwl}
N 1400 -600 1400 -380 {lab=wwl}
N 1400 -380 1440 -380 {lab=wwl}
N -160 -410 -160 -640 {lab=wbl}
N -160 -640 -200 -640 {lab=wbl}
N 1480 -410 1480 -640 {lab=wblb}
N 1480 -640 1520 -640 {lab=wblb}
N -780 -390 -780 -360 {lab=rbl_mid}
N -780 -360 -780 -330 {lab=rbl_mid}
N -780 -450 -780 -640 {lab=rbl}
N -780 -640 -820 -640 {lab=rbl}
N -740 -420 -680 -420 {lab=rwl}
