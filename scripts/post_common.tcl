# Procedures shared by the scripts.

# A script that defines no fail of its own names itself in script_name.
if {[info commands fail] eq ""} {
    proc fail {message} {
        puts stderr "$::script_name: $message"
        exit 1
    }
}

# FILES
proc read_text {path} {
    if {![file exists $path] || [file size $path] == 0} {
        error "missing or empty file $path"
    }
    set source [open $path]
    set text [read $source]
    close $source
    return $text
}

proc write_text {path text} {
    set sink [open $path w]
    puts -nonewline $sink $text
    close $sink
    return $path
}

# Replaces the lines between the line that holds "NAME begin" and the line
# that holds "NAME end", and keeps both.
proc replace_section {path name text} {
    set document [read_text $path]
    set begin [string first "$name begin" $document]
    set end [string first "$name end" $document]
    if {$begin < 0 || $end < $begin} {
        error "$path has no section $name"
    }
    set begin [expr {[string first \n $document $begin] + 1}]
    set end [expr {[string last \n $document $end] + 1}]
    write_text $path "[string range $document 0 [expr {$begin - 1}]]$text[string range $document $end end]"
}

# An RST list-table, with a title if one is given
proc list_table {header rows {title ""}} {
    set table ".. list-table::[expr {$title eq "" ? "" : " $title"}]\n   :header-rows: 1\n\n"
    foreach row [linsert $rows 0 $header] {
        append table "   * - [lindex $row 0]\n"
        foreach cell [lrange $row 1 end] {
            append table "     - $cell\n"
        }
    }
    return $table
}

# NUMBERS AND LOGS
# Tcl reads nan and inf as doubles, which no figure may be.
proc finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) < 1e300}]
}

# The log to read: the first argument, or run.log in signoff's run folder
proc post_log {arguments} {
    if {[llength $arguments] > 0} {
        return [lindex $arguments 0]
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return [file join $::env(SIGNOFF_DIR) run.log]
    }
    fail "no log named and SIGNOFF_DIR unset"
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# "name = value" lines of a file
proc read_values {path} {
    if {[catch {open $path} source]} {
        fail "cannot read $path"
    }
    set values [dict create]
    foreach line [split [read $source] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "unreadable value for $name in $path: $value"
            }
            dict set values $name $value
        }
    }
    close $source
    return $values
}

# Each device's noise in one plot of ngspice's noise analysis, as device, part,
# value, with the device's whole share as its part total. Resistors read
# PREFIX_rNAME with _thermal and _1overf parts, transistors PREFIX.m.NAME with
# .1overf, .id and the like.
proc noise_devices {values prefix} {
    set devices [dict create]
    dict for {name value} $values {
        if {[regexp "^${prefix}_(r\\S*)_(thermal|1overf)\$" $name -> device part]
            || [regexp "^${prefix}\\.(m\\.\\S+\\.msky130_\\w+)\\.(\\w+)\$" $name -> device part]} {
            dict set devices $device $part $value
        } elseif {[regexp "^${prefix}_(r\\S*)\$" $name -> device]
            || [regexp "^${prefix}\\.(m\\.\\S+\\.msky130_\\w+)\$" $name -> device]} {
            dict set devices $device total $value
        }
    }
    return $devices
}

# Sum of squares of each group's devices over scale, from the parts whose
# names match parts. groups holds group and pattern on the device name, and
# the first match wins.
proc group_power {groups devices scale parts} {
    set power [dict create]
    foreach {group pattern} $groups {
        dict set power $group 0.0
    }
    dict for {device shares} $devices {
        set owner ""
        foreach {group pattern} $groups {
            if {[regexp $pattern $device]} {
                set owner $group
                break
            }
        }
        dict for {part value} $shares {
            if {$owner ne "" && [regexp $parts $part]} {
                dict set power $owner [expr {[dict get $power $owner] + pow($value/$scale, 2)}]
            }
        }
    }
    return $power
}

# SIGNOFF RUNS
# The [[KIND]] tables of a configuration and of the files that it includes, in
# file order, each as a dict of its keys with the quotes taken off the values
proc toml_tables {path kind} {
    set tables {}
    set inside 0
    foreach line [split [read_text $path] \n] {
        if {[regexp {^include\s*=\s*"([^"]+)"} $line -> included]} {
            lappend tables {*}[toml_tables $included $kind]
        } elseif {[regexp {^\s*\[} $line]} {
            if {$inside} { lappend tables $table }
            set inside [regexp "^\\s*\\\[\\\[$kind\\\]\\\]" $line]
            set table {}
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set table $key [string trim $value {"}]
        }
    }
    if {$inside} { lappend tables $table }
    return $tables
}

# The rows of a run's spec/values.csv as {row where value unit netlist}
proc read_spec_values {path} {
    package require csv
    set rows {}
    foreach line [lrange [split [read_text $path] \n] 1 end] {
        if {$line ne ""} {
            lappend rows [csv::split $line]
        }
    }
    return $rows
}

# The netlists that signoff sim names in its output, extracted and schematic
proc netlist_text {text} {
    if {![regexp {Schematic of ([^;]*);} $text -> schematic]} {
        return [expr {[regexp {(Configured|Extracted) netlists;} $text] ? "the four blocks extracted" : "not stated"}]
    }
    set drawn {}
    foreach cell {tamgauge_bias tamgauge_ota tamgauge_gain_network tamgauge_midrail} {
        if {[string first $cell $schematic] < 0} { lappend drawn $cell }
    }
    return "[join $drawn {, }] extracted, $schematic schematic"
}
