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

# A power-down switch that conducts in normal operation sits in deep triode by
# design. It is recognised by |Vds| under 5 mV with |Vgs| over 90 % of the
# supply (its gate at a rail), listed apart, and its count must equal the
# count that the op testbench states for the schematics, so that a device
# that falls into triode by mistake is never hidden.
set switch_vds 0.005
set switch_gate_share 0.9

set script_name op_margins

source [file join [file dirname [info script]] post_common.tcl]
set log [post_log $argv]
if {[catch {open $log} source]} {
    fail "cannot read $log"
}
set lines [split [read $source] \n]
close $source

# REFERENCE CURRENT, SUPPLY AND SWITCHES
lassign {"" "" ""} reference supply expected
foreach line $lines {
    regexp {^reference current (\S+) uA} $line -> reference
    regexp {^supply (\S+) V} $line -> supply
    regexp {^switches expected ([0-9]+)$} $line -> expected
}
if {![string is double -strict $reference] || $reference <= 0} {
    fail "no reference current in $log"
}
if {![string is double -strict $supply] || $supply <= 0 || $expected eq ""} {
    fail "no supply or expected switch count in $log"
}
set off_current [expr {$off_share * $reference * 1e-6}]

# TABLE
# Each table holds a device row, a model row and one row a parameter.
array set table {device {} vds {} vdsat {} vgs {} id {}}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[info exists table([lindex $words 0])]} {
        lappend table([lindex $words 0]) {*}[lrange $words 1 end]
    }
}
if {![llength $table(device)]} {
    fail "no margin table in $log"
}
foreach row {vds vdsat vgs id} {
    if {[llength $table($row)] != [llength $table(device)]} {
        fail "table rows disagree: [llength $table(device)] devices, [llength $table($row)] $row"
    }
}

# LEAST MARGIN OF EACH BLOCK
set switches {}
foreach {block prefix} $blocks {
    set least ""
    set off 0
    foreach device $table(device) drain $table(vds) saturation $table(vdsat) gate $table(vgs) flow $table(id) {
        if {[string first $prefix $device] != 0} continue
        foreach value [list $drain $saturation $gate $flow] {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
                fail "unreadable values for $device: $drain $saturation $gate $flow"
            }
        }
        if {abs($flow) < $off_current} {
            incr off
            continue
        }
        if {abs($drain) < $switch_vds && abs($gate) > $switch_gate_share * $supply} {
            lappend switches "$device at [format %.3g [expr {$drain*1e3}]] mV"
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

# SWITCHES
puts "switches = [llength $switches]"
foreach switch $switches {
    puts "switch $switch"
}
if {[llength $switches] != $expected} {
    fail "[llength $switches] conducting switches found where the schematics hold $expected"
}
