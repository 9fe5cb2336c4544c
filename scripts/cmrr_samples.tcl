#!/usr/bin/env tclsh
# The worst sample and the medians of a cmrr run at one corner.

set figures {cmrr_db cmrr_out_db common_gain common_gain_out ratio_error_pct ratio_term vmid_term vmid_term_out
    ota1_term ota2_term term_residual}
set terms {ratio_term vmid_term ota1_term ota2_term}

set script_name cmrr_samples

source [file join [file dirname [info script]] post_common.tcl]

proc median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [format %.6g [lindex $sorted $middle]]
    }
    return [format %.6g [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]]
}

if {$argc != 1} {
    fail "usage: tclsh scripts/cmrr_samples.tcl FOLDER (the cmrr testbench's folder of CORNER_sample_N runs)"
}
set folder [lindex $argv 0]
if {![file isdirectory $folder]} {
    fail "no folder $folder"
}

# SAMPLE LOGS
set samples [dict create]
set corners {}
foreach path [glob -nocomplain -type d -directory $folder *_sample_*] {
    if {![regexp {^(.+)_sample_([0-9]+)$} [file tail $path] -> corner number]} {
        fail "cannot read the sample number of [file tail $path]"
    }
    lappend corners $corner
    dict set samples [scan $number %d] $path
}
if {![dict size $samples]} {
    fail "no sample folders in $folder"
}
set corners [lsort -unique $corners]
if {[llength $corners] != 1} {
    fail "more than one corner in $folder: $corners"
}

# FIGURES OF EACH SAMPLE
# The last value printed under a name counts.
set values [dict create]
foreach number [lsort -integer [dict keys $samples]] {
    set log [file join [dict get $samples $number] run.log]
    if {[catch {read_text $log} text]} {
        fail "sample $number has no run.log"
    }
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)\s*$} $line -> name value] && $name in $figures} {
            if {![finite $value]} {
                fail "sample $number: unreadable $name = $value"
            }
            dict set found $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            fail "sample $number: $name missing"
        }
    }
    dict set values $number $found
}

# WORST SAMPLE
# The lowest CMRR. The samples are in rising order and lsort is stable, so a
# tie goes to the lower sample number, and a tie of terms to the first.
proc lowest {values name} {
    set pairs [lmap {number found} $values {list $number [dict get $found $name]}]
    return [lindex [lsort -real -index 1 $pairs] 0 0]
}
set worst [lowest $values cmrr_db]
set worst_out [lowest $values cmrr_out_db]
set sizes [lmap name $terms {list $name [expr {abs([dict get $values $worst $name])}]}]
set dominant [lindex [lsort -real -decreasing -index 1 $sizes] 0 0]

# REPORT
puts "cmrr_samples: [lindex $corners 0], worst sample $worst, dominated by $dominant"
puts "samples = [dict size $values]"
puts "worst_sample = $worst"
foreach name $figures {
    puts "worst_$name = [dict get $values $worst $name]"
}
puts "least_cmrr_out_sample = $worst_out"
puts "least_cmrr_out_db = [dict get $values $worst_out cmrr_out_db]"
foreach name $figures {
    set column [lmap found [dict values $values] {dict get $found $name}]
    puts "median_$name = [median $column]"
    if {$name in $terms || $name in {common_gain common_gain_out vmid_term_out}} {
        puts "median_abs_$name = [median [lmap value $column {expr {abs($value)}}]]"
    }
}

# e's sigma over the samples, about their own mean
set errors [lmap found [dict values $values] {dict get $found ratio_error_pct}]
set mean [expr {[tcl::mathop::+ {*}$errors] / [llength $errors]}]
set squares [tcl::mathop::+ 0.0 {*}[lmap error $errors {expr {($error - $mean) ** 2}}]]
set sigma [expr {[llength $errors] > 1 ? sqrt($squares / ([llength $errors] - 1)) : 0.0}]
puts "sigma_ratio_error_pct = [format %.6g $sigma]"
