input_hold: every input changes 0.2 ns after the falling clock edge
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/input_hold.sp

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
* a bit count, so the truncation error is trusted further (trtol 20 for 7)
.option trtol=20
.tran 10p 400n 0 2n uic

.control
set num_threads=1
run
let count_from = 0
let count_to = cycles
.include $ROOT/benches/count_bits.inc
echo "bits_correct = $&bits_correct"
echo "bits_checked = $&bits_checked"
.endc
.end
