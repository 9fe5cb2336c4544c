#!/usr/bin/env tclsh
# Writes the load-noise table of doc/ota.rst (make load-noise): the OTA's
# degenerated load against the same nfets with their resistors shorted.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts model_fit.tcl]
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set work [file join $root build load_noise]
set document doc/ota.rst

# DEVICE GROUPS
# group, pattern on the device name; the first match wins
set groups {
    pair {^m\.xota\.xm[12]}
    load {^m\.xota\.xm[34]}
    degeneration {^r\.xota\.xr[34]}
    ota_rest {^[mr]\.xota\.}
    bias {.}
}

set script_name load-noise

# OTA1 AS A FOLLOWER
# The schematic OTA at tt, fed by the bias block, its output into 10 pF.
# For the undegenerated load a 0 V source holds each source node of the
# mirror at vss, which shorts both resistor strings and leaves the nfets as
# they are.
proc deck {shorted} {
    set text "tamgauge load noise: OTA follower at tt, load [expr {$shorted ? {undegenerated} : {degenerated}}]\n"
    append text ".lib $::library tt\n.temp 27\n.param vdd=1.8\n"
    foreach cell {tamgauge_bias tamgauge_midrail tamgauge_ota} {
        append text ".include [file join $::root spice $cell.spice]\n"
    }
    append text {
vsupply vdd 0 dc {vdd}
xbias vdd 0 ibias_ota1 ibias_ota2 ibias_mid 0 pd_b tamgauge_bias
xmid vdd 0 ibias_mid vmid vmid 0 tamgauge_midrail
vin in 0 dc 0.5 ac 1
xota vdd 0 in out out ibias_ota1 0 pd_b tamgauge_ota
cload out 0 10p
}
    if {$shorted} {
        append text "vshort3 xota.src3 0 dc 0\nvshort4 xota.src4 0 dc 0\n"
    }
    append text {
.control
set num_threads=1
op
let degeneration = v(xota.src3)
echo "degeneration_v = $&degeneration"
noise v(out) vin dec 20 0.1 10
let band = inoise_total*1e6
echo "band_uvrms = $&band"
noise v(out) vin lin 1 1 1 1
print all > at_1hz.txt
noise v(out) vin lin 1 1k 1k 1
print all > at_1khz.txt
.endc
.end
}
    return $text
}

# Input-referred density at one frequency, and the power of each group in
# its 1/f parts and in the rest
proc split_groups {values} {
    foreach name {onoise_spectrum inoise_spectrum} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            fail "$name missing or not positive"
        }
    }
    set gain [expr {[dict get $values onoise_spectrum]/[dict get $values inoise_spectrum]}]
    set devices [noise_devices $values onoise]
    return [list [dict get $values inoise_spectrum] [group_power $::groups $devices $gain {^1overf$}] \
        [group_power $::groups $devices $gain {^(?!1overf$|total$)}]]
}

# RUNS
file delete -force $work
foreach {case shorted} {degenerated 0 undegenerated 1} {
    set folder [file join $work $case]
    file mkdir $folder
    write_text [file join $folder .spiceinit] "set ng_nomodcheck\nset ngbehavior=hsa\n"
    set path [write_text [file join $folder run.sp] [deck $shorted]]
    if {[catch {model_fit::ngspice $path} figures]} {
        fail $figures
    }
    lassign [split_groups [read_values [file join $folder at_1hz.txt]]] density_1hz flicker_1hz
    lassign [split_groups [read_values [file join $folder at_1khz.txt]]] density_1khz - white_1khz
    set result($case) [dict create \
        degeneration_mv [expr {[model_fit::figure $figures degeneration_v $case]*1e3}] \
        total_1hz [expr {$density_1hz*1e9}] \
        flicker_1hz [expr {sqrt([tcl::mathop::+ {*}[dict values $flicker_1hz]])*1e9}] \
        load_flicker_1hz [expr {sqrt([dict get $flicker_1hz load])*1e9}] \
        pair_flicker_1hz [expr {sqrt([dict get $flicker_1hz pair])*1e9}] \
        white [expr {sqrt([tcl::mathop::+ {*}[dict values $white_1khz]])*1e9}] \
        load_white [expr {sqrt([dict get $white_1khz load])*1e9}] \
        degeneration_white [expr {sqrt([dict get $white_1khz degeneration])*1e9}] \
        pair_white [expr {sqrt([dict get $white_1khz pair])*1e9}] \
        band_uvrms [model_fit::figure $figures band_uvrms $case]]
    puts "$case: $result($case)"
}
if {[dict get $result(undegenerated) degeneration_mv] > 1} {
    fail "the short left [dict get $result(undegenerated) degeneration_mv] mV on the load's source"
}

# TABLE
set rows {
    degeneration_mv "Drop across each degeneration string (mV)" %.1f
    total_1hz "Input noise at 1 Hz (nV/rtHz)" %.0f
    load_flicker_1hz "Load's 1/f noise at 1 Hz (nV/rtHz)" %.0f
    pair_flicker_1hz "Pair's 1/f noise at 1 Hz (nV/rtHz)" %.0f
    white "White floor (nV/rtHz)" %.1f
    load_white "Load nfets' white noise (nV/rtHz)" %.1f
    degeneration_white "Degeneration resistors' white noise (nV/rtHz)" %.1f
    pair_white "Pair's white noise (nV/rtHz)" %.1f
    band_uvrms "Input noise, 0.1 to 10 Hz (uVrms)" %.3f
}
set table {}
foreach {key label format} $rows {
    set line [list $label]
    foreach case {degenerated undegenerated} {
        lappend line [format $format [dict get $result($case) $key]]
    }
    lappend table $line
}
set text "\n.. This table is written by scripts/load_noise.tcl (make load-noise).\n\n"
append text [list_table {"Figure, input-referred" "Degenerated (design)" "Resistors shorted"} $table]\n
if {[catch {replace_section $document ".. load noise" $text} message]} {
    fail $message
}
puts "load-noise: wrote the table in $document"
