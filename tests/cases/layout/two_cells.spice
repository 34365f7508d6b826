* two cells of the drawn array as Magic extracts them, xr7c7 inside and xr0c0 at a corner
.subckt weyline_array_flat
X1 vss a_q77# a_mid77# vss sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.125 ps=1.25 w=1 l=0.3
X2 a_mid77# rwl7 rbl7 vss sky130_fd_pr__nfet_01v8 ad=0.125 pd=1.25 as=0.265 ps=2.53 w=1 l=0.3
X4 a_qb77# a_q77# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93 w=0.7 l=0.3
X5 a_q77# a_qb77# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93 w=0.7 l=0.3
X6 a_q77# wwl_lo7 wbl7 vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3
X7 a_qb77# wwl_lo7 wblb7 vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.14575 ps=1.63 w=0.55 l=0.3
X11 vdd a_q77# a_qb77# vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
X12 a_q77# a_qb77# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
X101 a_mid00# a_q00# vss vss sky130_fd_pr__nfet_01v8 ad=0.125 pd=1.25 as=0.14 ps=1.28 w=1 l=0.3
X102 rbl0 rwl0 a_mid00# vss sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.125 ps=1.25 w=1 l=0.3
X103 a_qb00# a_q00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93 w=0.7 l=0.3
X104 a_q00# a_qb00# vss vss sky130_fd_pr__nfet_01v8 ad=0.10813 pd=1.025 as=0.1855 ps=1.93 w=0.7 l=0.3
X105 wbl0 wwl_lo0 a_q00# vss sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.10813 ps=1.025 w=0.55 l=0.3
X106 wblb0 wwl_lo0 a_qb00# vss sky130_fd_pr__nfet_01v8 ad=0.14575 pd=1.63 as=0.10813 ps=1.025 w=0.55 l=0.3
X107 a_qb00# a_q00# vdd vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
X108 vdd a_qb00# a_q00# vdd sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.5
C1 rwl7 a_q77# 0.04435f
.ends
