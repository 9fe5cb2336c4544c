# Measurements of the noise record. Every procedure raises an error on input
# that it cannot read, so that a broken run never reads as a figure.

namespace eval noise_record {}

source [file join [file dirname [info script]] model_fit.tcl]

# NUMBERS
proc noise_record::number {value where} {
    if {![finite $value]} {
        error "$where: not a finite number: $value"
    }
    return [expr {double($value)}]
}

proc noise_record::column {rows index} {
    return [lmap row $rows {lindex $row $index}]
}

# RECORD FIGURES
# rms about the record's own mean
proc noise_record::rms {values} {
    if {[llength $values] < 2} {
        error "a record of [llength $values] samples has no rms"
    }
    set mean [expr {[tcl::mathop::+ {*}[lmap value $values {number $value record}]]/[llength $values]}]
    set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean)**2}}]]
    return [expr {sqrt($squares/[llength $values])}]
}

proc noise_record::refer {value gain} {
    set value [number $value "output figure"]
    set gain [number $gain gain]
    if {$gain <= 0} {
        error "gain $gain is not positive"
    }
    return [expr {$value/$gain}]
}

# Signed difference of the record's figure from the .noise figure, in %
proc noise_record::difference_pct {value reference} {
    return [model_fit::error_pct [number $value "record figure"] [number $reference "reference figure"]]
}

proc noise_record::check {value reference limit_pct} {
    set difference [difference_pct $value $reference]
    if {abs($difference) > $limit_pct} {
        error [format "rms mismatch: record %.4g against .noise %.4g, %+.2f %% (limit %g %%)" \
            $value $reference $difference $limit_pct]
    }
    return $difference
}

# SYNTHESIS
# One tone a frequency of the density table (V/sqrt(Hz)), with the power of
# its share of the band. The first and last tones carry half a step, as in a trapezoid
# rule, so the tones' power matches the integral that .noise reports.
proc noise_record::tones {frequencies densities seed} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $densities]} {
        error "density table of [llength $frequencies] frequencies and [llength $densities] densities"
    }
    if {![string is wideinteger -strict $seed]} {
        error "seed $seed is not an integer"
    }
    expr {srand($seed)}
    set last [expr {[llength $frequencies] - 1}]
    set tones {}
    for {set k 0} {$k <= $last} {incr k} {
        set frequency [number [lindex $frequencies $k] frequency]
        set density [number [lindex $densities $k] density]
        if {$density < 0} {
            error "negative density $density at $frequency Hz"
        }
        set before [lindex $frequencies [expr {max($k - 1, 0)}]]
        set after [lindex $frequencies [expr {min($k + 1, $last)}]]
        set width [expr {($after - $before)/2.0}]
        if {$width <= 0} {
            error "frequencies do not rise at $frequency Hz"
        }
        set amplitude [expr {sqrt(2*$density**2*$width)}]
        set phase [expr {2*acos(-1)*rand()}]
        lappend tones [list $frequency $amplitude $phase]
    }
    return $tones
}

proc noise_record::samples {tones step count} {
    set pi2 [expr {2*acos(-1)}]
    set values [lrepeat $count 0.0]
    foreach tone $tones {
        lassign $tone frequency amplitude phase
        set rate [expr {$pi2*$frequency*$step}]
        for {set n 0} {$n < $count} {incr n} {
            lset values $n [expr {[lindex $values $n] + $amplitude*sin($rate*$n + $phase)}]
        }
    }
    return $values
}
