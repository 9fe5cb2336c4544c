# Measurements of the model bench. Every procedure raises an error on input
# that it cannot read, so that a broken run never reads as a figure.

namespace eval model_fit {
    # Sections of each network arm in models/tamgauge_channel.va
    variable sections 7
}

source [file join [file dirname [info script]] post_common.tcl]

# TABLES AND LOGS
# A wrdata table: rows of numbers, every row as long as the first.
proc model_fit::read_table {path {columns 2}} {
    set rows {}
    foreach line [split [read_text $path] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![finite $field]} {
                error "$path: not a finite number: $field"
            }
            lappend row [expr {double($field)}]
        }
        if {[llength $row] < $columns} {
            error "$path: row of [llength $row] columns, $columns needed"
        }
        if {[llength $rows] && [llength $row] != [llength [lindex $rows 0]]} {
            error "$path: ragged row: $line"
        }
        lappend rows $row
    }
    if {![llength $rows]} {
        error "empty table $path"
    }
    return $rows
}

# Runs a deck in its own folder with $NGSPICE or ngspice, and returns the
# figures that it echoes. ngspice's exit code misses some failures, so its log
# is read for errors too.
proc model_fit::ngspice {deck} {
    set root [pwd]
    set ngspice [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]
    set log [file rootname $deck].log
    set failed [catch {
        cd [file dirname $deck]
        exec $ngspice -b $deck < /dev/null > $log 2>@1
    } message]
    cd $root
    if {$failed} {
        error "[file tail $deck] failed: $message (see $log)"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp {^\s*Error} $line] || [regexp {failed!} $line]} {
            error "[file tail $deck]: $line (see $log)"
        }
    }
    return [read_figures $log]
}

# The figures that a deck echoes as "name = number".
proc model_fit::read_figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_fit::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "$where printed no $name"
    }
    set value [dict get $figures $name]
    if {![finite $value]} {
        error "$where printed $name = $value"
    }
    return [expr {double($value)}]
}

# COMPLEX ARITHMETIC ON {re im}
proc model_fit::magnitude {z} {
    lassign $z re im
    return [expr {hypot($re, $im)}]
}

proc model_fit::phase {z} {
    lassign $z re im
    return [expr {atan2($im, $re)}]
}

# CROSSINGS
# First frequency where values fall through level, interpolated in log
# frequency and in log values, or in the values themselves with scale linear
# (for values of either sign).
proc model_fit::falling_crossing {frequencies values level {scale log}} {
    if {$scale eq "log" && $level <= 0} {
        error "crossing level must be positive"
    }
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set before [lindex $values [expr {$k - 1}]]
        set after [lindex $values $k]
        if {$before >= $level && $after < $level} {
            set f0 [lindex $frequencies [expr {$k - 1}]]
            set f1 [lindex $frequencies $k]
            if {$scale eq "linear"} {
                set share [expr {($level - $before)/($after - $before)}]
            } elseif {$after <= 0} {
                return $f1
            } else {
                set share [expr {(log($level) - log($before))/(log($after) - log($before))}]
            }
            return [expr {exp(log($f0) + $share*(log($f1) - log($f0)))}]
        }
    }
    error "no crossing of $level"
}

# Linear interpolation of values at frequency, in log frequency.
proc model_fit::value_at {frequencies values frequency} {
    for {set k 1} {$k < [llength $frequencies]} {incr k} {
        set f0 [lindex $frequencies [expr {$k - 1}]]
        set f1 [lindex $frequencies $k]
        if {$frequency >= $f0 && $frequency <= $f1} {
            set share [expr {(log($frequency) - log($f0))/(log($f1) - log($f0))}]
            set v0 [lindex $values [expr {$k - 1}]]
            set v1 [lindex $values $k]
            return [expr {$v0 + $share*($v1 - $v0)}]
        }
    }
    error "frequency $frequency outside the table"
}

# Signed error of a figure against its reference, in %.
proc model_fit::error_pct {value reference} {
    if {![finite $value] || ![finite $reference]} {
        error "error of a figure that is not a number"
    }
    if {$reference <= 0} {
        error "reference figure $reference is not positive"
    }
    return [expr {100.0*($value/$reference - 1)}]
}

# OTA
# From a table of {f re im f re im} (gain with load, feedback factor): the DC
# gain, the second pole where the phase beyond the first pole's reaches 45 deg,
# and the gain-bandwidth that puts the two-pole magnitude right at the loop's
# own crossover, where the closed loop takes its bandwidth.
proc model_fit::ota {rows} {
    set pi 3.14159265358979
    set frequencies {}
    set magnitudes {}
    set phases {}
    foreach row $rows {
        if {[llength $row] < 6} {
            error "OTA: row of [llength $row] columns, 6 needed"
        }
        lassign $row f re im
        lappend frequencies $f
        lappend magnitudes [magnitude [list $re $im]]

        # unwrapped to within half a turn of the last phase
        set angle [phase [list $re $im]]
        if {[llength $phases]} {
            set angle [expr {$angle - 2*$pi*round(($angle - [lindex $phases end])/(2*$pi))}]
        }
        lappend phases $angle
    }
    lassign [lindex $rows 0] - a0_re a0_im - beta0
    set a0 [lindex $magnitudes 0]
    if {$a0 <= 1 || $a0_re <= 0} {
        error "OTA: no positive gain at the first frequency"
    }
    if {$beta0 <= 0 || $beta0 > 1} {
        error "OTA: feedback factor $beta0 outside 0 to 1"
    }
    set crossover [falling_crossing $frequencies $magnitudes [expr {1.0/$beta0}]]
    set m [value_at $frequencies $magnitudes $crossover]

    set first 0.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set shortfall {}
        foreach f $frequencies angle $phases {
            set lag1 [expr {$first > 0 ? atan($f/$first) : $pi/2}]
            lappend shortfall [expr {$pi/4 + $angle + $lag1}]
        }
        if {[catch {falling_crossing $frequencies $shortfall 0.0 linear} pole2]} {
            error "OTA: the excess phase never reaches 45 deg"
        }
        set corrected [expr {$m*sqrt(1 + pow($crossover/$pole2, 2))}]
        if {$corrected >= $a0} {
            error "OTA: gain at crossover above the DC gain"
        }
        set gbw [expr {$crossover*$a0/sqrt(pow($a0/$corrected, 2) - 1)}]
        set first [expr {$gbw/$a0}]
    }
    return [dict create a0 $a0 gbw $gbw pole2 $pole2 crossover $crossover feedback $beta0]
}

# Input capacitance from the admittance table {f re im} of the driven input.
proc model_fit::input_capacitance {rows} {
    lassign [lindex $rows 0] f re im
    if {$f <= 0 || $im <= 0} {
        error "input admittance is not capacitive"
    }
    return [expr {$im/(2*3.14159265358979*$f)}]
}

# NOISE
# From {f density} in V/rtHz: the white level (V^2/Hz) as the lowest power
# density, and a power law fitted to the rest from 0.1 to 10 Hz, given as the
# 1/f corner where it meets the white level and its exponent.
proc model_fit::noise {rows} {
    set white 1e99
    foreach row $rows {
        lassign $row f density
        if {$density <= 0} {
            error "noise density $density is not positive"
        }
        set white [expr {min($white, $density*$density)}]
    }
    set count 0
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach row $rows {
        lassign $row f density
        set excess [expr {$density*$density - $white}]
        if {$f < 0.1*0.999 || $f > 10*1.001 || $excess <= 0} continue
        set x [expr {log($f)}]
        set y [expr {log($excess)}]
        set sx [expr {$sx + $x}]; set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x*$x}]; set sxy [expr {$sxy + $x*$y}]
        incr count
    }
    if {$count < 3} {
        error "noise: fewer than 3 points of 1/f noise from 0.1 to 10 Hz"
    }
    set slope [expr {($count*$sxy - $sx*$sy)/($count*$sxx - $sx*$sx)}]
    set intercept [expr {($sy - $slope*$sx)/$count}]
    set exponent [expr {-$slope}]
    if {$exponent <= 0 || $exponent > 2} {
        error "noise: 1/f exponent $exponent outside 0 to 2"
    }
    set corner [expr {exp(($intercept - log($white))/$exponent)}]
    return [dict create white $white corner $corner exponent $exponent]
}

# NETWORK
# From the admittance matrix at one frequency, Y(i,j) the current into port i
# with port j driven, ports in the order v1 fb1 vmid fb2 out vss. Each arm of a
# ladder of N sections adds G + jwC(1/3 + 1/6N^2) at its ends and
# -G + jwC(1/6 - 1/6N^2) across it, and draws jwC/2 from each end into vss. A
# lumped capacitor lies across every arm (cf across R2), and fb1 and fb2 carry
# their own capacitance to ground besides.
proc model_fit::network {frequency matrix} {
    variable sections
    set omega [expr {2*3.14159265358979*$frequency}]
    set self [expr {1.0/3 + 1.0/(6*$sections*$sections)}]
    set across [expr {1.0/6 - 1.0/(6*$sections*$sections)}]
    set ports {v1 fb1 vmid fb2 out vss}
    if {$omega <= 0 || ![finite $omega]} {
        error "network: frequency $frequency is not positive"
    }
    if {[llength $matrix] != 6} {
        error "network: admittance matrix needs 6 rows"
    }
    foreach i $ports row $matrix {
        if {[llength $row] != 6} {
            error "network: admittance matrix needs 6 columns"
        }
        foreach j $ports entry $row {
            if {[llength $entry] != 2 || ![finite [lindex $entry 0]] || ![finite [lindex $entry 1]]} {
                error "network: Y($i,$j) = $entry is not a complex number"
            }
            set y($i,$j) $entry
        }
    }

    # The bodies make the network slightly non-reciprocal, so each pair of
    # entries that the fit reads is averaged after a check that they agree.
    foreach {from to part} {vmid fb1 both fb1 v1 both v1 fb2 both fb2 out both vmid vss im fb1 vss im fb2 vss im out vss im} {
        set forward $y($from,$to)
        set backward $y($to,$from)
        if {$part eq "im"} {
            set forward [list 0.0 [lindex $forward 1]]
            set backward [list 0.0 [lindex $backward 1]]
        }
        set difference [magnitude [list [expr {[lindex $forward 0] - [lindex $backward 0]}] [expr {[lindex $forward 1] - [lindex $backward 1]}]]]
        if {$difference > 0.01*[magnitude $forward]} {
            error "network: Y($from,$to) = $y($from,$to) and Y($to,$from) = $y($to,$from) disagree"
        }
        set y($from,$to) [list [expr {([lindex $y($from,$to) 0] + [lindex $y($to,$from) 0])/2}] \
            [expr {([lindex $y($from,$to) 1] + [lindex $y($to,$from) 1])/2}]]
    }

    # BODIES
    # vmid and out see one arm's body each, fb1 and fb2 two. The drawn
    # network's wiring capacitance on fb1 and fb2 goes to vss as well, so it
    # is read as part of R2's and R3's bodies, which moves it along arms of
    # 1 MOhm only.
    set values [dict create]
    foreach {name port} {c1 vmid c4 out} {
        dict set values $name [expr {-2*[lindex $y($port,vss) 1]/$omega}]
    }
    dict set values c2 [expr {-2*[lindex $y(fb1,vss) 1]/$omega - [dict get $values c1]}]
    dict set values c3 [expr {-2*[lindex $y(fb2,vss) 1]/$omega - [dict get $values c4]}]

    # Resistors from the conductance across each arm. A distributed body
    # lowers that conductance by 7 (w R C)^2/360 of its DC value, 0.2 % for
    # R4's 48 us at 1 kHz, so each arm is corrected by its own body's RC.
    set arms {1 vmid fb1 c_across1 2 fb1 v1 cf 3 v1 fb2 c_across3 4 fb2 out c_across4}
    foreach {arm from to -} $arms {
        set conductance [expr {-[lindex $y($from,$to) 0]}]
        if {$conductance <= 0} {
            error "network: arm $arm conducts no current across"
        }
        set phase [expr {$omega*[dict get $values c$arm]/$conductance}]
        dict set values r$arm [expr {(1 - 7*$phase*$phase/360)/$conductance}]
    }

    # CAPACITORS ACROSS THE ARMS
    # Each is its arm's body share of the admittance across, less what was
    # measured there. Half a percent of the body below zero reads as no
    # capacitor, because the ladder of the model is shorter than the kit's.
    foreach {arm from to name} $arms {
        set body [dict get $values c$arm]
        set lumped [expr {$across*$body - [lindex $y($from,$to) 1]/$omega}]
        if {$lumped < 0 && $lumped > -0.005*$body} {
            set lumped 0.0
        }
        dict set values $name $lumped
    }

    # fb1 and fb2 to ground, as the model's ladders and capacitors leave them
    dict set values c_fb1 [expr {[lindex $y(fb1,fb1) 1]/$omega - $self*([dict get $values c1] + [dict get $values c2]) \
        - [dict get $values c_across1] - [dict get $values cf]}]
    dict set values c_fb2 [expr {[lindex $y(fb2,fb2) 1]/$omega - $self*([dict get $values c3] + [dict get $values c4]) \
        - [dict get $values c_across3] - [dict get $values c_across4]}]

    dict for {name value} $values {
        if {$value < 0 || ($value == 0 && $name ni {c_across1 cf c_across3 c_across4})} {
            error "network: $name = $value is not positive"
        }
    }
    return $values
}
