v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 800 -100 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} 100 -300 0 0 {name=p2 lab=pc_n}
C {devices/ipin.sym} 800 -220 0 1 {name=p3 lab=sn}
C {devices/iopin.sym} 100 -500 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} 800 -400 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge, refills rbl in about 1 ns at ss 70 C} 240 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -220 0 1 {name=M2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper switch, small gate keeps sn fast} 740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 1 {name=M3 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper limiter, long so the 5-sigma read wins 25x at fs} 740 -380 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 680 -310 0 0 {name=l1 sig_type=std_logic lab=keeper_mid}
N 100 -500 220 -500 {lab=vdd}
N 220 -500 330 -500 {lab=vdd}
N 330 -500 570 -500 {lab=vdd}
N 570 -500 680 -500 {lab=vdd}
N 220 -330 220 -500 {lab=vdd}
N 220 -300 330 -300 {lab=vdd}
N 330 -300 330 -500 {lab=vdd}
N 680 -430 680 -500 {lab=vdd}
N 680 -400 570 -400 {lab=vdd}
N 570 -400 570 -500 {lab=vdd}
N 680 -220 570 -220 {lab=vdd}
N 570 -220 570 -400 {lab=vdd}
N 680 -370 680 -310 {lab=keeper_mid}
N 680 -310 680 -250 {lab=keeper_mid}
N 220 -270 220 -100 {lab=rbl}
N 220 -100 680 -100 {lab=rbl}
N 680 -100 800 -100 {lab=rbl}
N 680 -190 680 -100 {lab=rbl}
N 100 -300 180 -300 {lab=pc_n}
N 720 -220 800 -220 {lab=sn}
N 720 -400 800 -400 {lab=vss}
