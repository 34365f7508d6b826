end_of_write: every wordline off before precharge and the latches reopen
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/end_of_write.sp

.save v(clk) v(vdd) v(xdut.wwl_lo15) v(xdut.wwl_hi15) v(xdut.rwl15) v(xdut.pc_n_drive)
+ v(xdut.le_n_drive)
* the gaps are a quarter of a nanosecond, so reltol is ten times tighter;
* the truncation error then sets the step near the edges, not the bound
.option reltol=1e-4
.tran 10p 70n 0 1.6n uic

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null
let wordline_off = 0.1 * supply
let starts_to_fall = 0.9 * supply

* row 15 gets a whole-word write, a write of its high byte alone and a
* read; each cycle is timed from the rising edge that ends it to the fall
* of its last wordline
let pc_gap = 1
let latch_gap = 1
let high_pc_gap = 1
let high_latch_gap = 1
foreach cycle 0 1 2
  let rise = ($cycle + 1) * period
  let stop = rise + period / 2
  let low_byte = -99
  let high_byte = -99
  let read_line = -99
  let precharge = -99
  let latch = -99
  meas tran precharge when v(xdut.pc_n_drive)=$&starts_to_fall fall=1 from=$&rise to=$&stop > /dev/null
  meas tran latch when v(xdut.le_n_drive)=$&starts_to_fall fall=1 from=$&rise to=$&stop > /dev/null
  if $cycle eq 2
    meas tran read_line when v(xdut.rwl15)=$&wordline_off fall=1 from=$&rise to=$&stop > /dev/null
    let wordline = read_line
  else
    meas tran high_byte when v(xdut.wwl_hi15)=$&wordline_off fall=1 from=$&rise to=$&stop > /dev/null
    let wordline = high_byte
    if $cycle eq 0
      meas tran low_byte when v(xdut.wwl_lo15)=$&wordline_off fall=1 from=$&rise to=$&stop > /dev/null
      let wordline = max(high_byte, low_byte)
      if low_byte < -1
        let wordline = -99
      end
    end
  end
  if wordline < -1 or precharge < -1 or latch < -1
    echo "error: a wordline, pc_n or le_n did not switch after the edge at $&rise"
    quit 1
  end
  let gap_ns = (precharge - wordline) * 1e9
  echo "cycle $cycle: precharge $&gap_ns ns after its last wordline"
  if (precharge - wordline) < pc_gap
    let pc_gap = precharge - wordline
  end
  if (latch - wordline) < latch_gap
    let latch_gap = latch - wordline
  end
  if $cycle eq 1
    let high_pc_gap = precharge - wordline
    let high_latch_gap = latch - wordline
  end
end
let pc_gap_ns = pc_gap * 1e9
let latch_gap_ns = latch_gap * 1e9
let high_pc_gap_ns = high_pc_gap * 1e9
let high_latch_gap_ns = high_latch_gap * 1e9
echo "pc_gap_ns = $&pc_gap_ns"
echo "latch_gap_ns = $&latch_gap_ns"
echo "high_pc_gap_ns = $&high_pc_gap_ns"
echo "high_latch_gap_ns = $&high_latch_gap_ns"
.endc
.end
