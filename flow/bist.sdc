current_design weyline_bist

set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]

set macro_inputs [get_ports {en we wmask[*] addr[*] din[*]}]
set bench_inputs [get_ports {rst_n start}]
set bench_outputs [get_ports {done fail}]

# the macro captures its inputs at the falling edge (1 ns setup budget, 0.2 ns hold)
# and drives dout valid within the 8 ns read access after that edge
set_output_delay -clock clk -clock_fall -max 1.0 $macro_inputs
set_output_delay -clock clk -clock_fall -min -0.2 $macro_inputs
set_input_delay -clock clk -clock_fall -max 8.0 [get_ports {dout[*]}]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports {dout[*]}]

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $bench_inputs
set_input_delay -clock clk -min 0.0 $bench_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] $bench_outputs
set_output_delay -clock clk -min 0.0 $bench_outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
