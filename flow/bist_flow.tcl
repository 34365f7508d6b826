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

package require json

# report parsing

# the flow's final metrics, 6_report.json, hold the worst slack of both corners
proc metric {metrics name} {
    if {![dict exists $metrics $name]} {
        error "the final metrics have no $name"
    }
    set value [dict get $metrics $name]
    if {![string is double -strict $value] || ![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value]} {
        error "$name '$value' is not a number"
    }
    # an unconstrained design reports a slack of about 1e30, which must not pass as a slack
    if {abs($value) > 1e6} {
        error "$name is $value, so nothing was timed"
    }
    return $value
}

proc read_metrics {text} {
    if {[catch {::json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "the final metrics are not a JSON object"
    }
    return $metrics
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

proc print_figures {metrics_text drc_text} {
    set metrics [read_metrics $metrics_text]
    set setup [format %.3f [metric $metrics finish__timing__setup__ws]]
    set hold [format %.3f [metric $metrics finish__timing__hold__ws]]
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

    # a stale database must never be timed
    file delete -force $work
    file mkdir $work
    cd $work

    set ::env(PYTHONDONTWRITEBYTECODE) 1
    set make_command [list make --no-print-directory -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=$config WORK_HOME=$work FLOW_VARIANT=base]
    if {[catch {
        lassign [make_variables $make_command {REPORTS_DIR LOG_DIR}] reports logs
    } message]} {
        fail "reading the flow's settings: $message"
    }

    # synthesis to the final report, without the GDS
    set flow_log [file join $out flow.log]
    if {[catch {exec {*}$make_command [file join $logs 6_report.log] >& $flow_log} message]} {
        puts stderr [exec tail -n 30 $flow_log]
        fail "the flow failed, see $flow_log"
    }

    if {[catch {
        set metrics_text [read_report [file join $logs 6_report.json]]
        set drc_text [read_report [file join $reports 5_route_drc.rpt]]
        print_figures $metrics_text $drc_text
        set metrics [read_metrics $metrics_text]
        puts [format "weyline_bist: %d cells, die %.1f um2" [metric $metrics finish__design__instance__count__stdcell] \
            [metric $metrics finish__design__die__area]]
    } message]} {
        fail $message
    }
}

if {[lindex $argv 0] eq "figures"} {
    if {[llength $argv] != 3} {
        fail "usage: figures METRICS_JSON DRC_REPORT"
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
