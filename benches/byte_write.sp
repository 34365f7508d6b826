byte_write: each byte-enable mask over a known word, every bit read back
.include $ROOT/netlist/weyline_levels.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/stimulus/byte_write.sp

.save v(clk) v(vdd) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(expect0) v(expect1) v(expect2) v(expect3) v(expect4) v(expect5) v(expect6) v(expect7)
+ v(expect8) v(expect9) v(expect10) v(expect11) v(expect12) v(expect13) v(expect14) v(expect15)
+ v(xdut.wbl0) v(xdut.wblb0) v(xdut.wbl8) v(xdut.wblb8)
* a bit count, so the truncation error is trusted further (trtol 20 for 7)
.option trtol=20
.tran 10p 220n 0 2n uic

.control
set num_threads=1
run
let count_from = 0
let count_to = cycles
.include $ROOT/benches/count_bits.inc

* the first write, of the high byte alone, must find both write bitlines
* of the low byte high
meas tran wbl_start find v(xdut.wbl0) at=25n > /dev/null
meas tran wblb_start find v(xdut.wblb0) at=25n > /dev/null
if wbl_start < 0.9 * supply or wblb_start < 0.9 * supply
  echo "error: the low byte's write bitlines were not both high before the first write"
  quit 1
end

* the write of the low byte alone must find the high byte's bitlines
* holding the first write's data, which row 0 stores inverted
meas tran wbl_held find v(xdut.wbl8) at=65n > /dev/null
meas tran wblb_held find v(xdut.wblb8) at=65n > /dev/null
if wbl_held < 0.9 * supply or wblb_held > 0.1 * supply
  echo "error: the high byte's write bitlines did not hold the first write's data"
  quit 1
end
echo "bits_correct = $&bits_correct"
echo "bits_checked = $&bits_checked"
.endc
.end
