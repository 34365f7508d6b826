* bit cell whose eight devices all differ in size, with empty periphery for runs that simulate nothing
.subckt weyline_bitcell wwl rwl wbl wblb rbl vdd vss
xm1 qb q vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.7 nf=1 mult=1 m=1
xm2 q qb vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.8 nf=1 mult=1 m=1
xm3 qb q vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.42 nf=1 mult=1 m=1
xm4 q qb vdd vdd sky130_fd_pr__pfet_01v8 l=0.5 w=0.5 nf=1 mult=1 m=1
xm5 wbl wwl q vss sky130_fd_pr__nfet_01v8 l=0.3 w=0.55 nf=1 mult=1 m=1
xm6 wblb wwl qb vss sky130_fd_pr__nfet_01v8 l=0.35 w=0.6 nf=1 mult=1 m=1
xm7 rbl_mid q vss vss sky130_fd_pr__nfet_01v8 l=0.3 w=1.0 nf=1 mult=1 m=1
xm8 rbl rwl rbl_mid vss sky130_fd_pr__nfet_01v8 l=0.35 w=1.2 nf=1 mult=1 m=1
.ends
.subckt weyline_precharge rbl pc_n sn vdd vss
.ends
.subckt weyline_sense rbl rd_en dout sn vdd vss
.ends
.subckt weyline_row_driver pa_n pb_n rd_en wd_en rwl wwl vdd vss
.ends
