# SIZES
set pair_w 25.0
set pair_l 10.0
set load_w 40.0
set load_l 7.0
set driver_w 24.0
set driver_l 4.0
set unit_w 4.0            ;# bias mirror, tail and second-stage load unit
set unit_l 8.0
set tail_units 6
set stage_units 10
set deg_l 69.5           ;# each of the four segments of one degeneration string
set rz_l 42.4             ;# each of the two nulling resistor segments
set cc_side 25.67
set cc_nx 3
set cc_ny 3
set well_res_l 34.0       ;# each of the well filter's segments
set well_res_count 7
set well_res_pitch 1.6
set well_cap_side 30.0
set hold_w 1.0            ;# power-down hold of the driver and pull-up of ibias
set hold_l 4.0

# PLACEMENT
# A and B are the two sides, D a dummy. The degeneration strings follow the
# pattern of the load, one segment under each unit position.
set pair_pattern {D A B B A B A A B D}
set load_pattern {D A B B A B A A B D}
set deg_pattern {D A B B A B A A B D}
set res_pitch 4.0
set column_pitch 1.2
set columns {vdd vss ibias tail mirror first out well}

set top tamgauge_ota
source [file join [file dirname [info script]] draw.tcl]

# LOAD BLOCK
# Poly resistors at the bottom, the degenerated nfet mirror and the driver above.
set res_half [expr {max($deg_l, $rz_l) / 2.0 + 2.1}]
set load_ring_y0 0.0
tracks res.bottom {deg0 deg1 rz} 1.2 1
set res_y [expr {1.2 + 2 * $track_pitch + 1.5 + $res_half}]
set res_top_nets {src3 src4 mid_a mid_b vss first comp}
set y [tracks res.top $res_top_nets [expr {$res_y + $res_half + 1.2}] 1]
set y [tracks load {src4 src3 vss out first mirror} [expr {$y + 1.2}] 1]
set load_yc [expr {$y + 1.0 + $load_w / 2.0}]
set y [tracks load.top {mirror first} [expr {$load_yc + $load_w / 2.0 + 1.2}] 1]
set load_ring_y1 [expr {$y + 1.2}]

set load_x0 [expr {3.6 + $load_l / 2.0}]
set load_pitch [expr {$load_l + 2.0}]
set x [mos_row load n sky130_fd_pr__nfet_01v8 $load_w $load_l $load_pattern \
    {A {mirror mirror src3} B {mirror first src4}} {A xm3 B xm4 D xmld} \
    $load_x0 $load_yc $load_pitch $load_ring_y1 vss]
set driver_x [expr {$x + $load_l / 2.0 + $driver_l / 2.0 + 2.5}]
set driver_yc [expr {$load_yc + $load_w / 2.0 - $driver_w / 2.0}]
device xm6 sky130_fd_pr__nfet_01v8 $driver_x [expr {$driver_yc + $diff_shift(n)}] \
    w $driver_w l $driver_l nf 1 guard 0 botc 0 topc 1
stub first load.top $driver_x [expr {$driver_yc + $driver_w / 2.0 + 0.3}]
stub out load [expr {$driver_x + $driver_l / 2.0 + 0.145}] [expr {$driver_yc - $driver_w / 2.0 + 0.1}]
stub vss load [expr {$driver_x - $driver_l / 2.0 - 0.145}] [expr {$driver_yc - $driver_w / 2.0 + 0.1}]

# Degeneration strings and the nulling resistor
# Segments of one side join alternately at the bottom and at the top. The
# source end is the top of the first segment and vss the top of the last.
set res_x0 [expr {3.6 + 0.7}]
set x $res_x0
set position 0
foreach letter $deg_pattern {
    set name [string tolower "xr${letter}${position}"]
    device $name sky130_fd_pr__res_high_po_1p41 $x $res_y w 1.41 l $deg_l nx 1 guard 0
    set res_xs($position) $x
    set res_letter($position) $letter
    incr position
    set x [expr {$x + $res_pitch}]
}
set deg_top [expr {$res_y + $deg_l / 2.0 + 1.0}]
set deg_bottom [expr {$res_y - $deg_l / 2.0 - 1.0}]
# The two bottom tracks are shared so that no joins of one track overlap.
set bottom_track {A0 deg0 A2 deg1 B0 deg1 B2 deg0}
foreach side {A B} source {src3 src4} {
    set chain {}
    foreach position [lsort -integer [array names res_letter]] {
        if {$res_letter($position) eq $side} {lappend chain $res_xs($position)}
    }
    set last [expr {[llength $chain] - 1}]
    stub $source res.top [lindex $chain 0] $deg_top
    stub vss res.top [lindex $chain $last] $deg_top
    for {set index 0} {$index < $last} {incr index} {
        set xa [lindex $chain $index]
        set xb [lindex $chain [expr {$index + 1}]]
        if {$index % 2 == 0} {
            set ty $track_y([dict get $bottom_track $side$index].res.bottom)
            foreach xr [list $xa $xb] {
                vwire m1 $xr $deg_bottom $ty
                via1 $xr $ty
            }
            hwire m2 $ty $xa $xb
        } else {
            set ty $track_y([expr {$side eq "A" ? "mid_a" : "mid_b"}].res.top)
            foreach xr [list $xa $xb] {
                vwire m1 $xr $deg_top $ty
                via1 $xr $ty
            }
            hwire m2 $ty $xa $xb
        }
    }
}
foreach position [array names res_letter] {
    if {$res_letter($position) ne "D"} continue
    set xr $res_xs($position)
    stub vss res.top $xr $deg_top
    vwire li $xr $deg_bottom $load_ring_y0 0.3
}
set rz_x0 [expr {$x + 0.5}]
set rz_top [expr {$res_y + $rz_l / 2.0 + 1.0}]
set rz_bottom [expr {$res_y - $rz_l / 2.0 - 1.0}]
device xrz0 sky130_fd_pr__res_high_po_1p41 $rz_x0 $res_y w 1.41 l $rz_l nx 1 guard 0
device xrz1 sky130_fd_pr__res_high_po_1p41 [expr {$rz_x0 + $res_pitch}] $res_y w 1.41 l $rz_l nx 1 guard 0
stub first res.top $rz_x0 $rz_top
stub comp res.top [expr {$rz_x0 + $res_pitch}] $rz_top
foreach xr [list $rz_x0 [expr {$rz_x0 + $res_pitch}]] {
    vwire m1 $xr $rz_bottom $track_y(rz.res.bottom)
    via1 $xr $track_y(rz.res.bottom)
}
hwire m2 $track_y(rz.res.bottom) $rz_x0 [expr {$rz_x0 + $res_pitch}]

# Source jumpers from the mirror tracks down to the strings
set jumper_x 2.2
foreach net {src3 src4} {
    reach $net.load $jumper_x
    reach $net.res.top $jumper_x
    vwire m3 $jumper_x $track_y($net.res.top) $track_y($net.load) 0.4
    via2 $jumper_x $track_y($net.res.top)
    via2 $jumper_x $track_y($net.load)
    set jumper_x [expr {$jumper_x - 1.2}]
}

set load_ring_x0 [expr {$jumper_x - 0.2}]
set load_ring_x1 [expr {max($driver_x + $driver_l / 2.0 + 1.5, $rz_x0 + $res_pitch + 2.0)}]
box values [um $load_ring_x0] [um $load_ring_y0] [um $load_ring_x1] [um $load_ring_y1]
sky130::subconn_guard_draw

# INPUT PAIR
set pair_ring_y0 [expr {$load_ring_y1 + 3.0}]
set y [tracks pair {first mirror tail well} [expr {$pair_ring_y0 + 1.2}] 1]
set pair_yc [expr {$y + 1.0 + $pair_w / 2.0}]
set y [tracks pair.top {inn inp} [expr {$pair_yc + $pair_w / 2.0 + 1.2}] 1]
set pair_ring_y1 [expr {$y + 1.2}]
set pair_x0 [expr {$load_ring_x0 + 1.5 + $pair_l / 2.0}]
set pair_pitch [expr {$pair_l + 2.0}]
set x [mos_row pair p sky130_fd_pr__pfet_01v8_lvt $pair_w $pair_l $pair_pattern \
    {A {inn mirror tail} B {inp first tail}} {A xm1 B xm2 D xmpd} \
    $pair_x0 $pair_yc $pair_pitch $pair_ring_y1 well]
set pair_ring_x1 [expr {$x + $pair_l / 2.0 + 1.5}]
box values [um $load_ring_x0] [um $pair_ring_y0] [um $pair_ring_x1] [um $pair_ring_y1]
sky130::nwell_draw

# POWER-DOWN DEVICES
# The driver's hold in a p-tap ring and the pull-up in an n-well
# stand in the free band right of the pair, above the pair's tracks. Each
# ring is tied to its source in local interconnect.
set hold_ring_x0 [expr {$pair_ring_x1 + 3.0}]
set hold_ring_y0 [expr {$track_y(well.pair) + 1.5}]
set y [tracks hold {vss first vdd ibias} [expr {$hold_ring_y0 + 1.2}] 1]
set hold_yc [expr {$y + 1.0 + $hold_w / 2.0}]
set y [tracks hold.top {pd pd_b} [expr {$hold_yc + $hold_w / 2.0 + 1.2}] 1]
set hold_ring_y1 [expr {$y + 1.2}]
set hold_bottom [expr {$hold_yc - $hold_w / 2.0 + 0.1}]

set x [expr {$hold_ring_x0 + 1.5 + $hold_l / 2.0}]
device xpd_first sky130_fd_pr__nfet_01v8 $x [expr {$hold_yc + $diff_shift(n)}] \
    w $hold_w l $hold_l nf 1 guard 0 botc 0 topc 1
set xs [expr {$x - $hold_l / 2.0 - 0.145}]
stub pd hold.top $x [expr {$hold_yc + $hold_w / 2.0 + 0.3}]
stub vss hold $xs $hold_bottom
stub first hold [expr {$x + $hold_l / 2.0 + 0.145}] $hold_bottom
vwire li $xs $hold_ring_y0 $hold_yc
set x1 [expr {$x + $hold_l / 2.0 + 1.5}]
box values [um $hold_ring_x0] [um $hold_ring_y0] [um $x1] [um $hold_ring_y1]
sky130::subconn_guard_draw

set x0 [expr {$x1 + 3.0}]
set x [expr {$x0 + 1.5}]
foreach {name gate drain w l} [list xpd_bias pd_b ibias $hold_w $hold_l] {
    set x [expr {$x + $l / 2.0}]
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$hold_yc + $diff_shift(p)}] \
        w $w l $l nf 1 guard 0 botc 0 topc 1
    set xs [expr {$x - $l / 2.0 - 0.145}]
    stub $gate hold.top $x [expr {$hold_yc + $w / 2.0 + 0.3}]
    stub vdd hold $xs $hold_bottom
    stub $drain hold [expr {$x + $l / 2.0 + 0.145}] $hold_bottom
    vwire li $xs $hold_ring_y0 $hold_yc
    set x [expr {$x + $l / 2.0 + 2.0}]
}
box values [um $x0] [um $hold_ring_y0] [um [expr {$x - 0.5}]] [um $hold_ring_y1]
sky130::nwell_draw

# BIAS MIRROR
# The diode sits in the middle, between the tail units and the second-stage loads.
set stage_left [expr {$stage_units / 2}]
set tail_left [expr {$tail_units / 2}]
set bias_pattern [list D]
for {set index 0} {$index < $stage_left} {incr index} {lappend bias_pattern S}
for {set index 0} {$index < $tail_left} {incr index} {lappend bias_pattern T}
lappend bias_pattern M
for {set index $tail_left} {$index < $tail_units} {incr index} {lappend bias_pattern T}
for {set index $stage_left} {$index < $stage_units} {incr index} {lappend bias_pattern S}
lappend bias_pattern D

set bias_ring_y0 [expr {$pair_ring_y1 + 3.0}]
set y [tracks bias {out tail ibias vdd} [expr {$bias_ring_y0 + 1.2}] 1]
set bias_yc [expr {$y + 1.0 + $unit_w / 2.0}]
set y [tracks bias.top {ibias} [expr {$bias_yc + $unit_w / 2.0 + 1.2}] 1]
set bias_ring_y1 [expr {$y + 1.2}]
set bias_pitch [expr {$unit_l + 2.0}]
set x [expr {$load_ring_x0 + 1.5 + $unit_l / 2.0}]
set count(S) 0
set count(T) 0
set count(D) 0
foreach letter $bias_pattern {
    switch $letter {
        M {set name xmb; set drain ibias}
        T {incr count(T); set name xmt$count(T); set drain tail}
        S {set name xm7[string index abcdefghijklmnop $count(S)]; incr count(S); set drain out}
        D {set name xmbd$count(D); incr count(D)}
    }
    device $name sky130_fd_pr__pfet_01v8_lvt $x [expr {$bias_yc + $diff_shift(p)}] \
        w $unit_w l $unit_l nf 1 guard 0 botc 0 topc 1
    set xs [expr {$x - $unit_l / 2.0 - 0.145}]
    set xd [expr {$x + $unit_l / 2.0 + 0.145}]
    set bottom [expr {$bias_yc - $unit_w / 2.0 + 0.1}]
    if {$letter eq "D"} {
        rect li [expr {$xs - 0.085}] [expr {$bias_yc + $unit_w / 2.0 - 0.3}] \
            [expr {$xd + 0.085}] [expr {$bias_yc + $unit_w / 2.0 + $pad_li(p) + 0.1}]
        vwire li $x [expr {$bias_yc + $unit_w / 2.0}] $bias_ring_y1
        stub vdd bias $xs $bottom
    } else {
        stub ibias bias.top $x [expr {$bias_yc + $unit_w / 2.0 + 0.3}]
        stub vdd bias $xs $bottom
        stub $drain bias $xd $bottom
    }
    set x [expr {$x + $bias_pitch}]
}
set bias_ring_x1 [expr {$x - $bias_pitch + $unit_l / 2.0 + 1.5}]
box values [um $load_ring_x0] [um $bias_ring_y0] [um $bias_ring_x1] [um $bias_ring_y1]
sky130::nwell_draw

# CHANNEL
set channel_x [expr {max($load_ring_x1, $pair_ring_x1, $bias_ring_x1) + 2.0}]
set column_x [dict create]
set x $channel_x
foreach net $columns {
    dict set column_x $net $x
    set x [expr {$x + $column_pitch}]
}

# MILLER CAPACITOR
# The generator leaves the bottom plates of an array apart, so their gaps are
# filled with metal3 here, and the top plates are joined by a metal4 bar above.
set cc_pitch_x [expr {$cc_side + 3.06}]
set cc_pitch_y [expr {$cc_side + 1.6}]
set cc_half_x [expr {($cc_nx * $cc_pitch_x - 1.2) / 2.0}]
set cc_half_y [expr {($cc_ny * $cc_pitch_y - 1.2) / 2.0}]
set lowest_track [expr {min($track_y(src3.res.top), $track_y(comp.res.top))}]
set cc_x0 [expr {$load_ring_x1 + 4.0}]
set cc_xc [expr {$cc_x0 + $cc_half_x}]
set cc_yc [expr {$lowest_track - 5.0 - $cc_half_y}]
device xcc sky130_fd_pr__cap_mim_m3_1 $cc_xc $cc_yc w $cc_side l $cc_side nx $cc_nx ny $cc_ny
set cc_y0 [expr {$cc_yc - $cc_half_y}]
set cc_y1 [expr {$cc_yc + $cc_half_y}]
for {set column 0} {$column < $cc_nx - 1} {incr column} {
    set gx [expr {$cc_x0 + $column * $cc_pitch_x + $cc_side + 1.86}]
    rect m3 $gx $cc_y0 [expr {$gx + 1.2}] $cc_y1
}
for {set row 0} {$row < $cc_ny - 1} {incr row} {
    set gy [expr {$cc_y0 + $row * $cc_pitch_y + $cc_side + 0.4}]
    rect m3 $cc_x0 $gy [expr {$cc_xc + $cc_half_x}] [expr {$gy + 1.2}]
}
set bar_y [expr {$cc_y1 + 0.6 + 1.5}]
for {set column 0} {$column < $cc_nx} {incr column} {
    set cx [expr {$cc_x0 + $column * $cc_pitch_x + 0.395}]
    rect m4 $cx [expr {$cc_y1 + 0.3}] [expr {$cx + $cc_side - 0.39}] $bar_y
}
# Metal3 of another net must keep 1.34 um from the capacitor.
set comp_x [expr {$cc_x0 - 2.0}]
hwire m4 $bar_y [expr {$comp_x - 0.3}] [expr {$cc_xc + $cc_half_x - 2.0}] 1.0
reach comp.res.top [expr {$comp_x - 0.8}]
via2 [expr {$comp_x - 0.8}] $track_y(comp.res.top)
hwire m3 $track_y(comp.res.top) [expr {$comp_x - 0.8}] $comp_x 0.5
via3 $comp_x $track_y(comp.res.top)
vwire m4 $comp_x $track_y(comp.res.top) $bar_y 0.6
set out_x [expr {$cc_x0 + 1.0}]
reach out.load $out_x
via2 $out_x $track_y(out.load)
vwire m3 $out_x [expr {$cc_y1 - 0.1}] $track_y(out.load) 0.4

# WELL FILTER
# The resistor segments stand in the free band beside the load, joined
# alternately at the bottom and at the top, with the capacitor over their
# right part. The vdd end and the well end reach their columns on metal2
# across the band, where no track runs, and the bottom plate drops on metal3
# to the load's vss track.
set well_yc $load_yc
set well_x0 [expr {$load_ring_x1 + 4.4}]
set well_top [expr {$well_yc + $well_res_l / 2.0 + 1.0}]
set well_bottom [expr {$well_yc - $well_res_l / 2.0 - 1.0}]
for {set index 0} {$index < $well_res_count} {incr index} {
    set xr [expr {$well_x0 + $index * $well_res_pitch}]
    device xrwell$index sky130_fd_pr__res_xhigh_po_0p35 $xr $well_yc w 0.35 l $well_res_l nx 1 guard 0
    if {$index > 0} {
        set ty [expr {$index % 2 ? $well_bottom : $well_top}]
        hwire m1 $ty [expr {$xr - $well_res_pitch}] $xr 0.3
    }
}
set well_end_x [expr {$well_x0 + ($well_res_count - 1) * $well_res_pitch}]
via1 $well_x0 $well_top
via1 $well_end_x $well_bottom
set vdd_column [dict get $column_x vdd]
set well_column [dict get $column_x well]
hwire m2 $well_top $well_x0 $vdd_column
via2 $vdd_column $well_top
lappend column_ys(vdd) $well_top
hwire m2 $well_bottom $well_end_x $well_column
via2 $well_column $well_bottom
lappend column_ys(well) $well_bottom

set wc_pitch_x [expr {$well_cap_side + 3.06}]
set wc_half_x [expr {(2 * $wc_pitch_x - 1.2) / 2.0}]
set wc_half_y [expr {($well_cap_side + 1.6 - 1.2) / 2.0}]
set wc_x1 [expr {$channel_x - 4.0}]
set wc_x0 [expr {$wc_x1 - 2 * $wc_half_x}]
set wc_xc [expr {$wc_x0 + $wc_half_x}]
device xcwell sky130_fd_pr__cap_mim_m3_1 $wc_xc $well_yc w $well_cap_side l $well_cap_side nx 2 ny 1
set wc_y0 [expr {$well_yc - $wc_half_y}]
set wc_y1 [expr {$well_yc + $wc_half_y}]
set gx [expr {$wc_x0 + $well_cap_side + 1.86}]
rect m3 $gx $wc_y0 [expr {$gx + 1.2}] $wc_y1
set wc_bar_y [expr {$wc_y1 + 0.6 + 1.5}]
# A single row leaves each top plate's metal4 short of the array's edge, so the
# bars start inside the plate.
for {set column 0} {$column < 2} {incr column} {
    set cx [expr {$wc_x0 + $column * $wc_pitch_x + 0.395}]
    rect m4 $cx [expr {$wc_y1 - 1.0}] [expr {$cx + $well_cap_side - 0.39}] $wc_bar_y
}
set wc_tap_x [expr {$wc_x1 + 1.0}]
hwire m4 $wc_bar_y [expr {$wc_x0 + 0.395}] [expr {$wc_tap_x + 0.3}] 1.0
via3 $wc_tap_x $wc_bar_y
via2 $wc_tap_x $wc_bar_y
hwire m2 $wc_bar_y $wc_tap_x $well_column
via2 $well_column $wc_bar_y
lappend column_ys(well) $wc_bar_y
set wc_vss_x [expr {$wc_x0 + 1.0}]
via2 $wc_vss_x $track_y(vss.load)
vwire m3 $wc_vss_x [expr {$wc_y0 + 0.1}] $track_y(vss.load) 0.4
reach vss.load $wc_vss_x

# TRACKS AND COLUMNS
join_tracks $column_x

# PORTS
pin vdd m3 {*}[column_top $column_x vdd] 1
pin vss m3 {*}[column_top $column_x vss] 2
pin inp m2 $track_x0(inp.pair.top) $track_y(inp.pair.top) 3
pin inn m2 $track_x0(inn.pair.top) $track_y(inn.pair.top) 4
pin out m3 {*}[column_top $column_x out] 5
pin ibias m3 {*}[column_top $column_x ibias] 6
pin pd m2 $track_x0(pd.hold.top) $track_y(pd.hold.top) 7
pin pd_b m2 $track_x0(pd_b.hold.top) $track_y(pd_b.hold.top) 8

finish_cell
