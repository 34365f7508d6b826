v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -40 0 0 {name=p1 lab=wbl}
C {devices/iopin.sym} 40 -80 0 0 {name=p2 lab=wblb}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=d_n}
C {devices/ipin.sym} 40 -200 0 0 {name=p5 lab=wd_en}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 40 -280 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=wbl}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=wblb}
T {cross-coupled, a quarter of a stack at fs} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=wblb}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=wbl}
T {cross-coupled, a quarter of a stack at fs} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=wbl}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=wbl_stack}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=wd_en}
T {enable on top, it switches last} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=wbl_stack}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=d_n}
T {data, overpowers the pair} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=wblb}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=wblb_stack}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=wd_en}
T {enable on top, it switches last} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=wblb_stack}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=d}
T {data, overpowers the pair} 340 -800 0 0 0.2 0.2 {}
