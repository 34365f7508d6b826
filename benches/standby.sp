standby: whole macro, clock stopped high and en low, after a write and after a read
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/standby.sp

.save v(clk) v(vdd) i(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(xdut.xarray.xr15c0_q) v(xdut.xarray.xr15c1_q) v(xdut.xarray.xr15c2_q) v(xdut.xarray.xr15c3_q)
+ v(xdut.xarray.xr15c4_q) v(xdut.xarray.xr15c5_q) v(xdut.xarray.xr15c6_q) v(xdut.xarray.xr15c7_q)
+ v(xdut.xarray.xr15c8_q) v(xdut.xarray.xr15c9_q) v(xdut.xarray.xr15c10_q)
+ v(xdut.xarray.xr15c11_q) v(xdut.xarray.xr15c12_q) v(xdut.xarray.xr15c13_q)
+ v(xdut.xarray.xr15c14_q) v(xdut.xarray.xr15c15_q) v(xdut.xarray.xr14c0_q)
+ v(xdut.xarray.xr14c15_q)
* bypass is left off, because it moved the nanoampere leakage figure with
* the step bound; gear keeps the trapezoidal rule's ringing out of the
* supply current, which swung by microamperes from point to point; the
* figure is an average over idle time, so the truncation error may be
* trusted further at the edges (trtol 20 for 7)
.option klu method=gear trtol=20
.tran 10p 45u 0 250n uic

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null

* the idle cycles 2 and 4 follow the write and the read; each figure is
* the last 0.5 us of the idle cycle's clock-high phase, and the 0.5 us
* before must agree within 1%, or within 0.1 nA at the slow corners, which
* idle at a few nanoamperes that still fall slowly after 5 us
let window = 0.5e-6
let after_write = 0
let after_read = 0
foreach cycle 2 4
  let stop = ($cycle + 0.5) * period - 1e-9
  let middle = stop - window
  let start = stop - 2 * window
  let late = 1
  let early = 1
  meas tran late avg i(vdd) from=$&middle to=$&stop > /dev/null
  meas tran early avg i(vdd) from=$&start to=$&middle > /dev/null
  if late >= 0 or early >= 0
    echo "error: no supply current in idle cycle $cycle"
    quit 1
  end
  if abs(late - early) > 0.01 * abs(late) and abs(late - early) > 0.1e-9
    let late_ua = -1e6 * late
    let early_ua = -1e6 * early
    echo "error: idle cycle $cycle has not settled, $&early_ua uA then $&late_ua uA"
    quit 1
  end
  if $cycle eq 2
    let after_write = -1e6 * late
  else
    let after_read = -1e6 * late
  end
end

* the write must have cleared every bit of row 15, and the read of it must
* have taken every dout from the 1 that it held low
let failed = 0
let write_end = 2.5 * period - 1e-9
let read_end = 4.5 * period - 1e-9
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = 99
  meas tran level find v(xdut.xarray.xr15c{$bit}_q) at=$&write_end > /dev/null
  if level > supply / 2 or level < -1
    let failed = failed + 1
  end
  let level = -99
  meas tran level find v(dout$bit) at=$&write_end > /dev/null
  if level < supply / 2
    let failed = failed + 1
  end
  let level = 99
  meas tran level find v(dout$bit) at=$&read_end > /dev/null
  if level > supply / 2 or level < -1
    let failed = failed + 1
  end
end
foreach bit 0 15
  let level = -99
  meas tran level find v(xdut.xarray.xr14c{$bit}_q) at=$&read_end > /dev/null
  if level < supply / 2
    let failed = failed + 1
  end
end
if failed > 0
  echo "error: $&failed cell or dout levels do not show the write and the read"
  quit 1
end

let idd_ua = after_write
if after_read > after_write
  let idd_ua = after_read
end
echo "after_write_ua = $&after_write"
echo "after_read_ua = $&after_read"
echo "idd_ua = $&idd_ua"
.endc
.end
