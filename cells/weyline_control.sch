v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=en_l}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=we_l}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=rep}
C {devices/opin.sym} 40 -200 0 0 {name=p5 lab=le_n}
C {devices/opin.sym} 40 -240 0 0 {name=p6 lab=pc_n}
C {devices/opin.sym} 40 -280 0 0 {name=p7 lab=wl_en}
C {devices/opin.sym} 40 -320 0 0 {name=p8 lab=rd_en}
C {devices/opin.sym} 40 -360 0 0 {name=p9 lab=wd_en}
C {devices/iopin.sym} 40 -400 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -440 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=clk_n}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=clk}
T {clock pin load near 5 fF} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=clk_n}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=clk}
T {clock pin load near 5 fF} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=clkb}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=clk_n}
T {drives three clock nands, 30 fF} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=clkb}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=clk_n}
T {drives three clock nands, 30 fF} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=det_src}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=det_en_n}
T {enable, small drop} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=det_src}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=det_bias}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=vss}
T {reference, half the sense pfet} 340 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -120 0 0 {name=M7 L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 lab=det_bias}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l28 lab=det_bias}
T {mirror input, wide for headroom} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=M8 L=0.5 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l29 lab=det}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l32 lab=det_bias}
T {mirror gain 1.5 sets the trip near 0.2 vdd} 600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l34 lab=det}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l36 lab=rep}
T {sense pfet, compared with the reference} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -540 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l37 lab=det}
C {devices/lab_pin.sym} 580 -510 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l40 lab=rep}
T {clears det while rep is high} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -680 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l41 lab=wl_off_n}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l44 lab=det}
T {one inverter and one nand input} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -820 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l46 lab=wl_off_n}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l48 lab=det}
T {one inverter and one nand input} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -120 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=det_en_n}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l50 lab=det_en_s}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l52 lab=clkb}
T {enable only until the trip} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -260 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l53 lab=det_en_s}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l56 lab=wl_off_n}
T {enable only until the trip} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l58 lab=det_en_n}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l60 lab=clkb}
T {disable edge, not timed} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -540 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l62 lab=det_en_n}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l64 lab=wl_off_n}
T {disable edge, not timed} 860 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -680 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -710 0 1 {name=l65 lab=wl_off}
C {devices/lab_pin.sym} 840 -650 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 840 -680 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 800 -680 0 0 {name=l68 lab=wl_off_n}
T {two nand inputs, 13 fF} 860 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -820 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -850 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 840 -790 0 1 {name=l70 lab=wl_off}
C {devices/lab_pin.sym} 840 -820 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l72 lab=wl_off_n}
T {two nand inputs, 13 fF} 860 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -120 0 0 {name=M19 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -150 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1100 -90 0 1 {name=l74 lab=le_n}
C {devices/lab_pin.sym} 1100 -120 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1060 -120 0 0 {name=l76 lab=clkb}
T {closes 22 latches, 80 fF, sets the hold time} 1120 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -260 0 0 {name=M20 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -290 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1100 -230 0 1 {name=l78 lab=le_n}
C {devices/lab_pin.sym} 1100 -260 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1060 -260 0 0 {name=l80 lab=wl_off}
T {holds le_n only} 1120 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=M21 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l81 lab=le_n}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l82 lab=le_s}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l84 lab=wl_off}
T {reopen edge, untimed} 1120 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -540 0 0 {name=M22 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l85 lab=le_s}
C {devices/lab_pin.sym} 1100 -510 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1100 -540 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1060 -540 0 0 {name=l88 lab=clkb}
T {reopen edge, untimed} 1120 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -680 0 0 {name=M23 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -710 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1100 -650 0 1 {name=l90 lab=pc_n}
C {devices/lab_pin.sym} 1100 -680 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1060 -680 0 0 {name=l92 lab=clkb}
T {16 precharge gates and 80 um, 40 fF} 1120 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -820 0 0 {name=M24 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -850 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1100 -790 0 1 {name=l94 lab=pc_n}
C {devices/lab_pin.sym} 1100 -820 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1060 -820 0 0 {name=l96 lab=wl_off}
T {holds pc_n only} 1120 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -120 0 0 {name=M25 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -150 0 1 {name=l97 lab=pc_n}
C {devices/lab_pin.sym} 1360 -90 0 1 {name=l98 lab=pc_s}
C {devices/lab_pin.sym} 1360 -120 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1320 -120 0 0 {name=l100 lab=wl_off}
T {starts the precharge, 40 fF} 1380 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -260 0 0 {name=M26 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -290 0 1 {name=l101 lab=pc_s}
C {devices/lab_pin.sym} 1360 -230 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1360 -260 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1320 -260 0 0 {name=l104 lab=clkb}
T {starts the precharge, 40 fF} 1380 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -400 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -430 0 1 {name=l105 lab=wl_en_n}
C {devices/lab_pin.sym} 1360 -370 0 1 {name=l106 lab=wl_s}
C {devices/lab_pin.sym} 1360 -400 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l108 lab=pc_n}
T {late pc_n on top of the stack} 1380 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -540 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -570 0 1 {name=l109 lab=wl_s}
C {devices/lab_pin.sym} 1360 -510 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1360 -540 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1320 -540 0 0 {name=l112 lab=clk_n}
T {drives the wl_en inverter} 1380 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -680 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -710 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1360 -650 0 1 {name=l114 lab=wl_en_n}
C {devices/lab_pin.sym} 1360 -680 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1320 -680 0 0 {name=l116 lab=pc_n}
T {drives the wl_en inverter} 1380 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -820 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -850 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1360 -790 0 1 {name=l118 lab=wl_en_n}
C {devices/lab_pin.sym} 1360 -820 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 1320 -820 0 0 {name=l120 lab=clk_n}
T {drives the wl_en inverter} 1380 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -120 0 0 {name=M31 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l122 lab=wl_en}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l124 lab=wl_en_n}
T {seven gate inputs and wire, 35 fF} 1640 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -260 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -290 0 1 {name=l125 lab=wl_en}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1620 -260 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1580 -260 0 0 {name=l128 lab=wl_en_n}
T {seven gate inputs and wire, 35 fF} 1640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l129 lab=we_n}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l132 lab=we_l}
T {one nand3 input} 1640 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -540 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -570 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1620 -510 0 1 {name=l134 lab=we_n}
C {devices/lab_pin.sym} 1620 -540 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1580 -540 0 0 {name=l136 lab=we_l}
T {one nand3 input} 1640 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -680 0 0 {name=M35 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -710 0 1 {name=l137 lab=rd_en_n}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l138 lab=rd_s1}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1580 -680 0 0 {name=l140 lab=wl_en}
T {late wl_en on top of the stack} 1640 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -820 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -850 0 1 {name=l141 lab=rd_s1}
C {devices/lab_pin.sym} 1620 -790 0 1 {name=l142 lab=rd_s2}
C {devices/lab_pin.sym} 1620 -820 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1580 -820 0 0 {name=l144 lab=en_l}
T {stack of three drives 25 fF} 1640 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -120 0 0 {name=M37 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l145 lab=rd_s2}
C {devices/lab_pin.sym} 1880 -90 0 1 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1880 -120 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} 1840 -120 0 0 {name=l148 lab=we_n}
T {stack of three drives 25 fF} 1900 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -260 0 0 {name=M38 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -290 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 1880 -230 0 1 {name=l150 lab=rd_en_n}
C {devices/lab_pin.sym} 1880 -260 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 1840 -260 0 0 {name=l152 lab=wl_en}
T {release edge, not timed} 1900 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -400 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -430 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1880 -370 0 1 {name=l154 lab=rd_en_n}
C {devices/lab_pin.sym} 1880 -400 0 1 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1840 -400 0 0 {name=l156 lab=en_l}
T {release edge, not timed} 1900 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -540 0 0 {name=M40 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -570 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1880 -510 0 1 {name=l158 lab=rd_en_n}
C {devices/lab_pin.sym} 1880 -540 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1840 -540 0 0 {name=l160 lab=we_n}
T {release edge, not timed} 1900 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -680 0 0 {name=M41 L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -710 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1880 -650 0 1 {name=l162 lab=rd_en}
C {devices/lab_pin.sym} 1880 -680 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1840 -680 0 0 {name=l164 lab=rd_en_n}
T {32 gates and 80 um, 110 fF} 1900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -820 0 0 {name=M42 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1880 -850 0 1 {name=l165 lab=rd_en}
C {devices/lab_pin.sym} 1880 -790 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 1880 -820 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1840 -820 0 0 {name=l168 lab=rd_en_n}
T {32 gates and 80 um, 110 fF} 1900 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -120 0 0 {name=M43 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -150 0 1 {name=l169 lab=wd_en_n}
C {devices/lab_pin.sym} 2140 -90 0 1 {name=l170 lab=wd_s1}
C {devices/lab_pin.sym} 2140 -120 0 1 {name=l171 lab=vss}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=l172 lab=wl_en}
T {late wl_en on top of the stack} 2160 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -260 0 0 {name=M44 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -290 0 1 {name=l173 lab=wd_s1}
C {devices/lab_pin.sym} 2140 -230 0 1 {name=l174 lab=wd_s2}
C {devices/lab_pin.sym} 2140 -260 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2100 -260 0 0 {name=l176 lab=en_l}
T {stack of three drives 25 fF} 2160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -400 0 0 {name=M45 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -430 0 1 {name=l177 lab=wd_s2}
C {devices/lab_pin.sym} 2140 -370 0 1 {name=l178 lab=vss}
C {devices/lab_pin.sym} 2140 -400 0 1 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2100 -400 0 0 {name=l180 lab=we_l}
T {stack of three drives 25 fF} 2160 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -540 0 0 {name=M46 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -570 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 2140 -510 0 1 {name=l182 lab=wd_en_n}
C {devices/lab_pin.sym} 2140 -540 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2100 -540 0 0 {name=l184 lab=wl_en}
T {release edge, not timed} 2160 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -680 0 0 {name=M47 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -710 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2140 -650 0 1 {name=l186 lab=wd_en_n}
C {devices/lab_pin.sym} 2140 -680 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 2100 -680 0 0 {name=l188 lab=en_l}
T {release edge, not timed} 2160 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -820 0 0 {name=M48 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2140 -850 0 1 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 2140 -790 0 1 {name=l190 lab=wd_en_n}
C {devices/lab_pin.sym} 2140 -820 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2100 -820 0 0 {name=l192 lab=we_l}
T {release edge, not timed} 2160 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -120 0 0 {name=M49 L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 2400 -90 0 1 {name=l194 lab=wd_en}
C {devices/lab_pin.sym} 2400 -120 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 2360 -120 0 0 {name=l196 lab=wd_en_n}
T {32 gates and 80 um, 110 fF} 2420 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -260 0 0 {name=M50 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -290 0 1 {name=l197 lab=wd_en}
C {devices/lab_pin.sym} 2400 -230 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 2400 -260 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 2360 -260 0 0 {name=l200 lab=wd_en_n}
T {32 gates and 80 um, 110 fF} 2420 -240 0 0 0.2 0.2 {}
