proc fail {message} {
    puts stderr "bist_flow: $message"
    exit 1
}

proc read_report {path} {
    if {![file isfile $path]} {
        error "no report $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# report parsing

proc worst_slack {text kind} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^worst slack (max|min) (\S+)$} [string trim $line] -> found value] && $found eq $kind} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        error "expected one 'worst slack $kind' line, found [llength $values]"
    }
    set value [lindex $values 0]
    # OpenSTA prints INF when nothing is constrained, which must not pass as a slack
    if {![string is double -strict $value] || ![regexp {^-?[0-9]+(\.[0-9]+)?$} $value]} {
        error "worst $kind slack '$value' is not a number"
    }
    return $value
}

proc drc_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs|bbox|comment)\M} $line] || $count == 0} {
            error "unexpected line in the router's DRC report: $line"
        }
    }
    return $count
}

proc print_figures {timing_text drc_text} {
    set setup [worst_slack $timing_text max]
    set hold [worst_slack $timing_text min]
    set violations [drc_violations $drc_text]

    # signoff adds the bench's name to each figure
    puts "setup_slack_ns = $setup"
    puts "hold_slack_ns = $hold"
    puts "violations = $violations"
}

# flow

proc make_variables {make_command names} {
    set output [exec {*}$make_command {*}[lmap name $names {string cat print- $name}] 2>@1]
    set values {}
    foreach name $names {
        set found 0
        foreach line [split $output \n] {
            if {[string match "$name: *" $line]} {
                lappend values [string range $line [string length "$name: "] end]
                set found 1
                break
            }
        }
        if {!$found} {
            error "make printed no value for $name"
        }
    }
    return $values
}

proc run_flow {} {
    foreach name {SIGNOFF_DIR FLOW_HOME PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set"
        }
    }
    foreach tool {make yosys openroad} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the path"
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file normalize $::env(SIGNOFF_DIR)]
    set work [file join $out orfs]
    set config [file join $root flow bist_config.mk]
    set sdc [file join $root flow bist.sdc]

    # a stale database must never be timed
    file delete -force $work
    file mkdir $work
    cd $work

    set ::env(PYTHONDONTWRITEBYTECODE) 1
    set make_command [list make --no-print-directory -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base]
    if {[catch {
        lassign [make_variables $make_command \
            {RESULTS_DIR REPORTS_DIR LOG_DIR SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES}] \
            results reports logs slow_libs fast_libs rcx_rules
    } message]} {
        fail "reading the flow's settings: $message"
    }

    # synthesis to the final report, without the GDS
    set flow_log [file join $out flow.log]
    if {[catch {exec {*}$make_command [file join $logs 6_report.log] >& $flow_log} message]} {
        puts stderr [exec tail -n 30 $flow_log]
        fail "the flow failed, see $flow_log"
    }

    set ::env(BIST_RESULTS) $results
    set ::env(BIST_SDC) $sdc
    set ::env(BIST_SPEF) [file join $out weyline_bist.spef]
    set ::env(BIST_SLOW_LIBS) $slow_libs
    set ::env(BIST_FAST_LIBS) $fast_libs
    set ::env(BIST_RCX_RULES) $rcx_rules
    set timing_report [file join $out timing.rpt]
    if {[catch {exec openroad -no_init -threads 1 -exit [file join $root flow bist_timing.tcl] \
            > $timing_report 2>@1} message]} {
        puts stderr [exec tail -n 30 $timing_report]
        fail "timing the final database failed, see $timing_report"
    }

    if {[catch {
        set timing_text [read_report $timing_report]
        set drc_text [read_report [file join $reports 5_route_drc.rpt]]
        print_figures $timing_text $drc_text
    } message]} {
        fail $message
    }
    foreach line [split $timing_text \n] {
        if {[string match "weyline_bist: *" $line]} {
            puts $line
        }
    }
}

if {[lindex $argv 0] eq "figures"} {
    if {[llength $argv] != 3} {
        fail "usage: figures TIMING_REPORT DRC_REPORT"
    }
    if {[catch {
        print_figures [read_report [lindex $argv 1]] [read_report [lindex $argv 2]]
    } message]} {
        fail $message
    }
} elseif {[llength $argv] == 0} {
    run_flow
} else {
    fail "unknown arguments: $argv"
}
