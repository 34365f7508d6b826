disturb: stored nodes of the selected row during a read
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/disturb.sp

.save v(clk) v(vdd) v(xdut.xarray.xr15c0.q) v(xdut.xarray.xr15c0.qb) v(xdut.xarray.xr15c1.q)
+ v(xdut.xarray.xr15c1.qb) v(xdut.xarray.xr15c2.q) v(xdut.xarray.xr15c2.qb) v(xdut.xarray.xr15c3.q)
+ v(xdut.xarray.xr15c3.qb) v(xdut.xarray.xr15c4.q) v(xdut.xarray.xr15c4.qb) v(xdut.xarray.xr15c5.q)
+ v(xdut.xarray.xr15c5.qb) v(xdut.xarray.xr15c6.q) v(xdut.xarray.xr15c6.qb) v(xdut.xarray.xr15c7.q)
+ v(xdut.xarray.xr15c7.qb) v(xdut.xarray.xr15c8.q) v(xdut.xarray.xr15c8.qb) v(xdut.xarray.xr15c9.q)
+ v(xdut.xarray.xr15c9.qb) v(xdut.xarray.xr15c10.q) v(xdut.xarray.xr15c10.qb)
+ v(xdut.xarray.xr15c11.q) v(xdut.xarray.xr15c11.qb) v(xdut.xarray.xr15c12.q)
+ v(xdut.xarray.xr15c12.qb) v(xdut.xarray.xr15c13.q) v(xdut.xarray.xr15c13.qb)
+ v(xdut.xarray.xr15c14.q) v(xdut.xarray.xr15c14.qb) v(xdut.xarray.xr15c15.q)
+ v(xdut.xarray.xr15c15.qb)
* KLU solves the macro's matrix about three times faster than the default,
* and bypass skips the idle devices, a quarter of the load time
.option klu bypass=1
.tran 10p 120n 0 200p

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null

* row 15 holds 0x5555 and is read in cycle 4; each node is compared with
* its level just before the falling edge, up to 2 ns after the rising edge
let cycle = 4
let before = (cycle + 0.5) * period - 0.2e-9
let stop = (cycle + 1) * period + 2e-9
let shift = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach node q qb
    let reference = -99
    let highest = -99
    let lowest = -99
    meas tran reference find v(xdut.xarray.xr15c{$column}.$node) at=$&before > /dev/null
    meas tran highest max v(xdut.xarray.xr15c{$column}.$node) from=$&before to=$&stop > /dev/null
    meas tran lowest min v(xdut.xarray.xr15c{$column}.$node) from=$&before to=$&stop > /dev/null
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
meas tran level find v(xdut.xarray.xr15c0.q) at=$&stop > /dev/null
if level < supply / 2
  let shift = supply
end
let node_shift_mv = shift * 1000
echo "node_shift_mv = $&node_shift_mv"
.endc
.end
