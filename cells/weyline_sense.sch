v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=rbl}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=rd_en}
C {devices/opin.sym} 40 -120 0 0 {name=p3 lab=dout}
C {devices/opin.sym} 40 -160 0 0 {name=p4 lab=sn}
C {devices/iopin.sym} 40 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.18 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=sn}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=rbl}
T {5x the nfet to lift the trip, 0.18 long for idle leakage} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=sn}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=rbl}
T {minimum, a long one couples rbl into sn} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=rd_en_n}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=rd_en}
T {rd_en inverter, two gates of load} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=rd_en_n}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=rd_en}
T {rd_en inverter} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=input_up}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=sn}
T {latch input, narrow to keep sn light} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.2 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=input_up}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=held_n}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=rd_en_n}
T {latch input, wide for a fast 0 after 1} 340 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 lab=held_n}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l26 lab=input_down}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l28 lab=rd_en}
T {latch input, fast fall on a 1 read} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l29 lab=input_down}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l32 lab=sn}
T {latch input, fast fall on a 1 read} 600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l34 lab=held}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l36 lab=held_n}
T {storage inverter, minimum} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -540 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l37 lab=held}
C {devices/lab_pin.sym} 580 -510 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l40 lab=held_n}
T {storage inverter, minimum} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -680 0 0 {name=M11 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l42 lab=feedback_up}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l44 lab=held}
T {feedback, minimum} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=M12 L=0.2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l45 lab=feedback_up}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l46 lab=held_n}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l48 lab=rd_en}
T {feedback, off while rd_en is high} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=held_n}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l50 lab=feedback_down}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l52 lab=rd_en_n}
T {feedback, off while rd_en is high} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l53 lab=feedback_down}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l56 lab=held}
T {feedback, minimum} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 0 {name=M15 L=0.2 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l58 lab=dout}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l60 lab=held_n}
T {dout, lifts inv_1 and 20 fF in 0.33 ns at ss 70 C} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -540 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l61 lab=dout}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l64 lab=held_n}
T {dout pull-down} 860 -520 0 0 0.2 0.2 {}
