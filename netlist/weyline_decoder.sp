* row decoder with input latches and the replica row

.subckt weyline_decoder addr0 addr1 addr2 addr3 en we le_n wl_en rd_en wd_en en_l we_l
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rep vdd vss

* input latches
xlatch_addr0 addr0 le_n a0 a0_n vdd vss weyline_latch
xlatch_addr1 addr1 le_n a1 a1_n vdd vss weyline_latch
xlatch_addr2 addr2 le_n a2 a2_n vdd vss weyline_latch
xlatch_addr3 addr3 le_n a3 a3_n vdd vss weyline_latch
xlatch_en en le_n en_l en_l_n vdd vss weyline_latch
xlatch_we we le_n we_l we_l_n vdd vss weyline_latch

* predecoders
xpre_a a0 a0_n a1 a1_n wl_en pa0_n pa1_n pa2_n pa3_n vdd vss weyline_predecoder
xpre_b a2 a2_n a3 a3_n vdd pb0_n pb1_n pb2_n pb3_n vdd vss weyline_predecoder

* predecoder lines, 64 um each
cline_pa0 pa0_n vss 7.7f
cline_pa1 pa1_n vss 7.7f
cline_pa2 pa2_n vss 7.7f
cline_pa3 pa3_n vss 7.7f
cline_pb0 pb0_n vss 7.7f
cline_pb1 pb1_n vss 7.7f
cline_pb2 pb2_n vss 7.7f
cline_pb3 pb3_n vss 7.7f

* row drivers
xrow0 pa0_n pb0_n rd_en wd_en rwl0 wwl0 vdd vss weyline_row_driver
xrow1 pa1_n pb0_n rd_en wd_en rwl1 wwl1 vdd vss weyline_row_driver
xrow2 pa2_n pb0_n rd_en wd_en rwl2 wwl2 vdd vss weyline_row_driver
xrow3 pa3_n pb0_n rd_en wd_en rwl3 wwl3 vdd vss weyline_row_driver
xrow4 pa0_n pb1_n rd_en wd_en rwl4 wwl4 vdd vss weyline_row_driver
xrow5 pa1_n pb1_n rd_en wd_en rwl5 wwl5 vdd vss weyline_row_driver
xrow6 pa2_n pb1_n rd_en wd_en rwl6 wwl6 vdd vss weyline_row_driver
xrow7 pa3_n pb1_n rd_en wd_en rwl7 wwl7 vdd vss weyline_row_driver
xrow8 pa0_n pb2_n rd_en wd_en rwl8 wwl8 vdd vss weyline_row_driver
xrow9 pa1_n pb2_n rd_en wd_en rwl9 wwl9 vdd vss weyline_row_driver
xrow10 pa2_n pb2_n rd_en wd_en rwl10 wwl10 vdd vss weyline_row_driver
xrow11 pa3_n pb2_n rd_en wd_en rwl11 wwl11 vdd vss weyline_row_driver
xrow12 pa0_n pb3_n rd_en wd_en rwl12 wwl12 vdd vss weyline_row_driver
xrow13 pa1_n pb3_n rd_en wd_en rwl13 wwl13 vdd vss weyline_row_driver
xrow14 pa2_n pb3_n rd_en wd_en rwl14 wwl14 vdd vss weyline_row_driver
xrow15 pa3_n pb3_n rd_en wd_en rwl15 wwl15 vdd vss weyline_row_driver

* replica row
xpre_rep vdd vss vdd vss wl_en rep_y0_n rep_y1_n rep_y2_n rep_pa_n vdd vss weyline_predecoder
xrow_rep rep_pa_n vss vss vdd rep_rwl rep_wwl vdd vss weyline_row_driver

* The replica predecoder line also drives three idle row drivers and the same wire as a
* real line, so that the replica wordline falls no earlier than a real one.
xrow_rep_load1 rep_pa_n vdd vss vss rep_load_rwl1 rep_load_wwl1 vdd vss weyline_row_driver
xrow_rep_load2 rep_pa_n vdd vss vss rep_load_rwl2 rep_load_wwl2 vdd vss weyline_row_driver
xrow_rep_load3 rep_pa_n vdd vss vss rep_load_rwl3 rep_load_wwl3 vdd vss weyline_row_driver
cline_rep rep_pa_n vss 7.7f

* replica wordline in two sections, as long as a drawn row, with the 23.9 fF
* that the extraction of the drawn array gives a WWL
rwire_rep1 rep_wwl rep_mid 36
cwire_rep1 rep_mid vss 11.95f
rwire_rep2 rep_mid rep 36
cwire_rep2 rep vss 11.95f

* replica access gates, all at the far end like a real row
xmrep0 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep1 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep2 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep3 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep4 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep5 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep6 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep7 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep8 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep9 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep10 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep11 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep12 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep13 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep14 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep15 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep16 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep17 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep18 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep19 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep20 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep21 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep22 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep23 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep24 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep25 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep26 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep27 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep28 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep29 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep30 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1
xmrep31 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=0.55 nf=1 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 mult=1 m=1

.ends weyline_decoder
