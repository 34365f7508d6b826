source [file join [file dirname [info script]] logic.tcl]

set folder [run_folder]
set image [file join $folder reset.vvp]
compile $folder $image {
    rtl/weyline_bist.sv
    benches/bist/reset_tb.sv
} {-s reset_tb}
report [simulate $folder $image {}] unknown_outputs
