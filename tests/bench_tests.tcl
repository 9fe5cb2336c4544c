#!/usr/bin/env tclsh
# Known-answer tests of the testbenches' measurements on ideal stand-in cells.

set root [file normalize [file join [file dirname [info script]] ..]]
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join $root build tests]
file mkdir $work
set jobs [expr {[info exists ::env(TEST_JOBS)] ? $::env(TEST_JOBS) : 2}]

# CASES
# case NAME BENCH PARAMETERS EXPECTATIONS
# An expectation is {FIGURE MIN MAX}, {absent FIGURE} or {fails}.
set cases {}
proc case {name bench parameters expectations} {
    lappend ::cases [list $name $bench $parameters $expectations]
}
# A testbench's post script reads its log, as signoff runs it.
set posts [dict create op [file join $root scripts op_margins.tcl] noise [file join $root scripts noise_groups.tcl] \
    cmrr_samples [file join $root scripts cmrr_samples.tcl]]

# log_case NAME BENCH LOG EXPECTATIONS runs BENCH's post script on a log or folder of tests/cases.
set log_cases {}
proc log_case {name bench log expectations} {
    lappend ::log_cases [list $name $bench $log $expectations]
}
source [file join $root tests cases bench_cases.tcl]

# A bench is a deck under benches/, or a path for a deck that a test types out.
proc write_deck {name bench parameters} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ng_nomodcheck"
    puts $init "set ngbehavior=hsa"
    puts $init "setcs sourcepath = ( \$sourcepath '$::root' )"
    close $init

    set path [expr {[file extension $bench] eq "" ? [file join $::root benches $bench.sp] : $bench}]
    set source [open $path]
    set body {}
    foreach line [lrange [split [read $source] \n] 1 end] {
        # the stand-ins replace the leaf cells that a deck includes itself
        if {![regexp {^\.include spice/tamgauge_(bias|ota|gain_network|midrail)\.spice} $line]} {
            lappend body $line
        }
    }
    close $source

    set deck [open [file join $folder run.sp] w]
    puts $deck "* $name"
    puts $deck ".lib $::library tt"
    puts $deck ".temp 27"
    puts $deck ".param vdd=1.8"
    puts $deck ".include [file join $::root tests cases ideal_cells.spice]"
    foreach {parameter value} $parameters {
        puts $deck ".param $parameter=$value"
    }
    puts $deck [join $body \n]
    close $deck
    return $folder
}

# One ngspice a case, at most $jobs at once
proc start_run {name} {
    set folder [file join $::work $name]
    set channel [open "|sh -c {cd '$folder' && exec ngspice -b run.sp} 2>@1" r]
    fconfigure $channel -blocking 0
    set ::output($name) ""
    fileevent $channel readable [list collect $name $channel]
    incr ::running
}

proc collect {name channel} {
    append ::output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set ::exit_status($name) [catch {close $channel}]
        incr ::running -1
        set ::finished 1
    }
}

proc run_post {name bench log} {
    if {![dict exists $::posts $bench]} {
        return
    }
    if {[catch {exec tclsh [dict get $::posts $bench] $log 2>@1} text]} {
        set ::exit_status($name) 1
    }
    append ::output($name) \n $text
}

proc figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable value for $name: $value"
            }
            dict set values $name $value
        }
    }
    return $values
}

# RUN
if {$argc > 0} {
    set cases [lsearch -all -inline -glob -index 0 $cases [lindex $argv 0]]
    set log_cases [lsearch -all -inline -glob -index 0 $log_cases [lindex $argv 0]]
}
set running 0
set queue {}
foreach entry $cases {
    lassign $entry name bench parameters
    write_deck $name $bench $parameters
    lappend queue $name
}
while {[llength $queue] || $running} {
    while {$running < $jobs && [llength $queue]} {
        start_run [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait finished
}
foreach entry $cases {
    lassign $entry name bench
    set log [file join $work $name run.log]
    set channel [open $log w]
    puts -nonewline $channel $output($name)
    close $channel
    run_post $name $bench $log
}
foreach entry $log_cases {
    lassign $entry name bench log expectations
    set exit_status($name) 0
    set output($name) ""
    run_post $name $bench [file join $root tests cases $log]
    lappend cases [list $name $bench {} $expectations]
}

set passed 0
set failed 0
foreach entry $cases {
    lassign $entry name bench parameters expectations
    set status $exit_status($name)
    set text $output($name)
    set broken [expr {$status != 0 || [regexp -line {^Error} $text]}]
    set problems {}
    if {[catch {figures $text} values]} {
        lappend problems $values
        set values [dict create]
    }
    foreach expectation $expectations {
        switch -- [lindex $expectation 0] {
            fails {
                if {!$broken} { lappend problems "ran cleanly, a failure was expected" }
            }
            absent {
                set figure [lindex $expectation 1]
                if {$broken} { lappend problems "the run failed" }
                if {[dict exists $values $figure]} {
                    lappend problems "$figure printed ([dict get $values $figure]), none expected"
                }
            }
            default {
                lassign $expectation figure low high
                if {$broken} {
                    lappend problems "the run failed"
                } elseif {![dict exists $values $figure]} {
                    lappend problems "$figure missing"
                } else {
                    set value [dict get $values $figure]
                    if {$value < $low || $value > $high} {
                        lappend problems "$figure = $value, expected $low to $high"
                    }
                }
            }
        }
    }
    if {[llength $problems]} {
        incr failed
        puts "FAIL $name ($bench): [join [lsort -unique $problems] {; }]"
    } else {
        incr passed
        puts "ok   $name ($bench)"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
