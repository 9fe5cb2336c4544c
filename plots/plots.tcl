#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set jobs [expr {[info exists ::env(PLOTS_JOBS)] ? $::env(PLOTS_JOBS) : 2}]
set config plots/tamgauge_plots.toml
set five {tt ss_cold ss_hot ff_hot ff_hot_low_supply}
set labels {tamgauge_ota OTA tamgauge_bias bias tamgauge_midrail mid-rail tamgauge_gain_network network}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# RUNS
# simulate leaves the printed figures in figures(BENCH,CORNER,NAME) and the
# footnote that names the run in footnote(BENCH).
proc simulate {bench corners} {
    set out [file join build plots $bench]
    file delete -force $out
    set command [list signoff sim $::config $bench --corner [join $corners ,] --out $out -j $::jobs]
    puts "== $bench: $command"
    set status [catch {exec {*}$command 2>@1} text]
    puts $text
    if {$status} {
        fail "$bench: signoff sim failed"
    }

    foreach line [split $text \n] {
        if {[regexp "^$bench (\\S+): (.*)\$" $line -> corner list]} {
            foreach pair [split $list ,] {
                if {[regexp {^\s*(\S+)=(\S+)\s*$} $pair -> name value]} {
                    set ::figures($bench,$corner,$name) $value
                }
            }
        }
    }

    # Extracted cells are the ones whose netlist has no .schematic suffix.
    set extracted {}
    foreach path [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]] {
        set cell [file rootname [file tail $path]]
        if {[file extension $cell] ne ".schematic"} {
            lappend extracted [expr {[dict exists $::labels $cell] ? [dict get $::labels $cell] : $cell}]
        }
    }
    set where [expr {[llength $corners] == 1 ? [lindex $corners 0] : "[llength $corners] corners"}]
    set netlist [expr {[llength $extracted] ? "[join $extracted {, }] extracted" : "every block schematic"}]
    if {[llength $extracted] && [llength $extracted] < [dict size $::labels]} {
        append netlist ", other blocks schematic"
    }
    set ::footnote($bench) "signoff sim $::config $bench, $where, $netlist"
}

proc figure {bench corner name} {
    if {![info exists ::figures($bench,$corner,$name)]} {
        fail "$bench $corner printed no $name"
    }
    return $::figures($bench,$corner,$name)
}

# The curve that a run wrote, with finite rows below its header
proc curve {bench corner} {
    set path [file join build plots $bench spec $bench $corner $bench.dat]
    if {![file exists $path] || [file size $path] == 0} {
        fail "$path is missing or empty"
    }
    set source [open $path]
    set lines [split [string trim [read $source]] \n]
    close $source
    set number {[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?}
    set rows 0
    foreach line [lrange $lines 1 end] {
        foreach value $line {
            if {![regexp "^$number\$" $value]} {
                fail "$path holds $value"
            }
        }
        incr rows
    }
    if {$rows < 2} {
        fail "$path holds $rows rows"
    }
    return $path
}

# GNUPLOT
proc draw {name script} {
    set output doc/$name.png
    set path [file join build plots $name.gp]
    set sink [open $path w]
    puts $sink "set terminal pngcairo size 640,400 font 'Sans,9'"
    puts $sink "set output '$output'"
    puts $sink "set grid lc rgb '#d0d0d0'"
    puts $sink $script
    puts $sink "unset output"
    close $sink
    set status [catch {exec gnuplot $path 2>@1} text]
    if {$text ne ""} {
        puts $text
    }
    if {$status} {
        file delete $output
        fail "gnuplot $path failed"
    }
    if {![file exists $output] || [file size $output] == 0} {
        fail "gnuplot wrote no $output"
    }
    puts "wrote $output ([file size $output] bytes)"
}

proc footnote {bench} {
    return "set label \"$::footnote($bench)\" at screen 0.01,0.025 font ',8' noenhanced"
}

# INPUT NOISE
proc noise_plot {} {
    simulate noise_curve tt
    set path [curve noise_curve tt]
    set transistors [format %.2f [figure noise_curve tt vn_transistors_uvrms]]
    set total [format %.2f [figure noise_curve tt vn_uvrms]]
    draw plot_input_noise "
set title 'Input-referred noise density, tt (transistors only)'
set logscale xy
set xrange \[0.1:1000\]
set format y '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'Noise density (V/√Hz)'
set bmargin 5
set key top right noenhanced
set label \"res_xhigh_po makes no thermal noise in ngspice. The noise testbench adds the\\nnetwork's and the divider's by hand as one figure, which is not in the density.\\nWith them the noise is $total uVrms from 0.1 to 10 Hz.\" at graph 0.03,0.14 font ',8' noenhanced
[footnote noise_curve]
plot '$path' skip 1 using 1:2 with lines lw 2 lc rgb '#1f4e9a' title 'transistors, $transistors uVrms from 0.1 to 10 Hz'
"
}

# Axes of a gain plot from 1 Hz to 1 MHz
proc gain_axes {} {
    return "set logscale x
set xrange \[1:1e6\]
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'Gain (dB)'
set bmargin 5
set key bottom left noenhanced"
}

# DIFFERENTIAL GAIN
proc response_plot {} {
    simulate ac_curve $::five
    set colours {#000000 #1f4e9a #5fa0e0 #c0392b #e69f00}
    set curves {}
    foreach corner $::five colour $colours {
        set path [curve ac_curve $corner]
        set bandwidth [format %.2f [figure ac_curve $corner bw_khz]]
        lappend curves "'$path' skip 1 using 1:2 with lines lw 2 lc rgb '$colour' title '$corner, $bandwidth kHz'"
    }
    set gain [format %.2f [figure ac_curve tt gain_db]]
    draw plot_response "
set title 'Differential gain into 10 pF ($gain dB at 1 Hz, tt) and -3 dB bandwidth'
[gain_axes]
[footnote ac_curve]
plot [join $curves {, }]
"
}

# OTA1 LOOP
proc loop_plot {} {
    simulate loop_curve tt
    set path [curve loop_curve tt]
    set crossover [figure loop_curve tt ugf_ota1_khz]
    set margin [format %.1f [figure loop_curve tt pm_ota1_deg]]
    set hertz [expr {$crossover*1e3}]
    draw plot_ota1_loop "
set multiplot title 'OTA1 loop gain in the closed channel (Tian), tt: crossover [format %.0f $crossover] kHz, phase margin $margin deg'
set logscale x
set xrange \[0.1:1e8\]
set format x '10^{%L}'
set arrow 1 from $hertz, graph 0 to $hertz, graph 1 nohead dt 2 lc rgb '#808080'
unset key
set lmargin 10
set rmargin 3
set size 1,0.46
set origin 0,0.5
set xlabel ''
set format x ''
set ylabel 'Loop gain (dB)'
[footnote loop_curve]
plot '$path' skip 1 using 1:2 with lines lw 2 lc rgb '#1f4e9a', 0 with lines lc rgb '#808080'
unset label
set origin 0,0.06
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'Phase (deg)'
set ytics 45
plot '$path' skip 1 using 1:3 with lines lw 2 lc rgb '#c0392b', -180 with lines lc rgb '#808080'
unset multiplot
"
}

# REFERENCE START-UP
proc startup_plot {} {
    simulate startup_curve tt
    set path [curve startup_curve tt]
    set settle [figure startup_curve tt settle_us]
    set final [format %.3f [figure startup_curve tt reference_ua]]
    set span [expr {max(50, 10*ceil($settle*2/10.0))}]
    draw plot_startup "
set title 'Reference current after the 10 us supply ramp, tt: within 1 % from [format %.1f $settle] us'
set xrange \[0:$span\]
set yrange \[0:*\]
set xlabel 'Time from the start of the supply ramp (us)'
set ylabel 'Reference current (uA)'
set bmargin 5
set key bottom right noenhanced
set arrow 1 from 10, graph 0 to 10, graph 1 nohead dt 2 lc rgb '#808080'
set label 1 'ramp ends' at 10, graph 0.92 offset 0.5,0 font ',8'
set arrow 2 from $settle, graph 0 to $settle, graph 1 nohead dt 3 lc rgb '#c0392b'
set label 2 'settled' at $settle, graph 0.84 offset 0.5,0 font ',8' tc rgb '#c0392b'
[footnote startup_curve]
plot '$path' skip 1 using (\$1*1e6):2 with lines lw 2 lc rgb '#1f4e9a' title 'core nfet drain current, $final uA at 500 us'
"
}

# WAKE-UP
# Distance of out - vmid from each case's settled level after pd falls,
# against the 0.25 mV band, at the corner where the wake-up is slowest
proc wake_up_plot {corner} {
    simulate wake_up_curve $corner
    set path [curve wake_up_curve $corner]
    set curves {}
    foreach case {a b c} release {1e-3 1.701e-3 4.5e-3} colour {#1f4e9a #e69f00 #c0392b} label {
        "(a) pd from the supply ramp" "(b) 1 us pulse" "(c) 2 ms pd"
    } {
        set level [figure wake_up_curve $corner level_${case}_mv]
        set window "(\$1 >= $release && \$1 < $release + 700e-6)"
        lappend curves "'$path' skip 1 using ($window ? (\$1 - $release)*1e6 : 1/0):(abs(\$2 - $level)) with lines lw 2 lc rgb '$colour' title '$label'"
    }
    draw plot_wake_up "
set title 'out - vmid after pd falls, distance from its settled level, $corner, +10 mV of input' noenhanced
set logscale y
set xrange \[0:500\]
set yrange \[1e-3:2e3\]
set format y '10^{%L}'
set xlabel 'Time from pd falling (us)'
set ylabel 'Distance from the settled level (mV)'
set bmargin 5
set key top right noenhanced
[footnote wake_up_curve]
plot [join $curves {, }], 0.25 with lines dt 2 lc rgb '#808080' title '0.25 mV band'
"
}

# SUPPLY REJECTION
# The floor is the channel's own lag in following vmid, which carries half of
# vdd's ripple: PSRR = 100 BW/f, drawn from the ac testbench's bandwidth.
proc psrr_plot {} {
    simulate psrr_curve {tt ss_cold}
    simulate ac_curve {tt ss_cold}
    set curves {}
    foreach corner {tt ss_cold} colour {#1f4e9a #c0392b} {
        set path [curve psrr_curve $corner]
        set low [format %.1f [figure psrr_curve $corner psrr_100hz_db]]
        set mid [format %.1f [figure psrr_curve $corner psrr_1khz_db]]
        set bandwidth [figure ac_curve $corner bw_khz]
        lappend curves "'$path' skip 1 using 1:2 with lines lw 2 lc rgb '$colour' title '$corner: $low dB at 100 Hz, $mid dB at 1 kHz'"
        lappend curves "20*log10(100*$bandwidth*1e3/x) with lines dt 2 lc rgb '$colour' title '$corner floor, 100 BW/f with BW = [format %.2f $bandwidth] kHz'"
    }
    draw plot_psrr "
set title 'Supply rejection of out - vmid, input-referred (differential gain over supply gain)'
set logscale x
set xrange \[10:1e6\]
set yrange \[0:110\]
set format x '10^{%L}'
set xlabel 'Frequency (Hz)'
set ylabel 'PSRR (dB)'
set bmargin 5
set key top right noenhanced
[footnote psrr_curve]
plot [join $curves {, }]
"
}

# MODEL AGAINST TRANSISTORS
# The model testbench leaves its ac decks for both in its run folder. Each is
# run again there with its curve written out.
proc model_plot {} {
    set out [file join build plots model]
    file delete -force $out
    set command [list signoff sim signoff/tamgauge.toml model --corner tt --out $out]
    puts "== model: $command"
    if {[catch {exec {*}$command 2>@1} text]} {
        puts $text
        fail "model: signoff sim failed"
    }
    puts $text
    if {![regexp {bw_khz=([0-9.eE+-]+), bw_transistors_khz=([0-9.eE+-]+), bw_error_signed_pct=([0-9.eE+-]+)} $text -> model transistors error]} {
        fail "model printed no bandwidths"
    }
    set folder [file join $out spec model tt]
    # signoff gives its own runs the kit's compatibility mode, so these need it too
    set init [open [file join $folder .spiceinit] w]
    puts $init "set ng_nomodcheck"
    puts $init "set ngbehavior=hsa"
    close $init
    foreach deck {model_ac transistors_ac} {
        set path [file join $folder $deck.sp]
        if {![file exists $path]} {
            fail "$path is missing"
        }
        set source [open $path]
        set text [read $source]
        close $source
        set marker {let reference_db = gain_db\[0\]}
        if {![regsub $marker $text "set wr_singlescale\nset wr_vecnames\nwrdata $deck.dat gain_db\n&" text]} {
            fail "$path has no gain_db to write"
        }
        set sink [open [file join $folder ${deck}_curve.sp] w]
        puts -nonewline $sink $text
        close $sink
        if {[catch {exec sh -c "cd '$folder' && ngspice -b ${deck}_curve.sp" 2>@1} log]} {
            puts $log
            fail "$deck: ngspice failed"
        }
        set data($deck) [file join $folder $deck.dat]
        if {![file exists $data($deck)] || [file size $data($deck)] == 0} {
            fail "$data($deck) is missing or empty"
        }
    }
    set ::footnote(model) "signoff sim signoff/tamgauge.toml model, tt: the model fitted to the blocks (OTA extracted, other blocks schematic)"
    draw plot_model "
set title 'Verilog-A model against the transistors into 10 pF, tt: [format %.2f $model] kHz against [format %.2f $transistors] kHz ([format %+.2f $error] %)'
[gain_axes]
[footnote model]
plot '$data(transistors_ac)' skip 1 using 1:2 with lines lw 4 lc rgb '#5fa0e0' title 'transistors', '$data(model_ac)' skip 1 using 1:2 with lines lw 1.5 dt 2 lc rgb '#000000' title 'model'
"
}

# PLOTS
file mkdir build/plots doc
noise_plot
response_plot
loop_plot
startup_plot
psrr_plot
wake_up_plot ss_hot
model_plot
