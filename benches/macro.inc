* KLU solves the macro's matrix about three times faster than the default
* solver, and bypass skips the idle devices, a quarter of the load time
.option klu bypass=1
* Every macro deck runs its transient with uic: each cell's q and qb start
* from the stimulus's .ic, the periphery from 0 V, which it leaves within
* the first clock-high phase, before any judged cycle. An operating point
* held at the cells' .ic nodes cost ngspice about 30 s a run, as long as
* the rest of an end_of_write run, whose gaps agree within 0.1 ps.

vdd vdd 0 {vdd}
vss vss 0 0
xdut clk en we wmask0 wmask1 addr0 addr1 addr2 addr3 din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11
+ din12 din13 din14 din15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
+ dout12 dout13 dout14 dout15 vdd vss weyline

* dout loads, an inv_1 input and its wire on a supply of their own
vload vload 0 {vdd}
xload0 dout0 vss vss vload vload load0 sky130_fd_sc_hd__inv_1
cwire0 dout0 vss 20f
xload1 dout1 vss vss vload vload load1 sky130_fd_sc_hd__inv_1
cwire1 dout1 vss 20f
xload2 dout2 vss vss vload vload load2 sky130_fd_sc_hd__inv_1
cwire2 dout2 vss 20f
xload3 dout3 vss vss vload vload load3 sky130_fd_sc_hd__inv_1
cwire3 dout3 vss 20f
xload4 dout4 vss vss vload vload load4 sky130_fd_sc_hd__inv_1
cwire4 dout4 vss 20f
xload5 dout5 vss vss vload vload load5 sky130_fd_sc_hd__inv_1
cwire5 dout5 vss 20f
xload6 dout6 vss vss vload vload load6 sky130_fd_sc_hd__inv_1
cwire6 dout6 vss 20f
xload7 dout7 vss vss vload vload load7 sky130_fd_sc_hd__inv_1
cwire7 dout7 vss 20f
xload8 dout8 vss vss vload vload load8 sky130_fd_sc_hd__inv_1
cwire8 dout8 vss 20f
xload9 dout9 vss vss vload vload load9 sky130_fd_sc_hd__inv_1
cwire9 dout9 vss 20f
xload10 dout10 vss vss vload vload load10 sky130_fd_sc_hd__inv_1
cwire10 dout10 vss 20f
xload11 dout11 vss vss vload vload load11 sky130_fd_sc_hd__inv_1
cwire11 dout11 vss 20f
xload12 dout12 vss vss vload vload load12 sky130_fd_sc_hd__inv_1
cwire12 dout12 vss 20f
xload13 dout13 vss vss vload vload load13 sky130_fd_sc_hd__inv_1
cwire13 dout13 vss 20f
xload14 dout14 vss vss vload vload load14 sky130_fd_sc_hd__inv_1
cwire14 dout14 vss 20f
xload15 dout15 vss vss vload vload load15 sky130_fd_sc_hd__inv_1
cwire15 dout15 vss 20f
