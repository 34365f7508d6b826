v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=d}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=le_n}
C {devices/opin.sym} 40 -120 0 0 {name=p3 lab=q}
C {devices/opin.sym} 40 -160 0 0 {name=p4 lab=q_n}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=le}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=le_n}
T {local le, two small gates} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=le}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=le_n}
T {local le, two small gates} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=dn}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=d}
T {long input stage sets the hold time} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=dn}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=d}
T {long input stage sets the hold time} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=in_p}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=dn}
T {input stack, x sees 6 fF} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=in_p}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=x}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=le_n}
T {clocked device next to x} 340 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l26 lab=in_n}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l28 lab=le}
T {clocked device next to x} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l29 lab=in_n}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l32 lab=dn}
T {input stack, x sees 6 fF} 600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l33 lab=y}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l36 lab=x}
T {storage inverter, fast regeneration} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -540 0 0 {name=M10 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 580 -510 0 1 {name=l38 lab=y}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l40 lab=x}
T {storage inverter, fast regeneration} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -680 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l42 lab=fb_p}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l44 lab=y}
T {clocked keeper, fast regeneration} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l45 lab=fb_p}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l46 lab=x}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l48 lab=le}
T {clocked keeper, fast regeneration} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=M13 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=x}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l50 lab=fb_n}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l52 lab=le_n}
T {clocked keeper, fast regeneration} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M14 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l53 lab=fb_n}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l56 lab=y}
T {clocked keeper, fast regeneration} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -400 0 0 {name=M15 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l60 lab=y}
T {drives two nand3 inputs, 8 fF} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -540 0 0 {name=M16 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l62 lab=q}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l64 lab=y}
T {drives two nand3 inputs, 8 fF} 860 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -680 0 0 {name=M17 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -710 0 1 {name=l65 lab=q_n}
C {devices/lab_pin.sym} 840 -650 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 840 -680 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 800 -680 0 0 {name=l68 lab=x}
T {drives two nand3 inputs, 8 fF} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -820 0 0 {name=M18 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l70 lab=q_n}
C {devices/lab_pin.sym} 840 -820 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l72 lab=x}
T {drives two nand3 inputs, 8 fF} 860 -800 0 0 0.2 0.2 {}
