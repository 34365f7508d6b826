rw50: alternate writes and reads of all 16 words at 50 MHz
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/rw50.sp

.save v(clk) v(vdd) i(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
.tran 10p 1280n 0 2n uic

.control
set num_threads=1
run

* supply round, cycles 32 to 63
let count_from = 32
let count_to = cycles
.include $ROOT/benches/count_bits.inc
let supply_bits_correct = bits_correct
meas tran supply_current avg i(vdd) from=640n to=1280n > /dev/null
let idd_ma = -1000 * supply_current

* address round, cycles 0 to 31
let count_from = 0
let count_to = 32
.include $ROOT/benches/count_bits.inc
meas tran address_current avg i(vdd) from=0 to=640n > /dev/null
let idd_address_ma = -1000 * address_current

echo "bits_correct = $&bits_correct"
echo "bits_checked = $&bits_checked"
echo "supply_bits_correct = $&supply_bits_correct"
echo "idd_ma = $&idd_ma"
echo "idd_address_ma = $&idd_address_ma"
.endc
.end
