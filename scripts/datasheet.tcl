#!/usr/bin/env tclsh
# Writes the generated tables of doc/datasheet.rst and README.md from the last
# signoff run of each configuration. Usage: tclsh scripts/datasheet.tcl

package require json

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/model_fit.tcl
set corners {tt ss_cold ss_hot ff_hot ff_hot_low_supply}

set script_name datasheet

# ROWS AND LIMITS
# The [[spec]] tables of a configuration
proc read_specs {path} {
    if {[catch {toml_tables $path spec} specs]} {
        fail $specs
    }
    return $specs
}

proc run_values {path} {
    if {![file exists $path]} {
        fail "missing $path: run make signoff first"
    }
    set values {}
    foreach entry [read_spec_values $path] {
        lassign $entry row where value unit
        if {![finite $value]} {
            fail "$path: $row at $where reads $value"
        }
        lappend values [list $row $where $value $unit]
    }
    return $values
}

proc limit_text {spec} {
    set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]$unit"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]$unit"
    } else {
        set text "at most [dict get $spec max]$unit"
    }
    if {[dict exists $spec samples]} {
        set statistic [expr {[dict exists $spec statistic] ? [dict get $spec statistic] : "every sample"}]
        append text ", $statistic of [dict get $spec samples]"
    }
    if {[dict exists $spec stretch]} {
        append text " (stretch)"
    }
    return $text
}

# The worst entry of a row: the far side of its one limit, or the largest
# magnitude for a row bounded on both sides
proc worst {spec entries} {
    set best {}
    foreach entry $entries {
        lassign $entry - where value
        if {[dict exists $spec min] && [dict exists $spec max]} {
            set score [expr {abs($value)}]
        } elseif {[dict exists $spec min]} {
            set score [expr {-$value}]
        } else {
            set score $value
        }
        if {$best eq "" || $score > [lindex $best 0]} {
            set best [list $score $value $where]
        }
    }
    return [lrange $best 1 2]
}

proc source_text {spec config} {
    set figure [dict get $spec figure]
    if {$figure eq "model.bw_khz"} {
        return "model fitted to the four extracted blocks"
    }
    if {[string match model.* $figure]} {
        return "model against transistors, four blocks extracted"
    }
    switch -- $config {
        signoff/tamgauge_ota.toml { return "OTA extracted, kit resistors" }
        signoff/tamgauge_bias.toml { return "bias block extracted, kit-device diodes" }
        signoff/tamgauge_midrail.toml { return "mid-rail reference extracted, kit-device bias, network schematic" }
        signoff/tamgauge_gain_network.toml { return "network extracted, OTA schematic" }
    }
    return "transistors, four blocks extracted"
}

# One list a row: name, limit, typical, worst, where, source, testbench, configuration
proc row_cells {specs values config} {
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        set entries [lsearch -all -inline -index 0 -exact $values $name]
        if {![llength $entries]} {
            fail "$config: row $name has no values"
        }
        set typical [lsearch -all -inline -index 1 -regexp $entries {^tt\M}]
        lassign [worst $spec $entries] value where
        set unit [expr {[dict exists $spec unit] ? " [dict get $spec unit]" : ""}]
        set typical_text [expr {[llength $typical] ? "[format %.4g [lindex [worst $spec $typical] 0]]$unit" : "not run"}]
        set bench [lindex [split [dict get $spec figure] .] 0]
        lappend rows [list $name [limit_text $spec] $typical_text "[format %.4g $value]$unit" $where [source_text $spec $config] $bench $config]
    }
    return $rows
}

proc markdown_table {header rows} {
    set table "| [join $header { | }] |\n|[string repeat {---|} [llength $header]]\n"
    foreach row $rows {
        append table "| [join $row { | }] |\n"
    }
    return $table
}

# AREAS
# Each drawn block's area and extracted wiring from its last signoff run
proc block_figures {block} {
    set path [file join build signoff $block report.json]
    if {![file exists $path]} {
        fail "missing $path: run make signoff first"
    }
    set report [json::json2dict [read_text $path]]
    set figures [dict get $report figures]
    set values {}
    foreach name {area_um2 wiring_fF} {
        if {![dict exists $figures $block.$name] || ![finite [dict get $figures $block.$name]]} {
            fail "$path has no figure $block.$name"
        }
        lappend values [dict get $figures $block.$name]
    }
    return $values
}

proc area_table {blocks} {
    set rows {}
    set total 0.0
    foreach block $blocks {
        lassign [block_figures $block] area wiring
        set copies [expr {$block eq "tamgauge_ota" ? 2 : 1}]
        set total [expr {$total + $copies * $area}]
        lappend rows [list $block $copies [format %.0f $area] [format %.0f $wiring]]
    }
    lappend rows [list "channel, blocks alone" "" [format %.0f $total] ""]
    return "\n[list_table {Block Copies {Area (um2)} {Extracted wiring (fF)}} $rows {Drawn blocks (last signoff run of each block's configuration, extracted)}]\n"
}

# MODEL FIGURES
proc model_figures {corner} {
    set path [file join build signoff tamgauge spec model $corner command.log]
    if {[catch {model_fit::read_figures $path} figures]} {
        fail $figures
    }
    return $figures
}

proc model_table {names labels} {
    set rows {}
    foreach name $names label $labels {
        set row [list $label]
        foreach corner $::corners {
            if {[catch {model_fit::figure $::model($corner) $name "model at $corner"} value]} {
                fail $value
            }
            lappend row [format %.4g $value]
        }
        lappend rows $row
    }
    return "\n[list_table [linsert $::corners 0 Figure] $rows]\n"
}

set blocks {tamgauge_ota tamgauge_bias tamgauge_midrail tamgauge_gain_network}
set header {Row Limit "Typical (tt)" Worst At From Testbench Configuration}
set cells [row_cells [read_specs signoff/tamgauge.toml] [run_values build/signoff/tamgauge/spec/values.csv] signoff/tamgauge.toml]
foreach block $blocks {
    set config signoff/$block.toml
    lappend cells {*}[row_cells [read_specs $config] [run_values build/signoff/$block/spec/values.csv] $config]
}
set rows "\n[list_table $header $cells]\n"

foreach corner $corners {
    set model($corner) [model_figures $corner]
}

set agreement [model_table \
    {bw_khz bw_transistors_khz bw_error_signed_pct bw_estimate_khz bw_estimate_error_signed_pct noise_uvrms noise_transistors_uvrms noise_error_signed_pct gain gain_transistors gain_error_signed_pct} \
    {"bandwidth, model (kHz)" "bandwidth, transistors (kHz)" "bandwidth error (%)" "GBW of OTA2 over its noise gain (kHz)" "its error (%)" "noise, model (uVrms)" "noise, transistors (uVrms)" "noise error (%)" "gain, model" "gain, transistors" "gain error (%)"}]

set parameters [model_table \
    {a0_ota1_db gbw_ota1_khz pole2_ota1_khz a0_ota2_db gbw_ota2_khz pole2_ota2_khz white_ota1_nv corner_ota1_hz exponent_ota1 white_ota2_nv corner_ota2_hz exponent_ota2 r1_mohm r2_mohm r3_mohm r4_mohm c1_pf c2_pf c3_pf c4_pf c_across1_pf cf_pf c_across3_pf c_across4_pf c_fb1_pf c_fb2_pf c_input_pf mid_ratio r_mid_kohm} \
    {"OTA1 A0 (dB)" "OTA1 GBW (kHz)" "OTA1 second pole (kHz)" "OTA2 A0 (dB)" "OTA2 GBW (kHz)" "OTA2 second pole (kHz)" "OTA1 white noise (nV/rtHz)" "OTA1 1/f corner (Hz)" "OTA1 1/f exponent" "OTA2 white noise (nV/rtHz)" "OTA2 1/f corner (Hz)" "OTA2 1/f exponent" "R1 (MOhm)" "R2 (MOhm)" "R3 (MOhm)" "R4 (MOhm)" "R1 body (pF)" "R2 body (pF)" "R3 body (pF)" "R4 body (pF)" "Capacitor across R1 (pF)" "Cf (pF)" "Capacitor across R3 (pF)" "Capacitor across R4 (pF)" "fb1 to vss (pF)" "fb2 to vss (pF)" "OTA input (pF)" "vmid / vdd" "buffer output (kOhm)"}]

# SECTIONS
if {[catch {
    replace_section doc/datasheet.rst ".. rows" $rows
    replace_section doc/datasheet.rst ".. areas" [area_table $blocks]
    replace_section doc/datasheet.rst ".. model agreement" $agreement
    replace_section doc/datasheet.rst ".. model parameters" $parameters
    replace_section README.md "<!-- results" "\n[markdown_table $header $cells]\n"
} message]} {
    fail $message
}
puts "wrote the tables of doc/datasheet.rst and README.md"
