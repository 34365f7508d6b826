define_corners slow fast
foreach lib $::env(BIST_SLOW_LIBS) {
    read_liberty -corner slow $lib
}
foreach lib $::env(BIST_FAST_LIBS) {
    read_liberty -corner fast $lib
}
read_db $::env(BIST_RESULTS)/6_final.odb
read_sdc $::env(BIST_SDC)
set_propagated_clock [all_clocks]

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(BIST_RCX_RULES)
write_spef $::env(BIST_SPEF)
read_spef $::env(BIST_SPEF)

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
foreach corner {slow fast} {
    puts "corner $corner, setup"
    report_checks -path_delay max -corner $corner -format slack_only -digits 3
    puts "corner $corner, hold"
    report_checks -path_delay min -corner $corner -format slack_only -digits 3
}

# size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
puts [format "weyline_bist: %d cells, die %.2f um x %.2f um" $cells \
    [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]
