leakage: array and bitline periphery, clock high, no access
.include $ROOT/netlist/weyline_column.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* the array and its column periphery alone, on their own supply; the
* wordlines and periphery controls are held as the decoder and control
* hold them while the clock is high
vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}
xarray rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wwl_lo0
+ wwl_lo1 wwl_lo2 wwl_lo3 wwl_lo4 wwl_lo5 wwl_lo6 wwl_lo7 wwl_lo8 wwl_lo9 wwl_lo10 wwl_lo11 wwl_lo12
+ wwl_lo13 wwl_lo14 wwl_lo15 wwl_hi0 wwl_hi1 wwl_hi2 wwl_hi3 wwl_hi4 wwl_hi5 wwl_hi6 wwl_hi7 wwl_hi8
+ wwl_hi9 wwl_hi10 wwl_hi11 wwl_hi12 wwl_hi13 wwl_hi14 wwl_hi15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6
+ wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7
+ wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8
+ rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdd vss weyline_array
xcolumn din0 din1 din2 din3 din4 din5 din6 din7 din8 din9 din10 din11 din12 din13 din14 din15 le_n
+ wd_en wd_en rd_en pc_n wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13
+ wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12
+ wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13
+ rbl14 rbl15 dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12
+ dout13 dout14 dout15 vdd vss weyline_column

* rows 0 to 14 are written with one value and row 15 with another, last,
* so that the write drivers are left holding the bitlines against the
* data of fifteen rows
.param stored=1 last=0
vwrite_rows write_rows 0 pwl(0 0 1n 0 1.2n {vdd} 6n {vdd} 6.2n 0)
vwrite_last write_last 0 pwl(0 0 9n 0 9.2n {vdd} 14n {vdd} 14.2n 0)
vdata data 0 pwl(0 {vdd*stored} 7n {vdd*stored} 7.2n {vdd*last})
vwd_en wd_en_source 0 pwl(0 0 0.5n 0 0.7n {vdd} 15n {vdd} 15.2n 0)
rwd_en wd_en_source wd_en 500
rrwl0 rwl0 vss 500
rwwl_lo0 wwl_lo0 write_rows 500
rwwl_hi0 wwl_hi0 write_rows 500
rrwl1 rwl1 vss 500
rwwl_lo1 wwl_lo1 write_rows 500
rwwl_hi1 wwl_hi1 write_rows 500
rrwl2 rwl2 vss 500
rwwl_lo2 wwl_lo2 write_rows 500
rwwl_hi2 wwl_hi2 write_rows 500
rrwl3 rwl3 vss 500
rwwl_lo3 wwl_lo3 write_rows 500
rwwl_hi3 wwl_hi3 write_rows 500
rrwl4 rwl4 vss 500
rwwl_lo4 wwl_lo4 write_rows 500
rwwl_hi4 wwl_hi4 write_rows 500
rrwl5 rwl5 vss 500
rwwl_lo5 wwl_lo5 write_rows 500
rwwl_hi5 wwl_hi5 write_rows 500
rrwl6 rwl6 vss 500
rwwl_lo6 wwl_lo6 write_rows 500
rwwl_hi6 wwl_hi6 write_rows 500
rrwl7 rwl7 vss 500
rwwl_lo7 wwl_lo7 write_rows 500
rwwl_hi7 wwl_hi7 write_rows 500
rrwl8 rwl8 vss 500
rwwl_lo8 wwl_lo8 write_rows 500
rwwl_hi8 wwl_hi8 write_rows 500
rrwl9 rwl9 vss 500
rwwl_lo9 wwl_lo9 write_rows 500
rwwl_hi9 wwl_hi9 write_rows 500
rrwl10 rwl10 vss 500
rwwl_lo10 wwl_lo10 write_rows 500
rwwl_hi10 wwl_hi10 write_rows 500
rrwl11 rwl11 vss 500
rwwl_lo11 wwl_lo11 write_rows 500
rwwl_hi11 wwl_hi11 write_rows 500
rrwl12 rwl12 vss 500
rwwl_lo12 wwl_lo12 write_rows 500
rwwl_hi12 wwl_hi12 write_rows 500
rrwl13 rwl13 vss 500
rwwl_lo13 wwl_lo13 write_rows 500
rwwl_hi13 wwl_hi13 write_rows 500
rrwl14 rwl14 vss 500
rwwl_lo14 wwl_lo14 write_rows 500
rwwl_hi14 wwl_hi14 write_rows 500
rrwl15 rwl15 vss 500
rwwl_lo15 wwl_lo15 write_last 500
rwwl_hi15 wwl_hi15 write_last 500
rpc_n pc_n vss 500
rrd_en rd_en vss 500
rle_n le_n vss 500
rdin0 din0 data 500
rdin1 din1 data 500
rdin2 din2 data 500
rdin3 din3 data 500
rdin4 din4 data 500
rdin5 din5 data 500
rdin6 din6 data 500
rdin7 din7 data 500
rdin8 din8 data 500
rdin9 din9 data 500
rdin10 din10 data 500
rdin11 din11 data 500
rdin12 din12 data 500
rdin13 din13 data 500
rdin14 din14 data 500
rdin15 din15 data 500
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

.save v(vdd) i(vdd) v(xarray.xr0c0_q) v(xarray.xr15c15_q)
* KLU solves the matrix about three times faster than the default; bypass
* is left off, because it moved this figure by 3% with the step bound
.option klu

.control
set num_threads=1

* fifteen rows of 1 against bitlines left at 0, fifteen rows of 0 against
* bitlines left at 1, and every cell 1 with the bitlines agreeing
set worst = 0
foreach case 0 1 2
  if $case eq 0
    set rows_value = 1
    set last_value = 0
  end
  if $case eq 1
    set rows_value = 0
    set last_value = 1
  end
  if $case eq 2
    set rows_value = 1
    set last_value = 1
  end
  alterparam stored = $rows_value
  alterparam last = $last_value
  reset
  tran 10p 60n 0 0.5n
  let supply = v(vdd)[0]
  let rows = v(xarray.xr0c0_q)[length(time) - 1]
  let row15 = v(xarray.xr15c15_q)[length(time) - 1]
  if (rows > supply / 2) ne ($rows_value > 0) or (row15 > supply / 2) ne ($last_value > 0)
    echo "error: rows $rows_value and row 15 $last_value did not take"
    quit 1
  end
  meas tran array_current avg i(vdd) from=50n to=60n > /dev/null
  let current_ua = -1e6 * array_current
  echo "rows $rows_value and row 15 $last_value: $&current_ua uA"
  if current_ua > $worst
    set worst = "$&current_ua"
  end
end
echo "array_ua = $worst"
.endc
.end
