#!/usr/bin/env tclsh
# Runs the records outside CI and writes their sections of doc/crossings.rst.
# Usage: tclsh scripts/crossings.tcl cmrange|crossings

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/post_common.tcl
set jobs [expr {[info exists ::env(CROSSINGS_JOBS)] ? $::env(CROSSINGS_JOBS) : 4}]
set channel_config signoff/tamgauge.toml
set crossing_config crossings/tamgauge_crossings.toml
set document doc/crossings.rst
set broken 0

# RUNS
# simulate returns the row lines that signoff prints and the values of
# spec/values.csv as {row where value unit netlist} entries.
proc simulate {name config benches arguments} {
    set out [file join build crossings $name]
    set command [list signoff sim $config {*}$benches {*}$arguments --out $out -j $::jobs]
    puts "== $name: $command"
    set status [catch {exec {*}$command 2>@1} text]
    puts $text
    set rows [lsearch -all -inline -regexp [split $text \n] {^row }]
    set ::netlist($name) [netlist_text $text]
    set values {}
    set table [file join $out spec values.csv]
    if {[file exists $table]} {
        set values [read_spec_values $table]
    }
    if {![llength $values]} {
        incr ::broken
        lappend rows "row none: $name gave no values (signoff sim exit $status)"
    }
    return [list $rows $values]
}

proc value_of {values row where} {
    foreach entry $values {
        lassign $entry name place value unit netlist
        if {$name eq $row && $place eq $where} {
            return [format %.4g $value]
        }
    }
    return "not run"
}

proc verdicts {rows} {
    set text ""
    foreach line $rows {
        append text "- ``[string range $line 4 end]``\n"
    }
    return $text
}

# Network copies with every res_xhigh_po unit length scaled, for the
# temperature coefficient that ngspice drops, or with extra MIM on fb1
proc network_copy {name scale extra} {
    set folder [file join build crossings netlists $name]
    file mkdir $folder
    foreach file [glob spice/*.spice] {
        file copy -force $file $folder
    }
    set path [file join $folder tamgauge_gain_network.spice]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(x\S+ .*sky130_fd_pr__res_xhigh_po\S* w=\S+ l=)(\S+)(.*)$} $line -> head length tail]} {
            set line "$head[format %.4g [expr {$length*$scale}]]$tail"
        }
        if {[regexp -nocase {^\.ends} $line] && $extra ne ""} {
            lappend lines $extra
        }
        lappend lines $line
    }
    write_text $path [join $lines \n]
    return $folder
}

# The card's coefficients from 25 C, with the sheet resistance at 2 kOhm
proc xhigh_scale {temperature} {
    set sheet 2000.0
    set tc1 [expr {-1.47e-3 - 5e-7*$sheet}]
    set tc2 2.7e-6
    set delta [expr {$temperature - 25.0}]
    return [expr {1 + $tc1*$delta + $tc2*$delta*$delta}]
}

# Process, supply, temperature and passives of each corner in a
# configuration and the files that it includes
proc corner_settings {config} {
    set settings [dict create]
    foreach entry [toml_tables $config corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $entry $key]} {
                error "$config: a corner has no $key"
            }
        }
        dict set settings [dict get $entry name] [dict merge {res typical} $entry]
    }
    return $settings
}

# SECTIONS
set five {tt ss_cold ss_hot ff_hot ff_hot_low_supply}

proc cmrange_section {} {
    lassign [simulate cmrange $::channel_config {channel gain} {--at bridge_excitation=0.9,1.0,1.1}] rows values
    set table {}
    foreach corner $::five {
        set line [list $corner]
        foreach row {channel gain_error} {
            foreach excitation {0.9 1.0 1.1} {
                lappend line [value_of $values $row "$corner bridge_excitation=$excitation"]
            }
        }
        lappend table $line
    }
    set text "Input common-mode range\n-----------------------\n\n"
    append text "The channel and gain testbenches run with the bridge excited from 0.9,\n"
    append text "1.0 and 1.1 V, so the input common mode is 0.45, 0.5 and 0.55 V\n"
    append text "(``signoff sim $::channel_config channel gain --at bridge_excitation=0.9,1.0,1.1``,\n"
    append text "netlist: $::netlist(cmrange)).\n\n"
    append text [list_table {Corner {channel, 0.45 V} {channel, 0.5 V} {channel, 0.55 V} {gain, 0.45 V} {gain, 0.5 V} {gain, 0.55 V}} \
        $table "Channel error_pct and gain error_pct (%)"]
    append text "\nVerdicts as signoff printed them:\n\n" [verdicts $rows]
    return $text
}

proc crossings_section {} {
    set corners {ff_cold tt_cold_low_supply ss_cold_low_passives ss_hot_low_passives ff_hot_high_passives ff_hot_low_supply_high_passives}
    set figures {
        reference_startup {start-up (us)}
        op_margin_ota1 {OTA1 margin (mV)}
        op_margin_ota2 {OTA2 margin (mV)}
        op_margin_buffer {buffer margin (mV)}
        op_margin_bias {bias margin (mV)}
        phase_margin_ota1 {PM OTA1 (deg)}
        phase_margin_ota2 {PM OTA2 (deg)}
        phase_margin_buffer {PM buffer (deg)}
        dc_gain_ota1 {gain OTA1 (dB)}
        dc_gain_ota2 {gain OTA2 (dB)}
        bandwidth {bandwidth (kHz)}
        gain_error {gain error (%)}
        channel {channel error (%)}
    }
    lassign [simulate corners $::crossing_config {startup op loop ac gain channel} [list --corner [join $corners ,] --samples 0]] rows values
    set table {}
    foreach {row label} $figures {
        set line [list $label]
        foreach corner $corners {
            lappend line [value_of $values $row $corner]
        }
        lappend table $line
    }
    set settings [corner_settings $::crossing_config]
    set definitions {}
    foreach corner $corners {
        set entry [dict get $settings $corner]
        lappend definitions [list $corner [dict get $entry process] "[dict get $entry vdd] V" \
            "[dict get $entry temp] C" [dict get $entry res]]
    }
    set text "Crossings of the ranges\n-----------------------\n\n"
    append text "Each block's shortest testbench runs once at the crossings that the\n"
    append text "specification's ranges allow beyond the five corners\n"
    append text "(``signoff sim $::crossing_config startup op loop ac gain channel``,\n"
    append text "netlist: $::netlist(corners)). The crossings are these, with the passives\n"
    append text "(res_high_po, res_xhigh_po and MIM) at their typical, high or low card.\n\n"
    append text [list_table {Crossing Process Supply Temperature Passives} $definitions Crossings]
    append text \n
    append text [list_table [linsert $corners 0 Figure] $table "Figures at the crossings"]
    append text "\nVerdicts as signoff printed them:\n\n" [verdicts $rows]

    # network temperature coefficient
    # The copies change the network's schematic, which a drawn block's
    # extracted netlist would override, so both sides of each comparison
    # run the schematics.
    set table {}
    set all_rows {}
    foreach corner {ss_cold ss_hot} temperature {-40 125} {
        set scale [xhigh_scale $temperature]
        lassign [simulate plain_$corner $::crossing_config loop [list --corner $corner --schematic]] rows plain
        set folder [network_copy $corner $scale ""]
        lassign [simulate scaled_$corner $::crossing_config loop [list --corner $corner --schematic -D netlists=$folder]] scaled_rows scaled
        lappend all_rows {*}$scaled_rows
        lappend table [list $corner [format %.3f $scale] \
            [value_of $plain phase_margin_ota1 $corner] [value_of $scaled phase_margin_ota1 $corner] \
            [value_of $plain phase_margin_ota2 $corner] [value_of $scaled phase_margin_ota2 $corner]]
    }
    append text "\nNetwork temperature coefficient\n-------------------------------\n\n"
    append text "ngspice drops res_xhigh_po's temperature coefficient, so the loop\n"
    append text "testbench runs again with every network unit's length scaled by\n"
    append text "1 + tc1 (T - 25) + tc2 (T - 25)^2, tc1 = -1.47e-3 - 5e-7 rsh and\n"
    append text "tc2 = 2.7e-6 per K, taking rsh as 2 kOhm. The length scale also\n"
    append text "scales the units' body capacitance, which the real coefficient does not.\n\n"
    append text [list_table {Corner Scale {OTA1, as simulated} {OTA1, scaled} {OTA2, as simulated} {OTA2, scaled}} \
        $table "Phase margin with the network scaled (deg)"]
    append text "\nVerdicts as signoff printed them for the scaled network:\n\n" [verdicts $all_rows]

    # extra capacitance on fb1
    set folder [network_copy fb1_extra 1.0 "xextra fb1 vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8"]
    lassign [simulate fb1_extra $::crossing_config loop [list --corner ff_hot --schematic -D netlists=$folder]] rows extra
    lassign [simulate fb1_plain $::crossing_config loop [list --corner ff_hot --schematic]] plain_rows plain
    append text "\nExtra capacitance on fb1\n------------------------\n\n"
    append text "A 15.8 x 15.8 um cap_mim_m3_1 (about 0.5 pF) is added from fb1 to vss\n"
    append text "at ff_hot. OTA1's phase margin is [value_of $plain phase_margin_ota1 ff_hot] degrees\n"
    append text "without it and [value_of $extra phase_margin_ota1 ff_hot] degrees with it.\n\n"
    append text [verdicts $rows]

    # gain spread
    lassign [simulate gain_samples $::crossing_config gain {--corner tt --samples 30}] rows samples
    append text "\nGain spread over mismatch\n-------------------------\n\n"
    append text "The gain testbench runs over 30 fixed-seed mismatch samples at tt.\n\n"
    append text [verdicts $rows]
    return $text
}

# DOCUMENT
# Each mode rewrites its own part between its markers and keeps the rest.
set mode [lindex $argv 0]
if {$mode ni {cmrange crossings}} {
    puts stderr "usage: tclsh scripts/crossings.tcl cmrange|crossings"
    exit 2
}
set section [${mode}_section]

# A missing note starts from its head and two empty sections.
if {![file exists $document]} {
    set head "Crossings\n=========\n\n"
    append head "This note is written by scripts/crossings.tcl (``make cmrange`` and\n"
    append head "``make crossings``), not by hand. Its records run outside CI. Every\n"
    append head "figure comes from signoff sim on the netlist named in its section, and\n"
    append head "failures are kept as they came.\n\n"
    foreach name {cmrange crossings} {
        append head ".. $name begin\n\n.. $name end\n\n"
    }
    write_text $document $head
}
replace_section $document ".. $mode" "\n$section\n"
puts "wrote $document"
exit [expr {$broken > 0}]
