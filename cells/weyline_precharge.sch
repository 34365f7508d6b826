v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=pc_n}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=sn}
C {devices/iopin.sym} 40 -160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=rbl}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=pc_n}
T {precharge, refills rbl in about 1 ns at ss 70 C} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=keeper_mid}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=rbl}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=sn}
T {keeper switch, small gate keeps sn fast} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M3 L=1.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=keeper_mid}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=vss}
T {keeper limiter, long so the 5-sigma read wins 25x at fs} 340 -380 0 0 0.2 0.2 {}
