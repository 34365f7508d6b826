* bit cell whose access device has no width
.subckt weyline_bitcell WWL RWL WBL WBLB RBL VDD VSS
XREAD rbl rwl mid vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29
+ pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XLEFTUP left right VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRIGHTDOWN right left vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XGATEA left wwl wbl vss sky130_fd_pr__nfet_01v8 L=0.3 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XLEFTDOWN vss right left vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XRIGHTUP right left vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XGATEB wblb wwl right vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.16 as=0.16 pd=1.68 ps=1.68
XBUFFER mid left vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
