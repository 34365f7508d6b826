proc fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}

proc tail {path {count 20}} {
    if {[catch {open $path} channel]} {
        return ""
    }
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] "\n"]
}

proc run_folder {} {
    if {![info exists ::env(SIGNOFF_DIR)] || [string trim $::env(SIGNOFF_DIR)] eq ""} {
        fail "SIGNOFF_DIR is not set"
    }
    set folder [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $folder
    return $folder
}

proc require_files {paths} {
    foreach path $paths {
        if {![file isfile $path]} {
            fail "$path does not exist"
        }
    }
}

# a command's output goes to its log, and a non-zero exit ends the run
proc run_logged {log command} {
    if {[catch {exec {*}$command >& $log}]} {
        fail "[lindex $command 0] failed (log in $log)\n[tail $log]"
    }
}

proc compile {folder image sources {options {}}} {
    require_files $sources
    set sources [lmap source $sources {file normalize $source}]
    run_logged [file join $folder compile.log] [list iverilog -g2012 {*}$options -o $image {*}$sources]
}

proc simulate {folder image arguments} {
    set log [file join $folder simulation.log]
    set root [pwd]
    cd $folder
    set failed [catch {exec vvp -n $image {*}$arguments >& $log}]
    cd $root
    if {$failed} {
        fail "vvp failed (log in $log)\n[tail $log]"
    }
    set channel [open $log]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# signoff takes every "name = number" line as a figure of the bench, so the simulation must
# print exactly one, the count, and nothing else of that shape.
proc report {lines name} {
    set count ""
    foreach line $lines {
        set line [string trimright $line]
        if {[regexp {^\s*[A-Za-z_][A-Za-z0-9_.]*\s*=} $line] || [string match "$name*" [string trimleft $line]]} {
            if {![regexp "^$name = (0|\[1-9\]\[0-9\]*)\$" $line -> value]} {
                fail "unreadable line in the simulation output: $line"
            }
            if {$count ne ""} {
                fail "$name is printed more than once"
            }
            set count $value
        } elseif {$line ne "" && ![string match {*\$finish called*} $line]} {
            puts $line
        }
    }
    if {$count eq ""} {
        fail "the simulation printed no $name"
    }
    puts "$name = $count"
}
