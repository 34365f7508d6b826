* byte writes of 1234 (low byte alone), abcd (high byte alone) and 0000 (neither) over
* ffff in row 15, then a read, laid out as benches/stimulus.tcl lays out a stimulus
.csparam period=1e-08
.csparam cycles=4
vclk clk_source 0 pwl(
+ 0 {vdd}
+ 5.0000n {vdd}
+ 5.2000n 0
+ 10.0000n 0
+ 10.2000n {vdd}
+ 15.0000n {vdd}
+ 15.2000n 0
+ 20.0000n 0
+ 20.2000n {vdd}
+ 25.0000n {vdd}
+ 25.2000n 0
+ 30.0000n 0
+ 30.2000n {vdd}
+ 35.0000n {vdd}
+ 35.2000n 0
+ )
rclk clk_source clk 500
ven en_source 0 pwl(
+ 0 {vdd}
+ )
ren en_source en 500
vwe we_source 0 pwl(
+ 0 {vdd}
+ 30.2500n {vdd}
+ 30.4500n 0
+ )
rwe we_source we 500
vwmask0 wmask0_source 0 pwl(
+ 0 {vdd}
+ 10.2500n {vdd}
+ 10.4500n 0
+ )
rwmask0 wmask0_source wmask0 500
vwmask1 wmask1_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rwmask1 wmask1_source wmask1 500
vaddr0 addr0_source 0 pwl(
+ 0 {vdd}
+ )
raddr0 addr0_source addr0 500
vaddr1 addr1_source 0 pwl(
+ 0 {vdd}
+ )
raddr1 addr1_source addr1 500
vaddr2 addr2_source 0 pwl(
+ 0 {vdd}
+ )
raddr2 addr2_source addr2 500
vaddr3 addr3_source 0 pwl(
+ 0 {vdd}
+ )
raddr3 addr3_source addr3 500
vdin0 din0_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin0 din0_source din0 500
vdin1 din1_source 0 pwl(
+ 0 0
+ )
rdin1 din1_source din1 500
vdin2 din2_source 0 pwl(
+ 0 {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin2 din2_source din2 500
vdin3 din3_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin3 din3_source din3 500
vdin4 din4_source 0 pwl(
+ 0 {vdd}
+ 10.2500n {vdd}
+ 10.4500n 0
+ )
rdin4 din4_source din4 500
vdin5 din5_source 0 pwl(
+ 0 {vdd}
+ 10.2500n {vdd}
+ 10.4500n 0
+ )
rdin5 din5_source din5 500
vdin6 din6_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin6 din6_source din6 500
vdin7 din7_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin7 din7_source din7 500
vdin8 din8_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin8 din8_source din8 500
vdin9 din9_source 0 pwl(
+ 0 {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin9 din9_source din9 500
vdin10 din10_source 0 pwl(
+ 0 0
+ )
rdin10 din10_source din10 500
vdin11 din11_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin11 din11_source din11 500
vdin12 din12_source 0 pwl(
+ 0 {vdd}
+ 10.2500n {vdd}
+ 10.4500n 0
+ )
rdin12 din12_source din12 500
vdin13 din13_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin13 din13_source din13 500
vdin14 din14_source 0 pwl(
+ 0 0
+ )
rdin14 din14_source din14 500
vdin15 din15_source 0 pwl(
+ 0 0
+ 10.2500n 0
+ 10.4500n {vdd}
+ 20.2500n {vdd}
+ 20.4500n 0
+ )
rdin15 din15_source din15 500
* stored words at the start
.ic v(xdut.xarray.xr15c0_q)={vdd} v(xdut.xarray.xr15c0_qb)=0 v(xdut.xarray.xr15c1_q)={vdd}
+ v(xdut.xarray.xr15c1_qb)=0 v(xdut.xarray.xr15c2_q)={vdd} v(xdut.xarray.xr15c2_qb)=0
+ v(xdut.xarray.xr15c3_q)={vdd} v(xdut.xarray.xr15c3_qb)=0 v(xdut.xarray.xr15c4_q)={vdd}
+ v(xdut.xarray.xr15c4_qb)=0 v(xdut.xarray.xr15c5_q)={vdd} v(xdut.xarray.xr15c5_qb)=0
+ v(xdut.xarray.xr15c6_q)={vdd} v(xdut.xarray.xr15c6_qb)=0 v(xdut.xarray.xr15c7_q)={vdd}
+ v(xdut.xarray.xr15c7_qb)=0 v(xdut.xarray.xr15c8_q)={vdd} v(xdut.xarray.xr15c8_qb)=0
+ v(xdut.xarray.xr15c9_q)={vdd} v(xdut.xarray.xr15c9_qb)=0 v(xdut.xarray.xr15c10_q)={vdd}
+ v(xdut.xarray.xr15c10_qb)=0 v(xdut.xarray.xr15c11_q)={vdd} v(xdut.xarray.xr15c11_qb)=0
+ v(xdut.xarray.xr15c12_q)={vdd} v(xdut.xarray.xr15c12_qb)=0 v(xdut.xarray.xr15c13_q)={vdd}
+ v(xdut.xarray.xr15c13_qb)=0 v(xdut.xarray.xr15c14_q)={vdd} v(xdut.xarray.xr15c14_qb)=0
+ v(xdut.xarray.xr15c15_q)={vdd} v(xdut.xarray.xr15c15_qb)=0
