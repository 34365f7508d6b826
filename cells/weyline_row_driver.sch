v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -40 0 0 {name=p1 lab=pa_n}
C {devices/ipin.sym} 40 -80 0 0 {name=p2 lab=pb_n}
C {devices/ipin.sym} 40 -120 0 0 {name=p3 lab=rd_en}
C {devices/ipin.sym} 40 -160 0 0 {name=p4 lab=wd_en}
C {devices/opin.sym} 40 -200 0 0 {name=p5 lab=rwl}
C {devices/opin.sym} 40 -240 0 0 {name=p6 lab=wwl}
C {devices/iopin.sym} 40 -280 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 40 -320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -120 0 0 {name=M1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l2 lab=nor_p}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l4 lab=pb_n}
T {series pair, early input outside} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l5 lab=nor_p}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=sel}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l8 lab=pa_n}
T {series pair, late input next to sel} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 1 {name=l9 lab=sel}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l12 lab=pa_n}
T {deselect edge, matched in the replica} 340 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -540 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l13 lab=sel}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 280 -540 0 0 {name=l16 lab=pb_n}
T {deselect edge, matched in the replica} 340 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -680 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l17 lab=rwl_n}
C {devices/lab_pin.sym} 320 -650 0 1 {name=l18 lab=rd_s}
C {devices/lab_pin.sym} 320 -680 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 280 -680 0 0 {name=l20 lab=sel}
T {drives the rwl inverter} 340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -820 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l21 lab=rd_s}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l24 lab=rd_en}
T {drives the rwl inverter} 340 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -120 0 0 {name=M7 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -150 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l26 lab=rwl_n}
C {devices/lab_pin.sym} 580 -120 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l28 lab=sel}
T {drives the rwl inverter} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -260 0 0 {name=M8 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -290 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 -230 0 1 {name=l30 lab=rwl_n}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l32 lab=rd_en}
T {drives the rwl inverter} 600 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -400 0 0 {name=M9 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l34 lab=rwl}
C {devices/lab_pin.sym} 580 -400 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l36 lab=rwl_n}
T {16 read gates and 80 um, 60 fF} 600 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -540 0 0 {name=M10 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -570 0 1 {name=l37 lab=rwl}
C {devices/lab_pin.sym} 580 -510 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 580 -540 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 540 -540 0 0 {name=l40 lab=rwl_n}
T {16 read gates and 80 um, 60 fF} 600 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -680 0 0 {name=M11 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -710 0 1 {name=l41 lab=wwl_n}
C {devices/lab_pin.sym} 580 -650 0 1 {name=l42 lab=wd_s}
C {devices/lab_pin.sym} 580 -680 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 540 -680 0 0 {name=l44 lab=sel}
T {drives the wwl inverter} 600 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -820 0 0 {name=M12 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -850 0 1 {name=l45 lab=wd_s}
C {devices/lab_pin.sym} 580 -790 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 -820 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 540 -820 0 0 {name=l48 lab=wd_en}
T {drives the wwl inverter} 600 -800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -120 0 0 {name=M13 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -150 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 840 -90 0 1 {name=l50 lab=wwl_n}
C {devices/lab_pin.sym} 840 -120 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 800 -120 0 0 {name=l52 lab=sel}
T {drives the wwl inverter} 860 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -260 0 0 {name=M14 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -290 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 840 -230 0 1 {name=l54 lab=wwl_n}
C {devices/lab_pin.sym} 840 -260 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l56 lab=wd_en}
T {drives the wwl inverter} 860 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -400 0 0 {name=M15 L=0.15 W=4.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -430 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 840 -370 0 1 {name=l58 lab=wwl}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l60 lab=wwl_n}
T {32 access gates and 80 um, 65 fF} 860 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -540 0 0 {name=M16 L=0.15 W=2.1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -570 0 1 {name=l61 lab=wwl}
C {devices/lab_pin.sym} 840 -510 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 840 -540 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 800 -540 0 0 {name=l64 lab=wwl_n}
T {fast fall ends the write, 65 fF} 860 -520 0 0 0.2 0.2 {}
