#!/usr/bin/env tclsh
# Usage (from signoff, in the project's root): tclsh scripts/model_bench.tcl

set root [pwd]
set script_name model
source [file join $root scripts model_fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
set header $::env(SIGNOFF_HEADER)
set netlist $::env(SIGNOFF_NETLIST)
set run $::env(SIGNOFF_DIR)
set openvaf [expr {[info exists ::env(OPENVAF)] ? $::env(OPENVAF) : "openvaf"}]

# DECKS
# A deck is the title line of its file, the corner's header and cells, then
# the rest of the file with its project paths made absolute.
proc write_deck {name path {lines {}}} {
    set body [split [read_text [file join $::root $path]] \n]
    set text "[lindex $body 0]\n.include $::header\n.include $::netlist\n"
    foreach line $lines {
        append text "$line\n"
    }
    append text [regsub -all -line {^\.include (benches|spice)/} [join [lrange $body 1 end] \n] ".include $::root/\\1/"]
    return [write_text [file join $::run $name.sp] $text]
}

# Each run takes the kit's compatibility mode from the init folder that
# signoff names in SPICE_USERINIT_DIR.
proc simulate {name path {lines {}}} {
    return [model_fit::ngspice [write_deck $name $path $lines]]
}

proc table {name {columns 2}} {
    return [model_fit::read_table [file join $::run $name] $columns]
}

# The model's figure and the transistors' from the same testbench, with the
# signed and absolute error of the first against the second
proc against {name unit bench figure} {
    set value [model_fit::figure $::model($bench) $figure "model $bench"]
    set reference [model_fit::figure $::transistors($bench) $figure "transistor $bench"]
    report $name$unit $value
    report ${name}_transistors$unit $reference
    set signed [model_fit::error_pct $value $reference]
    report ${name}_error_signed_pct $signed
    report ${name}_error_pct [expr {abs($signed)}]
    return [list $value $reference]
}

if {[catch {
    # MODEL
    exec $openvaf [file join $root models tamgauge_channel.va] -o [file join $run tamgauge_channel.osdi] 2>@1

    # BLOCK SIMULATIONS
    simulate ota_input benches/model/ota_input.sp
    set c_input [model_fit::input_capacitance [table input_admittance.dat 3]]

    simulate network benches/model/network.sp [list ".param c_input=$c_input"]
    # Each file is one driven port, so its row of {f re im} triples is a
    # column of Y.
    set columns [lmap port {vfirst vfeedback1 vmid vfeedback2 vout vsubstrate} {lindex [table network_$port.dat 18] 0}]
    set admittance [lmap i {1 4 7 10 13 16} {lmap column $columns {lrange $column $i [expr {$i + 1}]}}]
    set network [model_fit::network [lindex $columns 4 0] $admittance]

    foreach ota {ota1 ota2} {
        file mkdir [file join $run $ota]
        simulate $ota/open benches/model/ota_open.sp [list ".include $root/benches/model/${ota}_load.spice"]
        set fit($ota) [model_fit::ota [table $ota/open_gain.dat 6]]
        set noise($ota) [model_fit::noise [table $ota/input_noise.dat 2]]
    }

    set mid [simulate midrail benches/model/midrail.sp]
    set mid_ratio [model_fit::figure $mid mid_ratio midrail]
    set r_mid [model_fit::figure $mid r_mid midrail]
    set white_mid [model_fit::figure $mid white_mid midrail]

    # MODEL CARD
    set parameters {}
    foreach ota {ota1 ota2} {
        lappend parameters a0_$ota [dict get $fit($ota) a0] gbw_$ota [dict get $fit($ota) gbw] \
            pole2_$ota [dict get $fit($ota) pole2] white_$ota [dict get $noise($ota) white] \
            corner_$ota [dict get $noise($ota) corner] exponent_$ota [dict get $noise($ota) exponent]
    }
    foreach name {r1 r2 r3 r4 c1 c2 c3 c4 c_across1 cf c_across3 c_across4 c_fb1 c_fb2} {
        lappend parameters $name [dict get $network $name]
    }
    lappend parameters mid_ratio $mid_ratio r_mid $r_mid white_mid $white_mid
    set sink [open [file join $run channel_model_1.spice] w]
    puts $sink ".subckt tamgauge_channel vdd vss inp inn out vmid pd"
    puts $sink "nmodel vdd vss inp inn out vmid tamgauge_channel_card"
    puts $sink ".ends tamgauge_channel"
    puts -nonewline $sink ".model tamgauge_channel_card tamgauge_channel_model"
    foreach {name value} $parameters {
        puts -nonewline $sink [format "\n+ %s=%.8g" $name $value]
    }
    puts $sink "\n+ network_noise=1"
    close $sink

    # TRANSISTORS AND MODEL ON THE SAME TESTBENCHES
    # On the transistors the noise testbench adds the bodies' noise of the
    # network and the divider across their arms. The model's arms make their
    # own, and its channel has no inner nets to add it across, so the model's
    # copy of the testbench drops the added resistors (every line that names
    # rnoise_ or gcancel_) and the two are compared on the whole figure.
    # The model has no OTA wells either, so every line that probes them goes
    # too and the probe check loses their two values. The wells add under
    # 0.1 nVrms at the input, which the model leaves out.
    set osdi [list .control "pre_osdi [file join $run tamgauge_channel.osdi]" .endc]
    foreach bench {ac noise gain} {
        set transistors($bench) [simulate transistors_$bench benches/$bench.sp]
        set deck [file join $root benches $bench.sp]
        set text [string map [list ".include spice/tamgauge_channel.spice" ".include $run/channel_model_1.spice" \
            ".include benches/nodeset.spice" "* no nodesets for the model"] [read_text $deck]]
        if {$bench eq "noise"} {
            set kept {}
            foreach line [split $text \n] {
                if {[regexp {^\s*foreach } $line]} {
                    lappend kept [regsub -all {\s+\$well[0-9]+} $line ""]
                } elseif {![regexp {rnoise_|gcancel_|well} $line]} {
                    lappend kept $line
                }
            }
            set text [join $kept \n]
        }
        set template [write_text [file join $run model_$bench.template] $text]
        set model($bench) [simulate model_$bench $template $osdi]
    }

    # FIGURES
    set bw_transistors [lindex [against bw _khz ac bw_khz] 1]

    # OTA2's gain-bandwidth over its noise gain, which the network moves off
    set r3 [dict get $network r3]
    set estimate [expr {[dict get $fit(ota2) gbw]*$r3/($r3 + [dict get $network r4])/1e3}]
    report bw_estimate_khz $estimate
    report bw_estimate_error_signed_pct [model_fit::error_pct $estimate $bw_transistors]

    report noise_total_uvrms [lindex [against noise _uvrms noise vn_uvrms] 0]
    against gain "" gain gain

    # PARAMETERS
    foreach ota {ota1 ota2} {
        report a0_${ota}_db [expr {20*log10([dict get $fit($ota) a0])}]
        report gbw_${ota}_khz [expr {[dict get $fit($ota) gbw]/1e3}]
        report pole2_${ota}_khz [expr {[dict get $fit($ota) pole2]/1e3}]
        report white_${ota}_nv [expr {sqrt([dict get $noise($ota) white])*1e9}]
        report corner_${ota}_hz [dict get $noise($ota) corner]
        report exponent_${ota} [dict get $noise($ota) exponent]
    }
    foreach name {r1 r2 r3 r4} {
        report ${name}_mohm [expr {[dict get $network $name]/1e6}]
    }
    foreach name {c1 c2 c3 c4 c_across1 cf c_across3 c_across4 c_fb1 c_fb2} {
        report ${name}_pf [expr {[dict get $network $name]*1e12}]
    }
    report c_input_pf [expr {$c_input*1e12}]
    report mid_ratio $mid_ratio
    report r_mid_kohm [expr {$r_mid/1e3}]
} message]} {
    fail $message
}
