* row decoder with input latches and the replica row

.subckt weyline_decoder addr0 addr1 addr2 addr3 en we wmask0 wmask1 le_n wl_en rd_en
+ wd_en_lo wd_en_hi en_l en_l_n we_l wm0_n wm1_n
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl_lo0 wwl_lo1 wwl_lo2 wwl_lo3 wwl_lo4 wwl_lo5 wwl_lo6 wwl_lo7
+ wwl_lo8 wwl_lo9 wwl_lo10 wwl_lo11 wwl_lo12 wwl_lo13 wwl_lo14 wwl_lo15
+ wwl_hi0 wwl_hi1 wwl_hi2 wwl_hi3 wwl_hi4 wwl_hi5 wwl_hi6 wwl_hi7
+ wwl_hi8 wwl_hi9 wwl_hi10 wwl_hi11 wwl_hi12 wwl_hi13 wwl_hi14 wwl_hi15
+ rep vdd vss

* input latches
xlatch_addr0 addr0 le_n a0 a0_n vdd vss weyline_latch
xlatch_addr1 addr1 le_n a1 a1_n vdd vss weyline_latch
xlatch_addr2 addr2 le_n a2 a2_n vdd vss weyline_latch
xlatch_addr3 addr3 le_n a3 a3_n vdd vss weyline_latch
xlatch_en en le_n en_l en_l_n vdd vss weyline_latch
xlatch_we we le_n we_l we_l_n vdd vss weyline_latch
xlatch_wm0 wmask0 le_n wm0_l wm0_n vdd vss weyline_latch
xlatch_wm1 wmask1 le_n wm1_l wm1_n vdd vss weyline_latch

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
xrow0 pa0_n pb0_n rd_en wd_en_lo wd_en_hi rwl0 wwl_lo0 wwl_hi0 vdd vss weyline_row_driver
xrow1 pa1_n pb0_n rd_en wd_en_lo wd_en_hi rwl1 wwl_lo1 wwl_hi1 vdd vss weyline_row_driver
xrow2 pa2_n pb0_n rd_en wd_en_lo wd_en_hi rwl2 wwl_lo2 wwl_hi2 vdd vss weyline_row_driver
xrow3 pa3_n pb0_n rd_en wd_en_lo wd_en_hi rwl3 wwl_lo3 wwl_hi3 vdd vss weyline_row_driver
xrow4 pa0_n pb1_n rd_en wd_en_lo wd_en_hi rwl4 wwl_lo4 wwl_hi4 vdd vss weyline_row_driver
xrow5 pa1_n pb1_n rd_en wd_en_lo wd_en_hi rwl5 wwl_lo5 wwl_hi5 vdd vss weyline_row_driver
xrow6 pa2_n pb1_n rd_en wd_en_lo wd_en_hi rwl6 wwl_lo6 wwl_hi6 vdd vss weyline_row_driver
xrow7 pa3_n pb1_n rd_en wd_en_lo wd_en_hi rwl7 wwl_lo7 wwl_hi7 vdd vss weyline_row_driver
xrow8 pa0_n pb2_n rd_en wd_en_lo wd_en_hi rwl8 wwl_lo8 wwl_hi8 vdd vss weyline_row_driver
xrow9 pa1_n pb2_n rd_en wd_en_lo wd_en_hi rwl9 wwl_lo9 wwl_hi9 vdd vss weyline_row_driver
xrow10 pa2_n pb2_n rd_en wd_en_lo wd_en_hi rwl10 wwl_lo10 wwl_hi10 vdd vss weyline_row_driver
xrow11 pa3_n pb2_n rd_en wd_en_lo wd_en_hi rwl11 wwl_lo11 wwl_hi11 vdd vss weyline_row_driver
xrow12 pa0_n pb3_n rd_en wd_en_lo wd_en_hi rwl12 wwl_lo12 wwl_hi12 vdd vss weyline_row_driver
xrow13 pa1_n pb3_n rd_en wd_en_lo wd_en_hi rwl13 wwl_lo13 wwl_hi13 vdd vss weyline_row_driver
xrow14 pa2_n pb3_n rd_en wd_en_lo wd_en_hi rwl14 wwl_lo14 wwl_hi14 vdd vss weyline_row_driver
xrow15 pa3_n pb3_n rd_en wd_en_lo wd_en_hi rwl15 wwl_lo15 wwl_hi15 vdd vss weyline_row_driver

* replica row; its read wordline fires every cycle, because RWL is the
* slowest wordline to fall after the split: both write wordline halves are
* driven harder for their load
xpre_rep vdd vss vdd vss wl_en rep_y0_n rep_y1_n rep_y2_n rep_pa_n vdd vss weyline_predecoder
xrow_rep rep_pa_n vss vdd vss vss rep_rwl rep_wwl_lo rep_wwl_hi vdd vss weyline_row_driver

* The replica predecoder line also drives three idle row drivers and the same wire as a
* real line, so that the replica wordline falls no earlier than a real one.
xrow_rep_load1 rep_pa_n vdd vss vss vss rep_load_rwl1 rep_load_wwl_lo1 rep_load_wwl_hi1 vdd vss weyline_row_driver
xrow_rep_load2 rep_pa_n vdd vss vss vss rep_load_rwl2 rep_load_wwl_lo2 rep_load_wwl_hi2 vdd vss weyline_row_driver
xrow_rep_load3 rep_pa_n vdd vss vss vss rep_load_rwl3 rep_load_wwl_lo3 rep_load_wwl_hi3 vdd vss weyline_row_driver
cline_rep rep_pa_n vss 7.7f

* replica wordline in two sections, as long as a drawn row, with the 26.2 fF
* that the extraction of the drawn array gives the heaviest RWL
rwire_rep1 rep_rwl rep_mid 36
cwire_rep1 rep_mid vss 13.1f
rwire_rep2 rep_mid rep 36
cwire_rep2 rep vss 13.1f

* replica read-select gates, all at the far end like a real row
xmrep0 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep1 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep2 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep3 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep4 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep5 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep6 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep7 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep8 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep9 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep10 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep11 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep12 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep13 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep14 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
xmrep15 vss rep vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

.ends weyline_decoder
