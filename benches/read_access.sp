read_access: far row, 1 after 0, 1 after 1 and 0 after 1
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/read_access.sp

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
* KLU solves the macro's matrix about three times faster than the default
.option klu
.tran 1n 180n

.control
set num_threads=1
run
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* cycles 5 (1 after 0), 6 (1 after 1) and 8 (0 after 1), all bits; the
* access time runs from the clock pin's falling edge to the last crossing
* of dout into its new value, and a read that is not valid when the clock
* rises counts as the whole low phase
compose cases values 5 6 8
compose levels values 1 1 0
let window = period / 2
let access = 0
let index = 0
while index < 3
  let cycle = cases[index]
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
    let delay = window
    let final = -99
    meas tran final find v(dout$&bit) at=$&stop > /dev/null
    if final < -1
      echo "error: no dout$&bit level at $&stop"
      quit 1
    end
    if (final > half) eq (levels[index] > 0)
      let crossing = -99
      if levels[index] > 0
        meas tran crossing when v(dout$&bit)=$&half rise=last from=$&edge to=$&stop > /dev/null
      else
        meas tran crossing when v(dout$&bit)=$&half fall=last from=$&edge to=$&stop > /dev/null
      end
      if crossing < -1
        let delay = 0
      else
        let delay = crossing - edge
      end
    end
    if delay > access
      let access = delay
    end
    let bit = bit + 1
  end
  let index = index + 1
end
let access_ns = access * 1e9
echo "access_ns = $&access_ns"
.endc
.end
