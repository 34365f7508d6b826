end_of_write: written wordline off before precharge and the latches reopen
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/end_of_write.sp

.save v(clk) v(vdd) v(xdut.wwl15) v(xdut.pc_n_drive) v(xdut.le_n_drive)
* the gaps are a quarter of a nanosecond, so reltol is ten times tighter;
* the truncation error then sets the step near the edges, not the bound
.option reltol=1e-4
.tran 10p 50n 0 1.6n uic

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null
let wordline_off = 0.1 * supply
let starts_to_fall = 0.9 * supply

* writes into row 15 in cycles 0 and 1, each timed from the rising edge
* that ends it
let pc_gap = 1
let latch_gap = 1
foreach cycle 0 1
  let rise = ($cycle + 1) * period
  let stop = rise + period / 2
  let wordline = -99
  let precharge = -99
  let latch = -99
  meas tran wordline when v(xdut.wwl15)=$&wordline_off fall=1 from=$&rise to=$&stop > /dev/null
  meas tran precharge when v(xdut.pc_n_drive)=$&starts_to_fall fall=1 from=$&rise to=$&stop > /dev/null
  meas tran latch when v(xdut.le_n_drive)=$&starts_to_fall fall=1 from=$&rise to=$&stop > /dev/null
  if wordline < -1 or precharge < -1 or latch < -1
    echo "error: wordline, pc_n or le_n did not switch after the edge at $&rise"
    quit 1
  end
  if (precharge - wordline) < pc_gap
    let pc_gap = precharge - wordline
  end
  if (latch - wordline) < latch_gap
    let latch_gap = latch - wordline
  end
end
let pc_gap_ns = pc_gap * 1e9
let latch_gap_ns = latch_gap * 1e9
echo "pc_gap_ns = $&pc_gap_ns"
echo "latch_gap_ns = $&latch_gap_ns"
.endc
.end
