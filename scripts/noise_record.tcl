#!/usr/bin/env tclsh
# Writes doc/noise_record.rst and doc/plot_noise_record.png (make noise-record).

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts noise_record_measure.tcl]

set corner tt
set seed 11
set length 100.0                 ;# s, and 1/length is the tone spacing
set step 5e-3                    ;# s
set settle 0.1                   ;# s before the record starts
set low 0.1                      ;# Hz
set high 10
set limit_pct 10
set work [file join $root build noise_record]
set document doc/noise_record.rst
set plot doc/plot_noise_record.png

set script_name noise-record

file delete -force $work
file mkdir $work

# FITTED MODEL
set model_run [file join $work model]
set command [list signoff sim signoff/tamgauge.toml model --corner $corner --out $model_run]
puts "== model: $command"
set status [catch {exec {*}$command 2>@1} text]
write_text [file join $work model.log] $text\n
puts $text
if {$status} {
    fail "the model testbench failed (see [file join $work model.log])"
}
set netlist [netlist_text $text]
set fitted [file join $model_run spec model $corner]
if {[catch {
    foreach name {header.spice channel_model_1.spice tamgauge_channel.osdi command.log} {
        read_text [file join $fitted $name]
    }
    set figures [model_fit::read_figures [file join $fitted command.log]]
    set gain [noise_record::number [model_fit::figure $figures gain "model testbench"] gain]
    set bench_noise [noise_record::number [model_fit::figure $figures noise_total_uvrms "model testbench"] noise_total_uvrms]
} message]} {
    fail $message
}

# DECKS
# The model's own noise stays on (channel_model_1) and the bridge arms are
# silent, as in the noise testbench.
proc deck {title lines control} {
    set text "$title\n"
    append text ".include [file join $::fitted header.spice]\n"
    append text ".include [file join $::root benches bridge.spice]\n"
    append text ".include [file join $::fitted channel_model_1.spice]\n"
    append text ".param bridge_noisy=0\n\n"
    append text "xchannel vdd 0 inp inn out vmid 0 tamgauge_channel\n"
    append text [join $lines \n]\n\n
    append text ".control\nset num_threads=1\n"
    append text "pre_osdi [file join $::fitted tamgauge_channel.osdi]\n"
    append text [join $control \n]\n
    append text ".endc\n.end\n"
    return $text
}

# NOISE OF THE MODEL
# The sweep is linear at 1/length, so every point is a tone of the record.
set points [expr {int(round(($high - $low)*$length)) + 1}]
file mkdir [file join $work noise]
set noise_deck [file join $work noise noise.sp]
write_text $noise_deck [deck "tamgauge noise record: input noise of the fitted model from $low to $high Hz" \
    [list "vsig inp bridge_p dc 0 ac 1"] \
    [list "noise v(out) vsig lin $points $low $high" \
        "setplot noise1" \
        "wrdata density.dat inoise_spectrum" \
        "setplot noise2" \
        "let inoise_uvrms = inoise_total*1e6" \
        "echo \"inoise_uvrms = \$&inoise_uvrms\""]]
if {[catch {
    set figures [model_fit::ngspice $noise_deck]
    set noise_uvrms [noise_record::number [model_fit::figure $figures inoise_uvrms ".noise"] inoise_uvrms]
    set rows [model_fit::read_table [file join $work noise density.dat] 2]
    set frequencies [noise_record::column $rows 0]
    set densities [noise_record::column $rows 1]
    if {[llength $frequencies] != $points} {
        error ".noise gave [llength $frequencies] points, $points expected"
    }
    foreach frequency $frequencies {
        set periods [expr {$frequency*$length}]
        if {abs($periods - round($periods)) > 1e-6} {
            error "$frequency Hz is not a whole number of periods of the record"
        }
    }
} message]} {
    fail $message
}

# SYNTHESIS
# The source holds its first value through the bridge fixture's supply ramp
# and the settling after it, so the record starts at settle.
set count [expr {int(round($length/$step))}]
if {[catch {
    set tones [noise_record::tones $frequencies $densities $seed]
    set record [noise_record::samples $tones $step $count]
} message]} {
    fail $message
}
file mkdir [file join $work tran]
set source "vsig inp bridge_p dc 0 pwl(0 [format %.6e [lindex $record 0]]"
for {set n 0} {$n < $count} {incr n} {
    append source [format "\n+ %.6f %.6e" [expr {$settle + $n*$step}] [lindex $record $n]]
}
append source ")\n"
write_text [file join $work tran record.spice] $source
set source_uvrms [expr {[noise_record::rms $record]*1e6}]

# TRANSIENT
# Gear integration is used because trapezoidal steps of 5 ms ring on the
# model's microsecond poles and leave about 0.05 uVrms in a silent record.
set stop [expr {$settle + ($count - 1)*$step}]
set tran_deck [file join $work tran tran.sp]
write_text $tran_deck [deck "tamgauge noise record: the fitted model driven by the input noise record" \
    [list ".option method=gear" ".include [file join $work tran record.spice]"] \
    [list "save v(out)" \
        "tran $step $stop $settle $step" \
        "linearize v(out)" \
        "wrdata output.dat v(out)"]]
if {[catch {
    model_fit::ngspice $tran_deck
    set rows [model_fit::read_table [file join $work tran output.dat] 2]
    if {[llength $rows] < $count} {
        error "the transient gave [llength $rows] samples, $count expected"
    }
    set rows [lrange $rows 0 [expr {$count - 1}]]
    set times [noise_record::column $rows 0]
    set output [noise_record::column $rows 1]
    set record_uvrms [expr {[noise_record::refer [noise_record::rms $output] $gain]*1e6}]
} message]} {
    fail $message
}

# COMPARISON
puts [format "source_uvrms = %.6g" $source_uvrms]
puts [format "record_uvrms = %.6g" $record_uvrms]
puts [format "noise_uvrms = %.6g" $noise_uvrms]
puts [format "model_noise_total_uvrms = %.6g" $bench_noise]
puts [format "gain = %.6g" $gain]
if {[catch {noise_record::check $record_uvrms $noise_uvrms $limit_pct} difference]} {
    fail $difference
}
puts [format "difference_pct = %+.3f" $difference]

# PLOT
set mean [expr {[tcl::mathop::+ {*}$output]/$count}]
set data ""
foreach time $times value $output {
    append data [format "%.4f %.5f\n" [expr {$time - $settle}] [expr {($value - $mean)/$gain*1e6}]]
}
write_text [file join $work plot.dat] $data
set script [join [list \
    "set terminal png size 640,400 font ',10'" \
    "set output '[file join $root $plot]'" \
    "set xlabel 'Time (s)'" \
    "set ylabel 'Input-referred noise (uV)'" \
    "set xrange \[0:$length\]" \
    "set grid" \
    "set key off" \
    "set title 'Model noise record, input-referred, tt (estimate from .noise)'" \
    "plot '[file join $work plot.dat]' using 1:2 with lines linewidth 0.6 linecolor rgb '#1f4e79'"] \n]
write_text [file join $work plot.gp] $script\n
if {[catch {exec gnuplot [file join $work plot.gp] 2>@1} message]} {
    fail "gnuplot failed: $message"
}
if {![file exists $plot] || [file size $plot] == 0} {
    fail "gnuplot wrote no $plot"
}
if {[file size $plot] > 60000} {
    fail "$plot is [file size $plot] bytes, over 60 kB"
}

# NOTE
set tone_count [llength $tones]
foreach name {low high limit_pct length settle} {
    set $name [format %g [set $name]]
}
set text "Noise record
============

This note and its plot are written by scripts/noise_record.tcl (``make noise-record``).

The record shows the channel's input noise from $low to $high Hz as a signal in
time, as the ADC's samples would carry it. It is an estimate from the model's
.noise, not a noise simulation in time. The Verilog-A model's noise sources act
only in .noise, so its devices are silent in a transient, and ngspice's own
transient noise cannot be seeded.

How the record is made
----------------------

- We run .noise of the fitted model through the noiseless bridge (inputs at the
  0.5 V common mode, out into 10 pF) on a linear grid of [format %g [expr {1.0/$length}]] Hz from $low to $high Hz,
  with the model's network noise on.
- The input-referred density gives $tone_count tones, one a grid point, each with the
  power of its share of the band and a phase from Tcl's rand() after srand($seed).
- The sum of the tones is sampled every [format %g [expr {$step*1e3}]] ms into a PWL source in series with
  inp, and the model is run in a transient with it.
- The output record's rms over its length, mean removed, is referred to the
  input through the model's gain and compared with the integrated .noise
  figure. The script fails on a difference over $limit_pct %, and this note is
  then left as it was.

The bridge fixture ramps the supply at the start of every transient, so the
source holds its first value for $settle s and the record starts after that.
The tones fit whole periods of the record, so its rms is set by their
amplitudes and the seed changes only the waveform. The comparison therefore
checks the source, the model's gain over the band and the measurement, not the
spread of a random record.

Result
------

All figures come from the model, corner $corner, run by ``make noise-record``. The
model is fitted by the model testbench at $corner
(``signoff sim signoff/tamgauge.toml model --corner $corner``), with
$netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Seed
     - $seed
   * - Record length
     - $length s, $count samples at [format %g [expr {$step*1e3}]] ms
   * - Tones
     - $tone_count, $low to $high Hz
   * - Model gain (model testbench)
     - [format %.5g $gain]
   * - rms from the record, input-referred (uV)
     - [format %.5g $record_uvrms]
   * - rms from .noise, input-referred (uV)
     - [format %.5g $noise_uvrms]
   * - Difference (%)
     - [format %+.3f $difference]
   * - rms of the source itself (uV)
     - [format %.5g $source_uvrms]
   * - noise_total_uvrms of the model testbench (uV)
     - [format %.5g $bench_noise]

.. figure:: plot_noise_record.png

   Input-referred noise record of the model at $corner, from ``make noise-record``
   (an estimate from the model's .noise, seed $seed).
"
write_text $document $text
puts "wrote $document and $plot ([file size $plot] bytes)"
