source [file join [file dirname [info script]] logic.tcl]

set folder [run_folder]
set sources {
    rtl/weyline_bist.sv
    model/weyline.sv
    benches/bist/faulty_memories.sv
    benches/bist/bist_tb.sv
}
require_files [list weyline_model/__main__.py {*}$sources]

# model parameters from the block simulations
set parameters [file join $folder params]
file delete -force $parameters
run_logged [file join $folder characterise.log] [list python3 -m weyline_model characterise $parameters]
set header [file join $parameters weyline_params.svh]
require_files [list $header]

# supply of the block runs, which the model is given
set channel [open $header]
set supplies [regexp -all -inline -line {^\s*vdd_characterised\s*=\s*([-+0-9.eE]+)\s*;} [read $channel]]
close $channel
if {[llength $supplies] != 2 || ![string is double -strict [lindex $supplies 1]]} {
    fail "$header gives no single vdd_characterised"
}
set vdd [lindex $supplies 1]
if {$vdd <= 0 || $vdd >= 2.0} {
    fail "characterised supply $vdd V is outside the range of the devices"
}
if {[info exists env(SIGNOFF_VDD)] && [string is double -strict $env(SIGNOFF_VDD)]
        && abs($env(SIGNOFF_VDD) - $vdd) > 1e-6} {
    fail "characterised supply $vdd V differs from SIGNOFF_VDD=$env(SIGNOFF_VDD)"
}

# sequencer around the model
set image [file join $folder bist.vvp]
compile $folder $image $sources [list -I $parameters -s bist_tb]
report [simulate $folder $image [list +vdd=$vdd]] failures
