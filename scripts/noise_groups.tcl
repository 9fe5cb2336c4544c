#!/usr/bin/env tclsh
# Splits the noise testbench's input noise into its groups of devices and
# checks that every poly resistor of the channel makes its noise.

# GROUPS
# group, pattern on the device name; the first match wins
set groups {
    transistors {^m\.xchannel\.}
    ota_resistors {^(r\.xchannel\.xota[12]\.|rnoise_well[12]$)}
    bias_resistors {^r\.xchannel\.xbias\.}
    network {^(r\.xchannel\.xnet\.|rnoise_r[1-4]$)}
    divider {^(r\.xchannel\.xmid\.|rnoise_(upper|lower)$)}
    other {.}
}
set resistor_groups {ota_resistors bias_resistors network divider}
set added {rnoise_r1 rnoise_r2 rnoise_r3 rnoise_r4 rnoise_upper rnoise_lower rnoise_well1 rnoise_well2}

# res_xhigh_po bodies are silent in the kit's model, and the testbench adds
# their noise across these blocks' arms. In the OTAs they form the well
# filter's string alone.
set covered {^xchannel\.(xnet|xmid|xota[12])\.}

set script_name noise_groups

source [file join [file dirname [info script]] post_common.tcl]
set log [post_log $argv]
set folder [file dirname $log]

set log_values [read_values $log]
set band [read_values [file join $folder noise_band.txt]]
set white [read_values [file join $folder noise_white.txt]]
foreach {values name} [list $band inoise_total $white inoise_spectrum $white onoise_spectrum] {
    if {![dict exists $values $name] || [dict get $values $name] <= 0} {
        fail "$name missing or not positive"
    }
}
foreach name {vn_network_by_hand_uvrms vn_divider_by_hand_uvrms} {
    if {![dict exists $log_values $name]} {
        fail "$name not printed"
    }
}

set band_devices [noise_devices $band inoise_total]
set white_devices [noise_devices $white onoise]
if {![dict size $band_devices] || ![dict size $white_devices]} {
    fail "no device shares in the noise plots"
}

# EVERY POLY RESISTOR MAKES NOISE
# A res_high_po shows as rhead and rbody, both plain resistors. A
# res_xhigh_po shows only its heads (rend1, rend2), because its body is
# behavioural. A body that is left out of ngspice's list is silent.
set high_po 0
set xhigh_po 0
dict for {device value} $band_devices {
    if {[regexp {^r\.(xchannel\..+)\.rhead$} $device -> instance]} {
        incr high_po
        if {![dict exists $band_devices r.$instance.rbody total]} {
            fail "$instance has no body noise"
        }
    } elseif {[regexp {^r\.(xchannel\..+)\.rend1$} $device -> instance]} {
        incr xhigh_po
        if {![regexp $covered $instance]} {
            fail "$instance is a res_xhigh_po outside the arms that the testbench gives noise"
        }
        if {[dict exists $band_devices r.$instance.rbody]} {
            fail "$instance makes body noise of its own, which the testbench would count twice"
        }
    }
}
if {$high_po + $xhigh_po == 0} {
    fail "no kit poly resistor found in the channel"
}
foreach device $::added {
    if {![dict exists $band_devices $device total] || [dict get $band_devices $device total] <= 0} {
        fail "$device adds no noise at the input"
    }
}

# BAND FROM 0.1 TO 10 HZ
set total [dict get $band inoise_total]
set power [group_power $groups $band_devices 1.0 {^total$}]
set sum [tcl::mathop::+ {*}[dict values $power]]
set resistors [tcl::mathop::+ {*}[lmap group $resistor_groups {dict get $power $group}]]
# The shares must add up to ngspice's own total.
if {abs(sqrt($sum)/$total - 1) > 1e-3} {
    fail "device shares add to [expr {sqrt($sum)}] V, ngspice's total is $total V"
}
foreach group {transistors ota_resistors bias_resistors network divider other} {
    report vn_${group}_uvrms [expr {sqrt([dict get $power $group])*1e6}]
}
report vn_resistors_uvrms [expr {sqrt($resistors)*1e6}]
report vn_no_resistors_uvrms [expr {sqrt(max(0.0, $total*$total - $resistors))*1e6}]

# The in-circuit terms of the network and the divider against the
# ideal-OTA estimate from the same probes
foreach group {network divider} {
    set circuit [expr {sqrt([dict get $power $group])*1e6}]
    set hand [dict get $log_values vn_${group}_by_hand_uvrms]
    if {$hand <= 0 || abs($circuit/$hand - 1) > 0.05} {
        fail "the $group gives $circuit uVrms in the circuit against $hand by hand"
    }
}

# WHITE FLOOR AT 1 KHZ
set gain [expr {[dict get $white onoise_spectrum]/[dict get $white inoise_spectrum]}]
set floor [dict get $white inoise_spectrum]
set power [group_power $groups $white_devices $gain {^total$}]
set resistors [tcl::mathop::+ {*}[lmap group $resistor_groups {dict get $power $group}]]
set flicker [tcl::mathop::+ {*}[dict values [group_power $groups $white_devices $gain {^1overf$}]]]
foreach group {transistors ota_resistors bias_resistors network divider} {
    report white_${group}_nv [expr {sqrt([dict get $power $group])*1e9}]
}
report white_flicker_nv [expr {sqrt($flicker)*1e9}]
report vn_white_no_resistors_nv [expr {sqrt(max(0.0, $floor*$floor - $resistors))*1e9}]
report high_po_resistors $high_po
report xhigh_po_resistors $xhigh_po
