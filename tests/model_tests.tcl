#!/usr/bin/env tclsh
# Known-answer tests of the model bench's measurements on synthetic tables.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts model_fit.tcl]
set work [file join $root build tests model]
file delete -force $work
file mkdir $work
set pi 3.14159265358979
set failures 0
set count 0

proc check {name condition {detail ""}} {
    incr ::count
    if {$condition} {
        puts "pass  $name"
    } else {
        puts "FAIL  $name $detail"
        incr ::failures
    }
}

proc near {value expected tolerance} {
    return [expr {abs($value/$expected - 1) <= $tolerance}]
}

proc fails {script} {
    return [catch {uplevel 1 $script}]
}

proc write_file {name text} {
    return [model_fit::write_text [file join $::work $name] $text]
}

# Frequencies from 0.1 Hz to 100 MHz at 20 a decade, as the decks sweep
proc sweep {{start 0.1} {stop 1e8}} {
    set frequencies {}
    for {set k 0} {$start*pow(10, $k/20.0) <= $stop*1.0001} {incr k} {
        lappend frequencies [expr {$start*pow(10, $k/20.0)}]
    }
    return $frequencies
}

# BANDWIDTH
# One pole of known corner, read back within 1 %, for two corners
foreach corner {7.0e3 1.3e3} {
    set frequencies [sweep 1 1e6]
    set magnitudes {}
    foreach f $frequencies {
        lappend magnitudes [expr {50.0/sqrt(1 + pow($f/$corner, 2))}]
    }
    set measured [model_fit::bandwidth $frequencies $magnitudes]
    check "one pole at $corner Hz" [near $measured $corner 0.01] "read $measured"
}
check "flat response has no -3 dB point" [fails {model_fit::bandwidth {1 10 100} {50 50 50}}]

# ERROR AGAINST THE TRANSISTORS
# Unequal bandwidths in both orders: the sign follows the model
set high [model_fit::error_pct 7.5 7.0]
set low [model_fit::error_pct 7.0 7.5]
check "model above the transistors" [expr {abs($high - 100*(7.5/7.0 - 1)) < 1e-9 && $high > 0}] "read $high"
check "model below the transistors" [expr {abs($low - 100*(7.0/7.5 - 1)) < 1e-9 && $low < 0}] "read $low"
check "equal figures" [expr {[model_fit::error_pct 5.84 5.84] == 0}]
check "reference of zero" [fails {model_fit::error_pct 7.0 0}]
check "figure that is not a number" [fails {model_fit::error_pct nan 7.0}]

# OTA FIT
# Two poles of known A0, GBW and second pole, at noise gains of 1.02 and 50
foreach {a0 gbw pole2 feedback} {1e4 300e3 1.2e6 0.98  6e4 312e3 0.9e6 0.02} {
    set rows {}
    foreach f [sweep] {
        # A0 / ((1 + jf/f1)(1 + jf/f2))
        set f1 [expr {$gbw/$a0}]
        set re1 1.0; set im1 [expr {$f/$f1}]
        set re2 1.0; set im2 [expr {$f/$pole2}]
        set dre [expr {$re1*$re2 - $im1*$im2}]
        set dim [expr {$re1*$im2 + $im1*$re2}]
        lassign [model_fit::divide [list $a0 0] [list $dre $dim]] re im
        lappend rows [list $f $re $im $f $feedback 0.0]
    }
    set fit [model_fit::ota $rows]
    check "OTA A0 at feedback $feedback" [near [dict get $fit a0] $a0 0.001] [dict get $fit a0]
    check "OTA GBW at feedback $feedback" [near [dict get $fit gbw] $gbw 0.01] [dict get $fit gbw]
    check "OTA second pole at feedback $feedback" [near [dict get $fit pole2] $pole2 0.01] [dict get $fit pole2]
}
check "OTA with negative gain" [fails {model_fit::ota {{0.1 -1e4 0 0.1 0.5 0} {1 -1e3 0 1 0.5 0}}}]
check "OTA with a short row" [fails {model_fit::ota {{0.1 1e4 0} {1 1e3 0}}}]

# INPUT CAPACITANCE
set capacitance [model_fit::input_capacitance [list [list 1e4 1e-9 [expr {2*$pi*1e4*1.9e-12}]]]]
check "input capacitance of 1.9 pF" [near $capacitance 1.9e-12 1e-6] $capacitance
check "inductive input" [fails {model_fit::input_capacitance {{1e4 0 -1e-7}}}]

# NOISE FIT
# White level with a 1/f corner, and a rise above 100 kHz as the loop runs out
set white [expr {40e-9*40e-9}]
set corner 200.0
set exponent 0.86
set rows {}
foreach f [sweep 0.1 1e6] {
    set power [expr {$white*(1 + pow($corner/$f, $exponent) + pow($f/3e5, 2))}]
    lappend rows [list $f [expr {sqrt($power)}]]
}
set fit [model_fit::noise $rows]
set flicker [expr {[dict get $fit white]*pow([dict get $fit corner], [dict get $fit exponent])}]
check "noise exponent" [near [dict get $fit exponent] $exponent 0.01] [dict get $fit exponent]
check "noise 1/f level at 1 Hz" [near $flicker [expr {$white*pow($corner, $exponent)}] 0.02] $flicker
check "noise white level" [near [dict get $fit white] $white 0.05] [dict get $fit white]
check "noise with a zero density" [fails {model_fit::noise {{0.1 0} {1 1e-7} {10 1e-8}}}]
check "noise without 1/f points" [fails {model_fit::noise {{100 1e-8} {1000 1e-8}}}]

# NETWORK
# Admittances built from known arms, as the ladder of the model makes them
set values [dict create r1 49e6 r2 1e6 r3 0.5e6 r4 24.5e6 c1 1.07e-12 c2 1.11e-12 \
    c3 0.53e-12 c4 0.54e-12 cf 13e-12 c_fb1 1.9e-12 c_fb2 1.92e-12]
set frequency 1e3
set omega [expr {2*$pi*$frequency}]
set sections $model_fit::sections
set self [expr {1.0/3 + 1.0/(6*$sections*$sections)}]
set across [expr {1.0/6 - 1.0/(6*$sections*$sections)}]
set ports {v1 fb1 vmid fb2 out}
foreach i $ports {
    foreach j $ports {
        set y($i,$j) {0.0 0.0}
    }
}
proc add {i j re im} {
    lassign $::y($i,$j) a b
    set ::y($i,$j) [list [expr {$a + $re}] [expr {$b + $im}]]
}
foreach {a b r c} {vmid fb1 r1 c1 fb1 v1 r2 c2 v1 fb2 r3 c3 fb2 out r4 c4} {
    set g [expr {1.0/[dict get $values $r]}]
    set cap [dict get $values $c]
    add $a $a $g [expr {$omega*$cap*$self}]
    add $b $b $g [expr {$omega*$cap*$self}]
    add $a $b [expr {-$g}] [expr {$omega*$cap*$across}]
    add $b $a [expr {-$g}] [expr {$omega*$cap*$across}]
}
set cf [dict get $values cf]
add fb1 fb1 0 [expr {$omega*$cf}]
add v1 v1 0 [expr {$omega*$cf}]
add fb1 v1 0 [expr {-$omega*$cf}]
add v1 fb1 0 [expr {-$omega*$cf}]
add fb1 fb1 0 [expr {$omega*[dict get $values c_fb1]}]
add fb2 fb2 0 [expr {$omega*[dict get $values c_fb2]}]
set matrix {}
foreach i $ports {
    set row {}
    foreach j $ports {
        lappend row $y($i,$j)
    }
    lappend matrix $row
}
set fit [model_fit::network $frequency $matrix]
dict for {name value} $values {
    check "network $name" [near [dict get $fit $name] $value 1e-6] [dict get $fit $name]
}
check "network with a short matrix" [fails {model_fit::network 1e3 [lrange $matrix 0 3]}]
set reversed $matrix
lset reversed 1 2 [list [expr {1.0/49e6}] 0.0]
check "network arm of negative conductance" [fails {model_fit::network 1e3 $reversed}]

# TABLES AND LOGS
set good [write_file good.dat " 1.0e+00  2.0e+00  3.0e+00\n 2.0e+00  4.0e+00  6.0e+00\n"]
check "table read" [expr {[lindex [model_fit::read_table $good 3] 1 2] == 6.0}]
check "missing table" [fails {model_fit::read_table [file join $work none.dat]}]
check "empty table" [fails {model_fit::read_table [write_file empty.dat ""]}]
check "garbled table" [fails {model_fit::read_table [write_file garbled.dat "1.0 2.0\n2.0 nan\n"]}]
check "ragged table" [fails {model_fit::read_table [write_file ragged.dat "1.0 2.0 3.0\n2.0 4.0\n"]}]
check "narrow table" [fails {model_fit::read_table [write_file narrow.dat "1.0\n2.0\n"] 2}]
set log [write_file run.log "bw_khz = 7.37247\ngain = 49.94\nno figure here\nbroken = nan\n"]
set figures [model_fit::read_figures $log]
check "figure read" [expr {[model_fit::figure $figures bw_khz test] == 7.37247}]
check "figure not printed" [fails {model_fit::figure $figures vn_uvrms test}]
check "figure not a number" [fails {model_fit::figure $figures broken test}]
check "missing log" [fails {model_fit::read_figures [file join $work none.log]}]

# BENCH WITHOUT ITS RUN
set status [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR tclsh [file join $root scripts model_bench.tcl] 2>@1} text]
check "model bench outside signoff fails" [expr {$status != 0}] $text

puts "$count checks, $failures failed"
exit [expr {$failures ? 1 : 0}]
