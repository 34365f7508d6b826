v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -120 -530 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} 8040 -590 0 0 {name=p2 lab=en_l}
C {devices/ipin.sym} 13800 -1000 0 0 {name=p3 lab=en_l_n}
C {devices/ipin.sym} 7560 -560 0 0 {name=p4 lab=we_l}
C {devices/ipin.sym} 13800 -1040 0 0 {name=p5 lab=wm0_n}
C {devices/ipin.sym} 13800 -1080 0 0 {name=p6 lab=wm1_n}
C {devices/ipin.sym} 1820 -440 0 0 {name=p7 lab=rep}
C {devices/opin.sym} 4900 -620 0 0 {name=p8 lab=le_n}
C {devices/opin.sym} 5860 -500 0 0 {name=p9 lab=pc_n}
C {devices/opin.sym} 7300 -470 0 0 {name=p10 lab=wl_en}
C {devices/opin.sym} 9700 -500 0 0 {name=p11 lab=rd_en}
C {devices/opin.sym} 11620 -500 0 0 {name=p12 lab=wd_en_lo}
C {devices/opin.sym} 13540 -500 0 0 {name=p13 lab=wd_en_hi}
C {devices/iopin.sym} -260 -920 0 1 {name=p14 lab=vdd}
C {devices/iopin.sym} -260 0 0 1 {name=p15 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -320 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock pin load near 5 fF} 150 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -680 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock pin load near 5 fF} 150 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 480 -320 0 0 {name=M3 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives three clock nands, 30 fF} 630 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 -680 0 0 {name=M4 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives three clock nands, 30 fF} 630 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -800 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enable, small drop} 1110 -806 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 -680 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reference, half the sense pfet} 1110 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 -320 0 0 {name=M7 L=0.5 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror input, wide for headroom} 1110 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -320 0 0 {name=M8 L=0.5 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {mirror gain 1.5 sets the trip near 0.2 vdd} 1590 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -680 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {sense pfet, compared with the reference} 2070 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -320 0 0 {name=M10 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clears det while rep is high} 2070 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -320 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one inverter and one nand input} 2550 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -680 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one inverter and one nand input} 2550 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -320 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable only until the trip} 3030 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -200 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enable only until the trip} 3030 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2880 -680 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {disable edge, not timed} 3030 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -680 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {disable edge, not timed} 3510 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3840 -320 0 0 {name=M17 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {two nand inputs, 13 fF} 3990 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3840 -680 0 0 {name=M18 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {two nand inputs, 13 fF} 3990 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -680 0 0 {name=M19 L=0.15 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {closes 22 latches, 80 fF, sets the hold time} 4950 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4320 -680 0 0 {name=M20 L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds le_n only; L 0.18 for standby leakage} 4470 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -320 0 0 {name=M21 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reopen edge, untimed} 4470 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4320 -200 0 0 {name=M22 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reopen edge, untimed} 4470 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5760 -680 0 0 {name=M23 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {16 precharge gates and 80 um, 40 fF} 5910 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5280 -680 0 0 {name=M24 L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {holds pc_n only; L 0.18 for standby leakage} 5430 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -320 0 0 {name=M25 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starts the precharge, 40 fF} 5430 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5280 -200 0 0 {name=M26 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {starts the precharge, 40 fF} 5430 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6240 -320 0 0 {name=M27 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late pc_n on top of the stack} 6390 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6240 -200 0 0 {name=M28 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the wl_en inverter} 6390 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6240 -680 0 0 {name=M29 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wl_en inverter} 6390 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6720 -680 0 0 {name=M30 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives the wl_en inverter} 6870 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7200 -680 0 0 {name=M31 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {seven gate inputs and wire, 35 fF} 7350 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7200 -320 0 0 {name=M32 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {seven gate inputs and wire, 35 fF} 7350 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7680 -320 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand3 input} 7830 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7680 -680 0 0 {name=M34 L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand3 input, settles in the setup time; L 0.18} 7830 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8160 -320 0 0 {name=M35 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late wl_en on top of the stack} 8310 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8160 -200 0 0 {name=M36 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 25 fF} 8310 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8160 -80 0 0 {name=M37 L=0.15 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 25 fF} 8310 -86 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8160 -680 0 0 {name=M38 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 8310 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8640 -680 0 0 {name=M39 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 8790 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9120 -680 0 0 {name=M40 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 9270 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9600 -680 0 0 {name=M41 L=0.15 W=10.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {32 gates and 80 um, 110 fF} 9750 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9600 -320 0 0 {name=M42 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {32 gates and 80 um, 110 fF} 9750 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10080 -320 0 0 {name=M43 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late wl_en on top of the stack} 10230 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10080 -200 0 0 {name=M44 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 13 fF} 10230 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 10080 -80 0 0 {name=M45 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 13 fF} 10230 -86 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10080 -680 0 0 {name=M46 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 10230 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 10560 -680 0 0 {name=M47 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 10710 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11040 -680 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 11190 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 11520 -680 0 0 {name=M49 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one byte: 16 row drivers, 8 write drivers and 80 um} 11670 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 11520 -320 0 0 {name=M50 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one byte: 16 row drivers, 8 write drivers and 80 um} 11670 -326 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 980 -740 0 0 {name=l1 sig_type=std_logic lab=det_src}
C {devices/lab_wire.sym} 2900 -260 0 1 {name=l2 sig_type=std_logic lab=det_en_s}
C {devices/lab_wire.sym} 4340 -260 0 1 {name=l3 sig_type=std_logic lab=le_s}
C {devices/lab_wire.sym} 5300 -260 0 1 {name=l4 sig_type=std_logic lab=pc_s}
C {devices/lab_wire.sym} 6260 -260 0 1 {name=l5 sig_type=std_logic lab=wl_s}
C {devices/lab_wire.sym} 8180 -260 0 1 {name=l6 sig_type=std_logic lab=rd_s1}
C {devices/lab_wire.sym} 8180 -140 0 1 {name=l7 sig_type=std_logic lab=rd_s2}
C {devices/lab_wire.sym} 10100 -260 0 1 {name=l8 sig_type=std_logic lab=wd_lo_s1}
C {devices/lab_wire.sym} 10100 -140 0 1 {name=l9 sig_type=std_logic lab=wd_lo_s2}
C {devices/lab_wire.sym} 1480 -560 0 0 {name=l10 sig_type=std_logic lab=clk_n}
C {devices/lab_wire.sym} 1480 -590 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {devices/lab_wire.sym} 1480 -620 0 0 {name=l12 sig_type=std_logic lab=det_en_n}
C {devices/lab_wire.sym} 1230 -500 0 0 {name=l13 sig_type=std_logic lab=det_bias}
C {devices/lab_wire.sym} 1720 -470 0 0 {name=l14 sig_type=std_logic lab=det}
C {devices/lab_wire.sym} 3610 -530 0 0 {name=l15 sig_type=std_logic lab=wl_off_n}
C {devices/lab_wire.sym} 4830 -500 0 0 {name=l16 sig_type=std_logic lab=wl_off}
C {devices/lab_wire.sym} 7000 -590 0 0 {name=l17 sig_type=std_logic lab=wl_en_n}
C {devices/lab_wire.sym} 8670 -500 0 0 {name=l18 sig_type=std_logic lab=we_n}
C {devices/lab_wire.sym} 9400 -620 0 0 {name=l19 sig_type=std_logic lab=rd_en_n}
C {devices/lab_wire.sym} 11320 -620 0 0 {name=l20 sig_type=std_logic lab=wd_en_lo_n}
C {sky130_fd_pr/nfet_01v8.sym} 12000 -320 0 0 {name=M51 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {late wl_en on top of the stack} 12150 -326 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12000 -200 0 0 {name=M52 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 13 fF} 12150 -206 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 12000 -80 0 0 {name=M53 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stack of three drives 13 fF} 12150 -86 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12000 -680 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 12150 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12480 -680 0 0 {name=M55 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 12630 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 12960 -680 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {release edge, not timed} 13110 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 13440 -680 0 0 {name=M57 L=0.15 W=5.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one byte: 16 row drivers, 8 write drivers and 80 um} 13590 -686 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 13440 -320 0 0 {name=M58 L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one byte: 16 row drivers, 8 write drivers and 80 um} 13590 -326 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 12020 -260 0 1 {name=l_hi_s1 sig_type=std_logic lab=wd_hi_s1}
C {devices/lab_wire.sym} 12020 -140 0 1 {name=l_hi_s2 sig_type=std_logic lab=wd_hi_s2}
C {devices/lab_wire.sym} 13240 -620 0 0 {name=l_hi_n sig_type=std_logic lab=wd_en_hi_n}
C {devices/lab_pin.sym} 10040 -590 0 0 {name=l_wen_lo sig_type=std_logic lab=wen_lo}
C {devices/lab_pin.sym} 11960 -590 0 0 {name=l_wen_hi sig_type=std_logic lab=wen_hi}
C {devices/lab_pin.sym} 11940 -560 0 0 {name=l_we_hi sig_type=std_logic lab=we_l}
C {devices/lab_pin.sym} 11980 -530 0 0 {name=l_wl_en_hi sig_type=std_logic lab=wl_en}
C {sky130_fd_pr/pfet_01v8.sym} 14000 -800 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand3 input, settles in the setup time} 14150 -806 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 13980 -800 0 0 {name=l_nor1 sig_type=std_logic lab=en_l_n}
C {devices/lab_pin.sym} 14020 -830 0 0 {name=l_nor2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 14020 -770 0 0 {name=l_nor3 sig_type=std_logic lab=wen_lo_p}
C {devices/lab_pin.sym} 14020 -800 0 0 {name=l_nor4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 14000 -680 0 0 {name=M60 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand3 input, settles in the setup time} 14150 -686 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 13980 -680 0 0 {name=l_nor5 sig_type=std_logic lab=wm0_n}
C {devices/lab_pin.sym} 14020 -710 0 0 {name=l_nor6 sig_type=std_logic lab=wen_lo_p}
C {devices/lab_pin.sym} 14020 -650 0 0 {name=l_nor7 sig_type=std_logic lab=wen_lo}
C {devices/lab_pin.sym} 14020 -680 0 0 {name=l_nor8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 14000 -320 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand3 input} 14150 -326 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 13980 -320 0 0 {name=l_nor9 sig_type=std_logic lab=en_l_n}
C {devices/lab_pin.sym} 14020 -350 0 0 {name=l_nor10 sig_type=std_logic lab=wen_lo}
C {devices/lab_pin.sym} 14020 -290 0 0 {name=l_nor11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14020 -320 0 0 {name=l_nor12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 14480 -320 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand3 input} 14630 -326 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14460 -320 0 0 {name=l_nor13 sig_type=std_logic lab=wm0_n}
C {devices/lab_pin.sym} 14500 -350 0 0 {name=l_nor14 sig_type=std_logic lab=wen_lo}
C {devices/lab_pin.sym} 14500 -290 0 0 {name=l_nor15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 14500 -320 0 0 {name=l_nor16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 15000 -800 0 0 {name=M63 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand3 input, settles in the setup time} 15150 -806 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14980 -800 0 0 {name=l_nor17 sig_type=std_logic lab=en_l_n}
C {devices/lab_pin.sym} 15020 -830 0 0 {name=l_nor18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 15020 -770 0 0 {name=l_nor19 sig_type=std_logic lab=wen_hi_p}
C {devices/lab_pin.sym} 15020 -800 0 0 {name=l_nor20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 15000 -680 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {one nand3 input, settles in the setup time} 15150 -686 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14980 -680 0 0 {name=l_nor21 sig_type=std_logic lab=wm1_n}
C {devices/lab_pin.sym} 15020 -710 0 0 {name=l_nor22 sig_type=std_logic lab=wen_hi_p}
C {devices/lab_pin.sym} 15020 -650 0 0 {name=l_nor23 sig_type=std_logic lab=wen_hi}
C {devices/lab_pin.sym} 15020 -680 0 0 {name=l_nor24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 15000 -320 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand3 input} 15150 -326 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 14980 -320 0 0 {name=l_nor25 sig_type=std_logic lab=en_l_n}
C {devices/lab_pin.sym} 15020 -350 0 0 {name=l_nor26 sig_type=std_logic lab=wen_hi}
C {devices/lab_pin.sym} 15020 -290 0 0 {name=l_nor27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15020 -320 0 0 {name=l_nor28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 15480 -320 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one nand3 input} 15630 -326 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 15460 -320 0 0 {name=l_nor29 sig_type=std_logic lab=wm1_n}
C {devices/lab_pin.sym} 15500 -350 0 0 {name=l_nor30 sig_type=std_logic lab=wen_hi}
C {devices/lab_pin.sym} 15500 -290 0 0 {name=l_nor31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 15500 -320 0 0 {name=l_nor32 sig_type=std_logic lab=vss}
N -260 -920 20 -920 {lab=vdd}
N 20 -920 130 -920 {lab=vdd}
N 130 -920 500 -920 {lab=vdd}
N 500 -920 610 -920 {lab=vdd}
N 610 -920 980 -920 {lab=vdd}
N 980 -920 1090 -920 {lab=vdd}
N 1090 -920 1940 -920 {lab=vdd}
N 1940 -920 2050 -920 {lab=vdd}
N 2050 -920 2420 -920 {lab=vdd}
N 2420 -920 2530 -920 {lab=vdd}
N 2530 -920 2900 -920 {lab=vdd}
N 2900 -920 3010 -920 {lab=vdd}
N 3010 -920 3380 -920 {lab=vdd}
N 3380 -920 3490 -920 {lab=vdd}
N 3490 -920 3860 -920 {lab=vdd}
N 3860 -920 3970 -920 {lab=vdd}
N 3970 -920 4340 -920 {lab=vdd}
N 4340 -920 4450 -920 {lab=vdd}
N 4450 -920 4820 -920 {lab=vdd}
N 4820 -920 4930 -920 {lab=vdd}
N 4930 -920 5300 -920 {lab=vdd}
N 5300 -920 5410 -920 {lab=vdd}
N 5410 -920 5780 -920 {lab=vdd}
N 5780 -920 5890 -920 {lab=vdd}
N 5890 -920 6260 -920 {lab=vdd}
N 6260 -920 6370 -920 {lab=vdd}
N 6370 -920 6740 -920 {lab=vdd}
N 6740 -920 6850 -920 {lab=vdd}
N 6850 -920 7220 -920 {lab=vdd}
N 7220 -920 7330 -920 {lab=vdd}
N 7330 -920 7700 -920 {lab=vdd}
N 7700 -920 7810 -920 {lab=vdd}
N 7810 -920 8180 -920 {lab=vdd}
N 8180 -920 8290 -920 {lab=vdd}
N 8290 -920 8660 -920 {lab=vdd}
N 8660 -920 8770 -920 {lab=vdd}
N 8770 -920 9140 -920 {lab=vdd}
N 9140 -920 9250 -920 {lab=vdd}
N 9250 -920 9620 -920 {lab=vdd}
N 9620 -920 9730 -920 {lab=vdd}
N 9730 -920 10100 -920 {lab=vdd}
N 10100 -920 10210 -920 {lab=vdd}
N 10210 -920 10580 -920 {lab=vdd}
N 10580 -920 10690 -920 {lab=vdd}
N 10690 -920 11060 -920 {lab=vdd}
N 11060 -920 11170 -920 {lab=vdd}
N 11170 -920 11540 -920 {lab=vdd}
N 11540 -920 11650 -920 {lab=vdd}
N -260 0 20 0 {lab=vss}
N 20 0 130 0 {lab=vss}
N 130 0 500 0 {lab=vss}
N 500 0 610 0 {lab=vss}
N 610 0 920 0 {lab=vss}
N 920 0 980 0 {lab=vss}
N 980 0 1090 0 {lab=vss}
N 1090 0 1460 0 {lab=vss}
N 1460 0 1570 0 {lab=vss}
N 1570 0 1940 0 {lab=vss}
N 1940 0 2050 0 {lab=vss}
N 2050 0 2420 0 {lab=vss}
N 2420 0 2530 0 {lab=vss}
N 2530 0 2900 0 {lab=vss}
N 2900 0 3010 0 {lab=vss}
N 3010 0 3860 0 {lab=vss}
N 3860 0 3970 0 {lab=vss}
N 3970 0 4340 0 {lab=vss}
N 4340 0 4450 0 {lab=vss}
N 4450 0 5300 0 {lab=vss}
N 5300 0 5410 0 {lab=vss}
N 5410 0 6260 0 {lab=vss}
N 6260 0 6370 0 {lab=vss}
N 6370 0 7220 0 {lab=vss}
N 7220 0 7330 0 {lab=vss}
N 7330 0 7700 0 {lab=vss}
N 7700 0 7810 0 {lab=vss}
N 7810 0 8180 0 {lab=vss}
N 8180 0 8290 0 {lab=vss}
N 8290 0 9620 0 {lab=vss}
N 9620 0 9730 0 {lab=vss}
N 9730 0 10100 0 {lab=vss}
N 10100 0 10210 0 {lab=vss}
N 10210 0 11540 0 {lab=vss}
N 11540 0 11650 0 {lab=vss}
N 20 -710 20 -920 {lab=vdd}
N 20 -290 20 0 {lab=vss}
N 20 -680 130 -680 {lab=vdd}
N 130 -920 130 -680 {lab=vdd}
N 20 -320 130 -320 {lab=vss}
N 130 -320 130 0 {lab=vss}
N -20 -680 -20 -530 {lab=clk}
N -20 -530 -20 -320 {lab=clk}
N 20 -650 20 -560 {lab=clk_n}
N 20 -560 20 -350 {lab=clk_n}
N 500 -710 500 -920 {lab=vdd}
N 500 -290 500 0 {lab=vss}
N 500 -680 610 -680 {lab=vdd}
N 610 -920 610 -680 {lab=vdd}
N 500 -320 610 -320 {lab=vss}
N 610 -320 610 0 {lab=vss}
N 460 -680 460 -560 {lab=clk_n}
N 460 -560 460 -320 {lab=clk_n}
N 500 -650 500 -590 {lab=clkb}
N 500 -590 500 -350 {lab=clkb}
N 980 -830 980 -920 {lab=vdd}
N 980 -290 980 0 {lab=vss}
N 980 -800 1090 -800 {lab=vdd}
N 980 -680 1090 -680 {lab=vdd}
N 1090 -920 1090 -800 {lab=vdd}
N 1090 -800 1090 -680 {lab=vdd}
N 980 -320 1090 -320 {lab=vss}
N 1090 -320 1090 0 {lab=vss}
N 980 -770 980 -740 {lab=det_src}
N 980 -740 980 -710 {lab=det_src}
N 980 -650 980 -500 {lab=det_bias}
N 980 -500 980 -350 {lab=det_bias}
N 940 -320 940 -500 {lab=det_bias}
N 900 -620 900 -800 {lab=det_en_n}
N 900 -800 940 -800 {lab=det_en_n}
N 940 -680 920 -680 {lab=vss}
N 920 -680 920 0 {lab=vss}
N 1460 -290 1460 0 {lab=vss}
N 1460 -320 1570 -320 {lab=vss}
N 1570 -320 1570 0 {lab=vss}
N 1400 -500 1400 -320 {lab=det_bias}
N 1400 -320 1420 -320 {lab=det_bias}
N 1460 -350 1460 -470 {lab=det}
N 1940 -710 1940 -920 {lab=vdd}
N 1940 -290 1940 0 {lab=vss}
N 1940 -680 2050 -680 {lab=vdd}
N 2050 -920 2050 -680 {lab=vdd}
N 1940 -320 2050 -320 {lab=vss}
N 2050 -320 2050 0 {lab=vss}
N 1900 -680 1900 -440 {lab=rep}
N 1900 -440 1900 -320 {lab=rep}
N 1940 -650 1940 -470 {lab=det}
N 1940 -470 1940 -350 {lab=det}
N 2420 -710 2420 -920 {lab=vdd}
N 2420 -290 2420 0 {lab=vss}
N 2420 -680 2530 -680 {lab=vdd}
N 2530 -920 2530 -680 {lab=vdd}
N 2420 -320 2530 -320 {lab=vss}
N 2530 -320 2530 0 {lab=vss}
N 2380 -680 2380 -470 {lab=det}
N 2380 -470 2380 -320 {lab=det}
N 2420 -650 2420 -530 {lab=wl_off_n}
N 2420 -530 2420 -350 {lab=wl_off_n}
N 2900 -710 2900 -920 {lab=vdd}
N 3380 -710 3380 -920 {lab=vdd}
N 2900 -170 2900 0 {lab=vss}
N 2900 -680 3010 -680 {lab=vdd}
N 3010 -920 3010 -680 {lab=vdd}
N 3380 -680 3490 -680 {lab=vdd}
N 3490 -920 3490 -680 {lab=vdd}
N 2900 -320 3010 -320 {lab=vss}
N 2900 -200 3010 -200 {lab=vss}
N 3010 -320 3010 -200 {lab=vss}
N 3010 -200 3010 0 {lab=vss}
N 2900 -290 2900 -260 {lab=det_en_s}
N 2900 -260 2900 -230 {lab=det_en_s}
N 2860 -680 2860 -590 {lab=clkb}
N 2860 -590 2860 -320 {lab=clkb}
N 2900 -650 2900 -620 {lab=det_en_n}
N 2900 -620 2900 -350 {lab=det_en_n}
N 3380 -650 3380 -620 {lab=det_en_n}
N 3320 -530 3320 -680 {lab=wl_off_n}
N 3320 -680 3340 -680 {lab=wl_off_n}
N 2840 -530 2840 -200 {lab=wl_off_n}
N 2840 -200 2860 -200 {lab=wl_off_n}
N 3860 -710 3860 -920 {lab=vdd}
N 3860 -290 3860 0 {lab=vss}
N 3860 -680 3970 -680 {lab=vdd}
N 3970 -920 3970 -680 {lab=vdd}
N 3860 -320 3970 -320 {lab=vss}
N 3970 -320 3970 0 {lab=vss}
N 3820 -680 3820 -530 {lab=wl_off_n}
N 3820 -530 3820 -320 {lab=wl_off_n}
N 3860 -650 3860 -500 {lab=wl_off}
N 3860 -500 3860 -350 {lab=wl_off}
N 4340 -710 4340 -920 {lab=vdd}
N 4820 -710 4820 -920 {lab=vdd}
N 4340 -170 4340 0 {lab=vss}
N 4340 -680 4450 -680 {lab=vdd}
N 4450 -920 4450 -680 {lab=vdd}
N 4820 -680 4930 -680 {lab=vdd}
N 4930 -920 4930 -680 {lab=vdd}
N 4340 -320 4450 -320 {lab=vss}
N 4340 -200 4450 -200 {lab=vss}
N 4450 -320 4450 -200 {lab=vss}
N 4450 -200 4450 0 {lab=vss}
N 4340 -290 4340 -260 {lab=le_s}
N 4340 -260 4340 -230 {lab=le_s}
N 4300 -680 4300 -500 {lab=wl_off}
N 4300 -500 4300 -320 {lab=wl_off}
N 4340 -650 4340 -620 {lab=le_n}
N 4340 -620 4340 -350 {lab=le_n}
N 4820 -650 4820 -620 {lab=le_n}
N 4760 -590 4760 -680 {lab=clkb}
N 4760 -680 4780 -680 {lab=clkb}
N 4280 -590 4280 -200 {lab=clkb}
N 4280 -200 4300 -200 {lab=clkb}
N 5300 -710 5300 -920 {lab=vdd}
N 5780 -710 5780 -920 {lab=vdd}
N 5300 -170 5300 0 {lab=vss}
N 5300 -680 5410 -680 {lab=vdd}
N 5410 -920 5410 -680 {lab=vdd}
N 5780 -680 5890 -680 {lab=vdd}
N 5890 -920 5890 -680 {lab=vdd}
N 5300 -320 5410 -320 {lab=vss}
N 5300 -200 5410 -200 {lab=vss}
N 5410 -320 5410 -200 {lab=vss}
N 5410 -200 5410 0 {lab=vss}
N 5300 -290 5300 -260 {lab=pc_s}
N 5300 -260 5300 -230 {lab=pc_s}
N 5260 -680 5260 -500 {lab=wl_off}
N 5260 -500 5260 -320 {lab=wl_off}
N 5300 -650 5300 -620 {lab=pc_n}
N 5300 -620 5300 -350 {lab=pc_n}
N 5780 -650 5780 -620 {lab=pc_n}
N 5720 -590 5720 -680 {lab=clkb}
N 5720 -680 5740 -680 {lab=clkb}
N 5240 -590 5240 -200 {lab=clkb}
N 5240 -200 5260 -200 {lab=clkb}
N 5830 -620 5830 -500 {lab=pc_n}
N 5830 -500 5860 -500 {lab=pc_n}
N 6260 -710 6260 -920 {lab=vdd}
N 6740 -710 6740 -920 {lab=vdd}
N 6260 -170 6260 0 {lab=vss}
N 6260 -680 6370 -680 {lab=vdd}
N 6370 -920 6370 -680 {lab=vdd}
N 6740 -680 6850 -680 {lab=vdd}
N 6850 -920 6850 -680 {lab=vdd}
N 6260 -320 6370 -320 {lab=vss}
N 6260 -200 6370 -200 {lab=vss}
N 6370 -320 6370 -200 {lab=vss}
N 6370 -200 6370 0 {lab=vss}
N 6260 -290 6260 -260 {lab=wl_s}
N 6260 -260 6260 -230 {lab=wl_s}
N 6220 -680 6220 -620 {lab=pc_n}
N 6220 -620 6220 -320 {lab=pc_n}
N 6260 -650 6260 -590 {lab=wl_en_n}
N 6260 -590 6260 -350 {lab=wl_en_n}
N 6740 -650 6740 -590 {lab=wl_en_n}
N 6680 -560 6680 -680 {lab=clk_n}
N 6680 -680 6700 -680 {lab=clk_n}
N 6200 -560 6200 -200 {lab=clk_n}
N 6200 -200 6220 -200 {lab=clk_n}
N 7220 -710 7220 -920 {lab=vdd}
N 7220 -290 7220 0 {lab=vss}
N 7220 -680 7330 -680 {lab=vdd}
N 7330 -920 7330 -680 {lab=vdd}
N 7220 -320 7330 -320 {lab=vss}
N 7330 -320 7330 0 {lab=vss}
N 7180 -680 7180 -590 {lab=wl_en_n}
N 7180 -590 7180 -320 {lab=wl_en_n}
N 7220 -650 7220 -530 {lab=wl_en}
N 7220 -530 7220 -350 {lab=wl_en}
N 7270 -530 7270 -470 {lab=wl_en}
N 7270 -470 7300 -470 {lab=wl_en}
N 7700 -710 7700 -920 {lab=vdd}
N 7700 -290 7700 0 {lab=vss}
N 7700 -680 7810 -680 {lab=vdd}
N 7810 -920 7810 -680 {lab=vdd}
N 7700 -320 7810 -320 {lab=vss}
N 7810 -320 7810 0 {lab=vss}
N 7660 -680 7660 -560 {lab=we_l}
N 7660 -560 7660 -320 {lab=we_l}
N 7700 -650 7700 -500 {lab=we_n}
N 7700 -500 7700 -350 {lab=we_n}
N 8180 -710 8180 -920 {lab=vdd}
N 8660 -710 8660 -920 {lab=vdd}
N 9140 -710 9140 -920 {lab=vdd}
N 8180 -50 8180 0 {lab=vss}
N 8180 -680 8290 -680 {lab=vdd}
N 8290 -920 8290 -680 {lab=vdd}
N 8660 -680 8770 -680 {lab=vdd}
N 8770 -920 8770 -680 {lab=vdd}
N 9140 -680 9250 -680 {lab=vdd}
N 9250 -920 9250 -680 {lab=vdd}
N 8180 -320 8290 -320 {lab=vss}
N 8180 -200 8290 -200 {lab=vss}
N 8180 -80 8290 -80 {lab=vss}
N 8290 -320 8290 -200 {lab=vss}
N 8290 -200 8290 -80 {lab=vss}
N 8290 -80 8290 0 {lab=vss}
N 8180 -290 8180 -260 {lab=rd_s1}
N 8180 -260 8180 -230 {lab=rd_s1}
N 8180 -170 8180 -140 {lab=rd_s2}
N 8180 -140 8180 -110 {lab=rd_s2}
N 8140 -680 8140 -530 {lab=wl_en}
N 8140 -530 8140 -320 {lab=wl_en}
N 8180 -650 8180 -620 {lab=rd_en_n}
N 8180 -620 8180 -350 {lab=rd_en_n}
N 8660 -650 8660 -620 {lab=rd_en_n}
N 8600 -590 8600 -680 {lab=en_l}
N 8600 -680 8620 -680 {lab=en_l}
N 9140 -650 9140 -620 {lab=rd_en_n}
N 9080 -500 9080 -680 {lab=we_n}
N 9080 -680 9100 -680 {lab=we_n}
N 8120 -590 8120 -200 {lab=en_l}
N 8120 -200 8140 -200 {lab=en_l}
N 8100 -500 8100 -80 {lab=we_n}
N 8100 -80 8140 -80 {lab=we_n}
N 9620 -710 9620 -920 {lab=vdd}
N 9620 -290 9620 0 {lab=vss}
N 9620 -680 9730 -680 {lab=vdd}
N 9730 -920 9730 -680 {lab=vdd}
N 9620 -320 9730 -320 {lab=vss}
N 9730 -320 9730 0 {lab=vss}
N 9580 -680 9580 -620 {lab=rd_en_n}
N 9580 -620 9580 -320 {lab=rd_en_n}
N 9620 -650 9620 -500 {lab=rd_en}
N 9620 -500 9620 -350 {lab=rd_en}
N 10100 -710 10100 -920 {lab=vdd}
N 10580 -710 10580 -920 {lab=vdd}
N 11060 -710 11060 -920 {lab=vdd}
N 10100 -50 10100 0 {lab=vss}
N 10100 -680 10210 -680 {lab=vdd}
N 10210 -920 10210 -680 {lab=vdd}
N 10580 -680 10690 -680 {lab=vdd}
N 10690 -920 10690 -680 {lab=vdd}
N 11060 -680 11170 -680 {lab=vdd}
N 11170 -920 11170 -680 {lab=vdd}
N 10100 -320 10210 -320 {lab=vss}
N 10100 -200 10210 -200 {lab=vss}
N 10100 -80 10210 -80 {lab=vss}
N 10210 -320 10210 -200 {lab=vss}
N 10210 -200 10210 -80 {lab=vss}
N 10210 -80 10210 0 {lab=vss}
N 10100 -290 10100 -260 {lab=wd_lo_s1}
N 10100 -260 10100 -230 {lab=wd_lo_s1}
N 10100 -170 10100 -140 {lab=wd_lo_s2}
N 10100 -140 10100 -110 {lab=wd_lo_s2}
N 10060 -680 10060 -530 {lab=wl_en}
N 10060 -530 10060 -320 {lab=wl_en}
N 10100 -650 10100 -620 {lab=wd_en_lo_n}
N 10100 -620 10100 -350 {lab=wd_en_lo_n}
N 10580 -650 10580 -620 {lab=wd_en_lo_n}
N 10520 -590 10520 -680 {lab=wen_lo}
N 10520 -680 10540 -680 {lab=wen_lo}
N 11060 -650 11060 -620 {lab=wd_en_lo_n}
N 11000 -560 11000 -680 {lab=we_l}
N 11000 -680 11020 -680 {lab=we_l}
N 10040 -590 10040 -200 {lab=wen_lo}
N 10040 -200 10060 -200 {lab=wen_lo}
N 10020 -560 10020 -80 {lab=we_l}
N 10020 -80 10060 -80 {lab=we_l}
N 11540 -710 11540 -920 {lab=vdd}
N 11540 -290 11540 0 {lab=vss}
N 11540 -680 11650 -680 {lab=vdd}
N 11650 -920 11650 -680 {lab=vdd}
N 11540 -320 11650 -320 {lab=vss}
N 11650 -320 11650 0 {lab=vss}
N 11500 -680 11500 -620 {lab=wd_en_lo_n}
N 11500 -620 11500 -320 {lab=wd_en_lo_n}
N 11540 -650 11540 -500 {lab=wd_en_lo}
N 11540 -500 11540 -350 {lab=wd_en_lo}
N 900 -620 1480 -620 {lab=det_en_n}
N 1480 -620 2900 -620 {lab=det_en_n}
N 2900 -620 3380 -620 {lab=det_en_n}
N 4340 -620 4820 -620 {lab=le_n}
N 4820 -620 4900 -620 {lab=le_n}
N 5300 -620 5780 -620 {lab=pc_n}
N 5780 -620 5830 -620 {lab=pc_n}
N 5830 -620 6220 -620 {lab=pc_n}
N 8180 -620 8660 -620 {lab=rd_en_n}
N 8660 -620 9140 -620 {lab=rd_en_n}
N 9140 -620 9400 -620 {lab=rd_en_n}
N 9400 -620 9580 -620 {lab=rd_en_n}
N 10100 -620 10580 -620 {lab=wd_en_lo_n}
N 10580 -620 11060 -620 {lab=wd_en_lo_n}
N 11060 -620 11320 -620 {lab=wd_en_lo_n}
N 11320 -620 11500 -620 {lab=wd_en_lo_n}
N 500 -590 1480 -590 {lab=clkb}
N 1480 -590 2860 -590 {lab=clkb}
N 2860 -590 4280 -590 {lab=clkb}
N 4280 -590 4760 -590 {lab=clkb}
N 4760 -590 5240 -590 {lab=clkb}
N 5240 -590 5720 -590 {lab=clkb}
N 6260 -590 6740 -590 {lab=wl_en_n}
N 6740 -590 7000 -590 {lab=wl_en_n}
N 7000 -590 7180 -590 {lab=wl_en_n}
N 8040 -590 8120 -590 {lab=en_l}
N 8120 -590 8600 -590 {lab=en_l}
N 10040 -590 10520 -590 {lab=wen_lo}
N 20 -560 460 -560 {lab=clk_n}
N 460 -560 1480 -560 {lab=clk_n}
N 1480 -560 6200 -560 {lab=clk_n}
N 6200 -560 6680 -560 {lab=clk_n}
N 7560 -560 7660 -560 {lab=we_l}
N 7660 -560 10020 -560 {lab=we_l}
N 10020 -560 11000 -560 {lab=we_l}
N 2420 -530 2840 -530 {lab=wl_off_n}
N 2840 -530 3320 -530 {lab=wl_off_n}
N 3320 -530 3610 -530 {lab=wl_off_n}
N 3610 -530 3820 -530 {lab=wl_off_n}
N 7220 -530 7270 -530 {lab=wl_en}
N 7270 -530 8140 -530 {lab=wl_en}
N 8140 -530 10060 -530 {lab=wl_en}
N 940 -500 980 -500 {lab=det_bias}
N 980 -500 1230 -500 {lab=det_bias}
N 1230 -500 1400 -500 {lab=det_bias}
N 3860 -500 4300 -500 {lab=wl_off}
N 4300 -500 4830 -500 {lab=wl_off}
N 4830 -500 5260 -500 {lab=wl_off}
N 7700 -500 8100 -500 {lab=we_n}
N 8100 -500 8670 -500 {lab=we_n}
N 8670 -500 9080 -500 {lab=we_n}
N 1460 -470 1720 -470 {lab=det}
N 1720 -470 1940 -470 {lab=det}
N 1940 -470 2380 -470 {lab=det}
N -120 -530 -20 -530 {lab=clk}
N 1820 -440 1900 -440 {lab=rep}
N 9620 -500 9700 -500 {lab=rd_en}
N 11540 -500 11620 -500 {lab=wd_en_lo}
N 12020 -920 12130 -920 {lab=vdd}
N 12130 -920 12500 -920 {lab=vdd}
N 12500 -920 12610 -920 {lab=vdd}
N 12610 -920 12980 -920 {lab=vdd}
N 12980 -920 13090 -920 {lab=vdd}
N 13090 -920 13460 -920 {lab=vdd}
N 13460 -920 13570 -920 {lab=vdd}
N 12020 0 12130 0 {lab=vss}
N 12130 0 13460 0 {lab=vss}
N 13460 0 13570 0 {lab=vss}
N 12020 -710 12020 -920 {lab=vdd}
N 12500 -710 12500 -920 {lab=vdd}
N 12980 -710 12980 -920 {lab=vdd}
N 12020 -50 12020 0 {lab=vss}
N 12020 -680 12130 -680 {lab=vdd}
N 12130 -920 12130 -680 {lab=vdd}
N 12500 -680 12610 -680 {lab=vdd}
N 12610 -920 12610 -680 {lab=vdd}
N 12980 -680 13090 -680 {lab=vdd}
N 13090 -920 13090 -680 {lab=vdd}
N 12020 -320 12130 -320 {lab=vss}
N 12020 -200 12130 -200 {lab=vss}
N 12020 -80 12130 -80 {lab=vss}
N 12130 -320 12130 -200 {lab=vss}
N 12130 -200 12130 -80 {lab=vss}
N 12130 -80 12130 0 {lab=vss}
N 12020 -290 12020 -260 {lab=wd_hi_s1}
N 12020 -260 12020 -230 {lab=wd_hi_s1}
N 12020 -170 12020 -140 {lab=wd_hi_s2}
N 12020 -140 12020 -110 {lab=wd_hi_s2}
N 11980 -680 11980 -530 {lab=wl_en}
N 11980 -530 11980 -320 {lab=wl_en}
N 12020 -650 12020 -620 {lab=wd_en_hi_n}
N 12020 -620 12020 -350 {lab=wd_en_hi_n}
N 12500 -650 12500 -620 {lab=wd_en_hi_n}
N 12440 -590 12440 -680 {lab=wen_hi}
N 12440 -680 12460 -680 {lab=wen_hi}
N 12980 -650 12980 -620 {lab=wd_en_hi_n}
N 12920 -560 12920 -680 {lab=we_l}
N 12920 -680 12940 -680 {lab=we_l}
N 11960 -590 11960 -200 {lab=wen_hi}
N 11960 -200 11980 -200 {lab=wen_hi}
N 11940 -560 11940 -80 {lab=we_l}
N 11940 -80 11980 -80 {lab=we_l}
N 13460 -710 13460 -920 {lab=vdd}
N 13460 -290 13460 0 {lab=vss}
N 13460 -680 13570 -680 {lab=vdd}
N 13570 -920 13570 -680 {lab=vdd}
N 13460 -320 13570 -320 {lab=vss}
N 13570 -320 13570 0 {lab=vss}
N 13420 -680 13420 -620 {lab=wd_en_hi_n}
N 13420 -620 13420 -320 {lab=wd_en_hi_n}
N 13460 -650 13460 -500 {lab=wd_en_hi}
N 13460 -500 13460 -350 {lab=wd_en_hi}
N 12020 -620 12500 -620 {lab=wd_en_hi_n}
N 12500 -620 12980 -620 {lab=wd_en_hi_n}
N 12980 -620 13240 -620 {lab=wd_en_hi_n}
N 13240 -620 13420 -620 {lab=wd_en_hi_n}
N 11960 -590 12440 -590 {lab=wen_hi}
N 11940 -560 12920 -560 {lab=we_l}
N 13460 -500 13540 -500 {lab=wd_en_hi}
N 11650 -920 12020 -920 {lab=vdd}
N 11650 0 12020 0 {lab=vss}
