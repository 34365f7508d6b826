.include $ROOT/netlist/weyline.sp
.include $ROOT/netlist/weyline_decoder.sp
.include $ROOT/netlist/weyline_column.sp
.include $ROOT/netlist/weyline_wires.sp
