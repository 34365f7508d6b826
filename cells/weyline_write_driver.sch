v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 160 -360 0 1 {name=p1 lab=wbl}
C {devices/iopin.sym} 1140 -320 0 0 {name=p2 lab=wblb}
C {devices/ipin.sym} 840 -120 0 0 {name=p3 lab=d}
C {devices/ipin.sym} 460 -120 0 1 {name=p4 lab=d_n}
C {devices/ipin.sym} 680 -200 0 1 {name=p5 lab=wd_en}
C {devices/iopin.sym} 140 -560 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} 140 0 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -440 0 1 {name=M1 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled, a quarter of a stack at fs} 440 -475 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -440 0 0 {name=M2 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {cross-coupled, a quarter of a stack at fs} 1050 -446 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -240 0 1 {name=M3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable on top, it switches last} 440 -228 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -120 0 1 {name=M4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {data, overpowers the pair} 440 -108 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -240 0 0 {name=M5 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable on top, it switches last} 1050 -246 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -120 0 0 {name=M6 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {data, overpowers the pair} 1050 -126 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 380 -180 0 0 {name=l1 sig_type=std_logic lab=wbl_stack}
C {devices/lab_wire.sym} 920 -180 0 0 {name=l2 sig_type=std_logic lab=wblb_stack}
N 140 -560 270 -560 {lab=vdd}
N 270 -560 380 -560 {lab=vdd}
N 380 -560 920 -560 {lab=vdd}
N 920 -560 1030 -560 {lab=vdd}
N 140 0 270 0 {lab=vss}
N 270 0 380 0 {lab=vss}
N 380 0 920 0 {lab=vss}
N 920 0 1030 0 {lab=vss}
N 380 -470 380 -560 {lab=vdd}
N 920 -470 920 -560 {lab=vdd}
N 380 -90 380 0 {lab=vss}
N 920 -90 920 0 {lab=vss}
N 380 -440 270 -440 {lab=vdd}
N 270 -560 270 -440 {lab=vdd}
N 380 -240 270 -240 {lab=vss}
N 380 -120 270 -120 {lab=vss}
N 270 -240 270 -120 {lab=vss}
N 270 -120 270 0 {lab=vss}
N 920 -440 1030 -440 {lab=vdd}
N 1030 -560 1030 -440 {lab=vdd}
N 920 -240 1030 -240 {lab=vss}
N 920 -120 1030 -120 {lab=vss}
N 1030 -240 1030 -120 {lab=vss}
N 1030 -120 1030 0 {lab=vss}
N 380 -410 380 -360 {lab=wbl}
N 380 -360 380 -270 {lab=wbl}
N 380 -360 160 -360 {lab=wbl}
N 380 -360 860 -360 {lab=wbl}
N 860 -360 860 -440 {lab=wbl}
N 860 -440 880 -440 {lab=wbl}
N 920 -410 920 -320 {lab=wblb}
N 920 -320 920 -270 {lab=wblb}
N 920 -320 1140 -320 {lab=wblb}
N 920 -320 440 -320 {lab=wblb}
N 440 -320 440 -440 {lab=wblb}
N 440 -440 420 -440 {lab=wblb}
N 380 -210 380 -180 {lab=wbl_stack}
N 380 -180 380 -150 {lab=wbl_stack}
N 920 -210 920 -180 {lab=wblb_stack}
N 920 -180 920 -150 {lab=wblb_stack}
N 420 -240 650 -240 {lab=wd_en}
N 650 -240 880 -240 {lab=wd_en}
N 650 -240 650 -200 {lab=wd_en}
N 650 -200 680 -200 {lab=wd_en}
N 420 -120 460 -120 {lab=d_n}
N 840 -120 880 -120 {lab=d}
