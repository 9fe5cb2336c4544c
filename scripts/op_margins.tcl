#!/usr/bin/env tclsh
# Reads the "show m : vds vdsat id" table of an op run and prints the least
# Vds - Vdsat of each block as margin_BLOCK_mv.

# BLOCKS
# block and instance prefix
set blocks {
    ota1 m.xc.xota1.
    ota2 m.xc.xota2.
    buffer m.xc.xmid.
    bias m.xc.xbias.
}

# A device that carries under 1 % of the reference current sits off by
# design (a drawn dummy, or the start-up once the core runs) and has no
# headroom to keep. Extraction renumbers devices, so this is judged by the
# current alone, and each block's count of them is printed.
set off_share 0.01

proc fail {message} {
    puts stderr "op_margins: $message"
    exit 1
}

source [file join [file dirname [info script]] post_common.tcl]
set log [post_log $argv]
if {[catch {open $log} source]} {
    fail "cannot read $log"
}
set lines [split [read $source] \n]
close $source

# REFERENCE CURRENT
set reference ""
foreach line $lines {
    if {[regexp {^reference current (\S+) uA} $line -> value]} {
        set reference $value
    }
}
if {![string is double -strict $reference] || $reference <= 0} {
    fail "no reference current in $log"
}
set off_current [expr {$off_share * $reference * 1e-6}]

# TABLE
# Each table holds a device row, a model row and one row a parameter.
set devices {}
set vds {}
set vdsat {}
set current {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        device { lappend devices {*}[lrange $words 1 end] }
        vds { lappend vds {*}[lrange $words 1 end] }
        vdsat { lappend vdsat {*}[lrange $words 1 end] }
        id { lappend current {*}[lrange $words 1 end] }
    }
}
if {![llength $devices]} {
    fail "no margin table in $log"
}
foreach {row values} [list vds $vds vdsat $vdsat id $current] {
    if {[llength $values] != [llength $devices]} {
        fail "table rows disagree: [llength $devices] devices, [llength $values] $row"
    }
}

# LEAST MARGIN OF EACH BLOCK
foreach {block prefix} $blocks {
    set least ""
    set off 0
    foreach device $devices drain $vds saturation $vdsat flow $current {
        if {[string first $prefix $device] != 0} continue
        if {![string is double -strict $drain] || ![string is double -strict $saturation]
                || ![string is double -strict $flow] || [string match -nocase *nan* $drain$saturation$flow]} {
            fail "unreadable values for $device: $drain $saturation $flow"
        }
        if {abs($flow) < $off_current} {
            incr off
            continue
        }
        set margin [expr {abs($drain) - abs($saturation)}]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set least_device $device
        }
    }
    if {$least eq ""} {
        fail "no conducting device of $block ($prefix) in the table"
    }
    puts "margin_${block}_mv = [format %.4g [expr {$least*1e3}]]"
    puts "least margin in $block at $least_device, $off devices off left out"
}
