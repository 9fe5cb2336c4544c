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
    return [write_text [file join $::work $name] $text]
}

# Frequencies from 0.1 Hz to 100 MHz at 20 a decade, as the decks sweep
proc sweep {{start 0.1} {stop 1e8}} {
    set frequencies {}
    for {set k 0} {$start*pow(10, $k/20.0) <= $stop*1.0001} {incr k} {
        lappend frequencies [expr {$start*pow(10, $k/20.0)}]
    }
    return $frequencies
}

# COMPLEX QUOTIENT
proc quotient {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}

# BANDWIDTH
# One pole of known corner, read back within 1 % at its -3 dB crossing, for
# two corners
foreach corner {7.0e3 1.3e3} {
    set frequencies [sweep 1 1e6]
    set magnitudes {}
    foreach f $frequencies {
        lappend magnitudes [expr {50.0/sqrt(1 + pow($f/$corner, 2))}]
    }
    set measured [model_fit::falling_crossing $frequencies $magnitudes [expr {50.0/sqrt(2.0)}]]
    check "one pole at $corner Hz" [near $measured $corner 0.01] "read $measured"
}
check "flat response has no -3 dB point" [fails {model_fit::falling_crossing {1 10 100} {50 50 50} [expr {50.0/sqrt(2.0)}]}]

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
        lassign [quotient [list $a0 0] [list $dre $dim]] re im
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
# Each arm is the model's ladder solved exactly at 1 kHz by its chain matrix,
# with a lumped capacitor across it. fb1 and fb2 carry the OTA's input
# capacitance to ground, and the network's vss pin is the sixth port.
proc product {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}

proc sum {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc negative {a} {
    return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]]
}

proc chain {first second} {
    lassign $first a b c d
    lassign $second e f g h
    return [list [sum [product $a $e] [product $b $g]] [sum [product $a $f] [product $b $h]] \
        [sum [product $c $e] [product $d $g]] [sum [product $c $f] [product $d $h]]]
}

# Y11 and Y12 of one arm, as {re im} each
proc arm {r body lumped omega sections} {
    set one {1.0 0.0}
    set zero {0.0 0.0}
    set series [list $one [list [expr {$r/$sections}] 0.0] $zero $one]
    set end [list $one $zero [list 0.0 [expr {$omega*$body/(2*$sections)}]] $one]
    set inner [list $one $zero [list 0.0 [expr {$omega*$body/$sections}]] $one]
    set matrix $end
    for {set k 1} {$k <= $sections} {incr k} {
        set matrix [chain $matrix $series]
        set matrix [chain $matrix [expr {$k < $sections ? $inner : $end}]]
    }
    lassign $matrix a b - -
    set self [sum [quotient $a $b] [list 0.0 [expr {$omega*$lumped}]]]
    set across [sum [negative [quotient {1.0 0.0} $b]] [list 0.0 [expr {-$omega*$lumped}]]]
    return [list $self $across]
}

proc add {i j value} {
    set ::y($i,$j) [sum $::y($i,$j) $value]
}

# The matrix over v1 fb1 vmid fb2 out vss. wire is a load from fb1 to vss, and
# a nonzero r1_sections builds R1 with that many sections instead.
proc network_matrix {values {wire 0.0} {r1_sections 0}} {
    set omega [expr {2*$::pi*1e3}]
    set ports {v1 fb1 vmid fb2 out vss}
    foreach i $ports {
        foreach j $ports {
            set ::y($i,$j) {0.0 0.0}
        }
    }
    foreach {number from to lumped} {1 vmid fb1 c_across1 2 fb1 v1 cf 3 v1 fb2 c_across3 4 fb2 out c_across4} {
        set sections $model_fit::sections
        if {$number == 1 && $r1_sections} {
            set sections $r1_sections
        }
        lassign [arm [dict get $values r$number] [dict get $values c$number] [dict get $values $lumped] $omega $sections] self across
        set body [negative [sum $self $across]]
        add $from $from $self
        add $to $to $self
        add $from $to $across
        add $to $from $across
        foreach node [list $from $to] {
            add $node vss $body
            add vss $node $body
            add vss vss [negative $body]
            add vss vss [negative $body]
        }
    }
    add fb1 fb1 [list 0.0 [expr {$omega*[dict get $values c_fb1]}]]
    add fb2 fb2 [list 0.0 [expr {$omega*[dict get $values c_fb2]}]]
    set load [list 0.0 [expr {$omega*$wire}]]
    add fb1 fb1 $load
    add vss vss $load
    add fb1 vss [negative $load]
    add vss fb1 [negative $load]
    set matrix {}
    foreach i $ports {
        set row {}
        foreach j $ports {
            lappend row $::y($i,$j)
        }
        lappend matrix $row
    }
    return $matrix
}

# Every value read back within 0.5 %, and each reading named in the check
proc check_network {label values matrix} {
    if {[catch {model_fit::network 1e3 $matrix} fit]} {
        check $label 0 $fit
        return
    }
    dict for {name value} $values {
        check "$label: $name" [near [dict get $fit $name] $value 0.005] "read [dict get $fit $name], built $value"
    }
}

set values [dict create r1 49e6 r2 1.02e6 r3 0.98e6 r4 47e6 c1 1.05e-12 c2 1.09e-12 c3 0.25e-12 c4 0.21e-12 \
    c_across1 0.49e-12 cf 13e-12 c_across3 12.4e-12 c_across4 0.27e-12 c_fb1 1.66e-12 c_fb2 1.71e-12]
set matrix [network_matrix $values]
check_network "network" $values $matrix

# One capacitor across doubled must read double, and the others unchanged
foreach name {c_across1 cf c_across3 c_across4} {
    set doubled [dict replace $values $name [expr {2*[dict get $values $name]}]]
    check_network "network with $name doubled" $doubled [network_matrix $doubled]
}

# Two arms exchanged must read exchanged
foreach {first second first_lumped second_lumped} {1 4 c_across1 c_across4 2 3 cf c_across3} {
    set swapped $values
    foreach {a b} [list r$first r$second c$first c$second $first_lumped $second_lumped] {
        dict set swapped $a [dict get $values $b]
        dict set swapped $b [dict get $values $a]
    }
    check_network "network with arms $first and $second swapped" $swapped [network_matrix $swapped]
}

# A wire load from fb1 to vss is read as twice its value in R2's body
set wire 20e-15
set fit [model_fit::network 1e3 [network_matrix $values $wire]]
set expected [expr {[dict get $values c2] + 2*$wire}]
check "network wire load in R2's body" [near [dict get $fit c2] $expected 0.005] "read [dict get $fit c2]"
check "network wire load off fb1" [near [dict get $fit c_fb1] [dict get $values c_fb1] 0.005] "read [dict get $fit c_fb1]"

# A body RC near 50 us lowers each long arm's conductance at 1 kHz by 0.2 %,
# which the fit takes back: R1 of 49 sections and R4 of 1 pF read within 0.02 %.
set slow [dict replace $values c4 1.0e-12]
set fit [model_fit::network 1e3 [network_matrix $slow 0.0 49]]
foreach name {r1 r4} {
    check "network $name with a slow body" [near [dict get $fit $name] [dict get $slow $name] 0.0002] "read [dict get $fit $name]"
}

# No capacitor across R1 as the kit's string of 49 units reads as none, and
# one of -5 % of the body fails
set status [catch {model_fit::network 1e3 [network_matrix [dict replace $values c_across1 0.0] 0.0 49]} fit]
check "network without a capacitor across R1" [expr {!$status && [dict get $fit c_across1] == 0}] $fit
set negative [dict replace $values c_across4 [expr {-0.05*[dict get $values c4]}]]
check "network with a capacitor of -5 % across R4" [fails {model_fit::network 1e3 [network_matrix $negative]}]

# Short, garbled and impossible matrices
check "network without the vss port" [fails {model_fit::network 1e3 [lrange $matrix 0 4]}]
check "network with a short row" [fails {model_fit::network 1e3 [lreplace $matrix 1 1 [lrange [lindex $matrix 1] 0 4]]}]
set garbled $matrix
lset garbled 1 2 {nan 0.0}
check "network with a garbled entry" [fails {model_fit::network 1e3 $garbled}]
set garbled $matrix
lset garbled 3 4 {-2e-8}
check "network with a real entry" [fails {model_fit::network 1e3 $garbled}]
set asymmetric $matrix
lset asymmetric 1 2 [list [expr {1.1*[lindex $matrix 1 2 0]}] [lindex $matrix 1 2 1]]
check "network that is not reciprocal" [fails {model_fit::network 1e3 $asymmetric}]
set reversed $matrix
foreach {i j} {1 2 2 1} {
    lset reversed $i $j [list [expr {1.0/49e6}] [lindex $matrix $i $j 1]]
}
check "network arm of negative conductance" [fails {model_fit::network 1e3 $reversed}]
set reversed $matrix
foreach {i j} {2 5 5 2} {
    lset reversed $i $j [negative [lindex $matrix $i $j]]
}
check "network body of negative capacitance" [fails {model_fit::network 1e3 $reversed}]
check "network at no frequency" [fails {model_fit::network 0 $matrix}]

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
