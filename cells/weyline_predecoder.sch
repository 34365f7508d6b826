v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=a0}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=a0_n}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=a1}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=a1_n}
C {devices/ipin.sym} 40 -200 0 0 {name=p5 lab=en}
C {devices/opin.sym} 40 -240 0 0 {name=p6 lab=y0_n}
C {devices/opin.sym} 40 -280 0 0 {name=p7 lab=y1_n}
C {devices/opin.sym} 40 -320 0 0 {name=p8 lab=y2_n}
C {devices/opin.sym} 40 -360 0 0 {name=p9 lab=y3_n}
C {devices/iopin.sym} 40 -400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=y0_n}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=s0a}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=en}
T {late enable on top, 20 fF line} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=s0a}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=s0b}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=a1_n}
T {stack of three, 20 fF line} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=s0b}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=a0_n}
T {stack of three, 20 fF line} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=y0_n}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=en}
T {deselect edge, matched in the replica} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=y0_n}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=a1_n}
T {deselect edge, matched in the replica} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=y0_n}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=a0_n}
T {deselect edge, matched in the replica} 340 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 lab=y1_n}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l26 lab=s1a}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l28 lab=en}
T {late enable on top, 20 fF line} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l29 lab=s1a}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l30 lab=s1b}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l32 lab=a1_n}
T {stack of three, 20 fF line} 600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l33 lab=s1b}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l36 lab=a0}
T {stack of three, 20 fF line} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -540 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -510 0 1 {name=l38 lab=y1_n}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l40 lab=en}
T {deselect edge, matched in the replica} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -680 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l42 lab=y1_n}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l44 lab=a1_n}
T {deselect edge, matched in the replica} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l46 lab=y1_n}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l48 lab=a0}
T {deselect edge, matched in the replica} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=M13 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=y2_n}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l50 lab=s2a}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l52 lab=en}
T {late enable on top, 20 fF line} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l53 lab=s2a}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l54 lab=s2b}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l56 lab=a1}
T {stack of three, 20 fF line} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 0 {name=M15 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=s2b}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l60 lab=a0_n}
T {stack of three, 20 fF line} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -540 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l62 lab=y2_n}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l64 lab=en}
T {deselect edge, matched in the replica} 860 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -680 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -710 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 840 -650 0 1 {name=l66 lab=y2_n}
C {devices/lab_pin.sym} 840 -680 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 800 -680 0 0 {name=l68 lab=a1}
T {deselect edge, matched in the replica} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -820 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l70 lab=y2_n}
C {devices/lab_pin.sym} 840 -820 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l72 lab=a0_n}
T {deselect edge, matched in the replica} 860 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -120 0 0 {name=M19 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l73 lab=y3_n}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l74 lab=s3a}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l76 lab=en}
T {late enable on top, 20 fF line} 1120 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -260 0 0 {name=M20 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l77 lab=s3a}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l78 lab=s3b}
C {devices/lab_pin.sym} 1100 -260 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l80 lab=a1}
T {stack of three, 20 fF line} 1120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=M21 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l81 lab=s3b}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l84 lab=a0}
T {stack of three, 20 fF line} 1120 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -540 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l86 lab=y3_n}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l88 lab=en}
T {deselect edge, matched in the replica} 1120 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -680 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -710 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1100 -650 0 1 {name=l90 lab=y3_n}
C {devices/lab_pin.sym} 1100 -680 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 -680 0 0 {name=l92 lab=a1}
T {deselect edge, matched in the replica} 1120 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -820 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -850 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l94 lab=y3_n}
C {devices/lab_pin.sym} 1100 -820 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1060 -820 0 0 {name=l96 lab=a0}
T {deselect edge, matched in the replica} 1120 -800 0 0 0.2 0.2 {}
