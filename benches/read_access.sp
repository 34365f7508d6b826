read_access: far row, 1 after 0, 1 after 1 and 0 after 1
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/read_access.sp

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
.tran 10p 100n 0 150p uic

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* reads in cycles 1 (1 after 0), 2 (1 after 1) and 4 (0 after 1); the
* previous value comes from the reads of cycles 0, 1 and 2, and must hold
* from the rising edge that starts the read cycle's precharge, or from the
* write of cycle 3, up to the falling edge; cycle 0 reads the stored word
* from the start, with no idle cycle before it
compose cases values 1 2 4
compose levels values 1 1 0
compose previous values 0 1 1
compose held_from values 1 2 3
let access = 0
let hold = period
let index = 0
while index < 3
  let cycle = cases[index]
  let level = levels[index]
  let rise = held_from[index] * period
  let start = (cycle + 0.5) * period - 0.5e-9
  let stop = (cycle + 1) * period
  let edge = -99
  meas tran edge when v(clk)=$&half fall=1 from=$&start to=$&stop > /dev/null
  if edge < -1
    echo "error: no falling clock edge in cycle $&cycle"
    quit 1
  end
  let bit = 0
  while bit < 16
    let old = -99
    let final = -99
    if previous[index] > 0
      meas tran old min v(dout$&bit) from=$&rise to=$&edge > /dev/null
    else
      meas tran old max v(dout$&bit) from=$&rise to=$&edge > /dev/null
    end
    meas tran final find v(dout$&bit) at=$&stop > /dev/null
    if old < -1 or final < -1
      echo "error: no dout$&bit level in cycle $&cycle"
      quit 1
    end

    * output hold, until dout first moves a tenth of the supply off its old
    * level, the dip of a 1 after 1 included
    let moved = -99
    if previous[index] > 0
      let away = 0.9 * supply
      meas tran moved when v(dout$&bit)=$&away fall=1 from=$&edge to=$&stop > /dev/null
    else
      let away = 0.1 * supply
      meas tran moved when v(dout$&bit)=$&away rise=1 from=$&edge to=$&stop > /dev/null
    end
    if moved > -1 and moved - edge < hold
      let hold = moved - edge
    end

    * a bit that does not hold its old value up to the edge was not timed,
    * and one that is wrong at the rising edge never became valid; both
    * count as a whole period
    let delay = period
    let was_old = (old gt half) eq (previous[index] gt 0)
    let is_new = (final gt half) eq (level gt 0)
    if was_old and is_new
      let crossing = -99
      if level > 0
        meas tran crossing when v(dout$&bit)=$&half rise=last from=$&edge to=$&stop > /dev/null
      else
        meas tran crossing when v(dout$&bit)=$&half fall=last from=$&edge to=$&stop > /dev/null
      end
      if crossing > -1
        let delay = crossing - edge
      else
        if previous[index] eq level
          let delay = 0
        else
          echo "error: dout$&bit changed in cycle $&cycle with no crossing found"
          quit 1
        end
      end
    else
      echo "dout$&bit in cycle $&cycle: old value held $&was_old, new value reached $&is_new"
    end
    if delay > access
      let access = delay
    end
    let bit = bit + 1
  end
  let index = index + 1
end
if hold >= period
  echo "error: no dout moved after a falling edge"
  quit 1
end
let access_ns = access * 1e9
let out_hold_ns = hold * 1e9
echo "access_ns = $&access_ns"
echo "out_hold_ns = $&out_hold_ns"
.endc
.end
