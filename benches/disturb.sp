disturb: stored nodes of the selected row during a read
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/disturb.sp

.save v(clk) v(vdd) v(xdut.xarray.xr15c0_q) v(xdut.xarray.xr15c0_qb) v(xdut.xarray.xr15c1_q)
+ v(xdut.xarray.xr15c1_qb) v(xdut.xarray.xr15c2_q) v(xdut.xarray.xr15c2_qb) v(xdut.xarray.xr15c3_q)
+ v(xdut.xarray.xr15c3_qb) v(xdut.xarray.xr15c4_q) v(xdut.xarray.xr15c4_qb) v(xdut.xarray.xr15c5_q)
+ v(xdut.xarray.xr15c5_qb) v(xdut.xarray.xr15c6_q) v(xdut.xarray.xr15c6_qb) v(xdut.xarray.xr15c7_q)
+ v(xdut.xarray.xr15c7_qb) v(xdut.xarray.xr15c8_q) v(xdut.xarray.xr15c8_qb) v(xdut.xarray.xr15c9_q)
+ v(xdut.xarray.xr15c9_qb) v(xdut.xarray.xr15c10_q) v(xdut.xarray.xr15c10_qb)
+ v(xdut.xarray.xr15c11_q) v(xdut.xarray.xr15c11_qb) v(xdut.xarray.xr15c12_q)
+ v(xdut.xarray.xr15c12_qb) v(xdut.xarray.xr15c13_q) v(xdut.xarray.xr15c13_qb)
+ v(xdut.xarray.xr15c14_q) v(xdut.xarray.xr15c14_qb) v(xdut.xarray.xr15c15_q)
+ v(xdut.xarray.xr15c15_qb)
.tran 10p 100n 0 200p uic

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null

* the array is simulated from its flat extraction, where node q of cell
* xr15c0 is named xr15c0_q
* row 15 holds 0x5555 and is read in cycle 3; each node is compared with
* its level just before the falling edge, up to 2 ns after the rising edge
let cycle = 3
let before = (cycle + 0.5) * period - 0.2e-9
let stop = (cycle + 1) * period + 2e-9
let shift = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach node q qb
    let reference = -99
    let highest = -99
    let lowest = -99
    meas tran reference find v(xdut.xarray.xr15c{$column}_$node) at=$&before > /dev/null
    meas tran highest max v(xdut.xarray.xr15c{$column}_$node) from=$&before to=$&stop > /dev/null
    meas tran lowest min v(xdut.xarray.xr15c{$column}_$node) from=$&before to=$&stop > /dev/null
    if reference < -1 or highest < -1 or lowest < -1
      echo "error: no level of xr15c{$column}.$node"
      quit 1
    end
    if highest - reference > shift
      let shift = highest - reference
    end
    if reference - lowest > shift
      let shift = reference - lowest
    end
  end
end

* bit 0 of the row holds 1, and a row that lost its data fails outright
let level = -99
meas tran level find v(xdut.xarray.xr15c0_q) at=$&stop > /dev/null
if level < supply / 2
  let shift = supply
end
let node_shift_mv = shift * 1000
echo "node_shift_mv = $&node_shift_mv"
.endc
.end
