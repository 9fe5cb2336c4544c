#!/usr/bin/env tclsh
# Known-answer tests of the noise record's measurements, without a simulation.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts noise_record_measure.tcl]
set work [file join $root build noise_record_tests]
file delete -force $work
file mkdir $work
set failures 0

proc near {name value expected tolerance_pct} {
    if {abs($value/$expected - 1) <= $tolerance_pct/100.0} {
        puts "pass $name: [format %.6g $value]"
    } else {
        puts "FAIL $name: [format %.6g $value], expected [format %.6g $expected] within $tolerance_pct %"
        incr ::failures
    }
}

# The error must carry pattern, so that a test cannot pass on another failure.
proc refused {name pattern script} {
    if {![catch {uplevel 1 $script} message]} {
        puts "FAIL $name: accepted"
        incr ::failures
    } elseif {![regexp -- $pattern $message]} {
        puts "FAIL $name: refused for another reason: $message"
        incr ::failures
    } else {
        puts "pass $name: $message"
    }
}

proc write_file {name text} {
    return [write_text [file join $::work $name] $text]
}

# RMS
set amplitude 3e-6
set offset 0.9
set sine {}
for {set n 0} {$n < 2000} {incr n} {
    lappend sine [expr {$offset + $amplitude*sin(2*acos(-1)*7*$n/2000.0 + 0.3)}]
}
near "sine rms, offset removed" [noise_record::rms $sine] [expr {$amplitude/sqrt(2)}] 1
near "sine referred through a gain of 50" [noise_record::refer [noise_record::rms $sine] 50] \
    [expr {$amplitude/sqrt(2)/50}] 1
refused "record of one sample" {samples has no rms} {noise_record::rms {1.0}}
refused "record with a NaN" {not a finite number} {noise_record::rms {1.0 nan 2.0}}
refused "zero gain" {not positive} {noise_record::refer 1e-6 0}
refused "gain that is not a number" {not a finite number} {noise_record::refer 1e-6 gain}

# COMPARISON
near "difference of 1.05 against 1" [noise_record::difference_pct 1.05 1.0] 5 0.01
near "difference within the limit" [noise_record::check 0.95 1.0 10] -5 0.01
refused "record at half of .noise" {rms mismatch} {noise_record::check 0.5 1.0 10}
refused "record at twice .noise" {rms mismatch} {noise_record::check 2.0 1.0 10}
refused "silent record" {rms mismatch} {noise_record::check 0.0 1.0 10}
refused "record just over the limit" {rms mismatch} {noise_record::check 1.1001 1.0 10}
refused "no .noise figure" {not a finite number} {noise_record::check 1.0 "" 10}

# SYNTHESIS
# A flat density of 100 nV/sqrt(Hz) from 0.1 to 10 Hz integrates to sqrt(9.9) x 100 nV,
# and a record of 10 s holds whole periods of its tones at 0.1 Hz.
set frequencies {}
set densities {}
for {set k 1} {$k <= 100} {incr k} {
    lappend frequencies [expr {$k/10.0}]
    lappend densities 1e-7
}
set tones [noise_record::tones $frequencies $densities 11]
set record [noise_record::samples $tones 5e-3 2000]
near "record of a flat density" [noise_record::rms $record] [expr {sqrt(9.9)*1e-7}] 1
set again [noise_record::samples [noise_record::tones $frequencies $densities 11] 5e-3 2000]
if {$again eq $record} {
    puts "pass same seed, same record"
} else {
    puts "FAIL same seed gave another record"
    incr failures
}
set other [noise_record::samples [noise_record::tones $frequencies $densities 12] 5e-3 200]
if {$other ne [lrange $record 0 199]} {
    puts "pass another seed, another record"
} else {
    puts "FAIL another seed gave the same record"
    incr failures
}
refused "density table of one point" {density table} {noise_record::tones {1.0} {1e-7} 11}
refused "falling frequencies" {do not rise} {noise_record::tones {1.0 0.5} {1e-7 1e-7} 11}
refused "seed that is not an integer" {not an integer} {noise_record::tones {1.0 2.0} {1e-7 1e-7} 1.5}

if {$failures} {
    puts "$failures noise record tests failed"
    exit 1
}
puts "all noise record tests passed"
