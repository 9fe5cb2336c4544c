# SIZES
set core_w 12.0           ;# core unit, the 1:8 side and the sinks
set core_l 8.0
set mirror_w 4.0          ;# mirror unit and the sourcing leg
set mirror_l 16.0
set res_l 78.66           ;# each of the four segments of the degeneration string
set res_pitch 2.0
set res_head 1.08          ;# end of the resistor cell past the centre of its contact
set cap_side 10.0
set column_pitch 1.2
set columns {vdd vss ngate pgate degen sense ibias_ota1 ibias_ota2 ibias_mid pd pd_b}

set top tamgauge_bias
source [file join [file dirname [info script]] draw.tcl]

# NFET ROW
# The core unit sits in the middle with a sink on each side and four units of
# the 1:8 side beyond each sink, so the core, the sinks and the 1:8 side share
# one centroid. xsense_down and the power-down switches stand past the right
# dummy.
set core [list sky130_fd_pr__nfet_01v8 $core_w $core_l]
set nfet_units [list \
    [list xndummy0 {*}$core dummy {} {}] \
    [list xwide1 {*}$core ngate pgate degen] \
    [list xwide2 {*}$core ngate pgate degen] \
    [list xwide3 {*}$core ngate pgate degen] \
    [list xwide4 {*}$core ngate pgate degen] \
    [list xsink1 {*}$core ngate ibias_ota1 vss] \
    [list xcore {*}$core ngate ngate vss] \
    [list xsink2 {*}$core ngate ibias_ota2 vss] \
    [list xwide5 {*}$core ngate pgate degen] \
    [list xwide6 {*}$core ngate pgate degen] \
    [list xwide7 {*}$core ngate pgate degen] \
    [list xwide8 {*}$core ngate pgate degen] \
    [list xndummy1 {*}$core dummy {} {}] \
    [list xsense_down sky130_fd_pr__nfet_01v8 1.0 0.5 vss sense vss] \
    [list xrearm sky130_fd_pr__nfet_01v8 1.0 1.0 pd sense vss] \
    [list xngate_off sky130_fd_pr__nfet_01v8 1.0 2.0 pd ngate vss] \
    [list xinvert_n sky130_fd_pr__nfet_01v8 1.0 8.0 pd pd_b vss]]

set nfet_ring_y0 0.0
set y [tracks nfet {vss ngate pgate degen ibias_ota1 ibias_ota2 sense pd_b} 1.2 1]
set nfet_yc [expr {$y + 1.0 + $core_w / 2.0}]
set y [tracks nfet.top {ngate vss pd} [expr {$nfet_yc + $core_w / 2.0 + 1.2}] 1]
set nfet_ring_y1 [expr {$y + 1.2}]
set ring_x0 0.0
set x [unit_row nfet n $nfet_units [expr {$ring_x0 + 1.5 + $core_l / 2.0}] $nfet_yc \
    $nfet_ring_y1 vss]
set nfet_ring_x1 [expr {$x + [lindex $nfet_units end 3] / 2.0 + 1.5}]
box values [um $ring_x0] [um $nfet_ring_y0] [um $nfet_ring_x1] [um $nfet_ring_y1]
sky130::subconn_guard_draw

# PFET ROW
# The diode sits between the other mirror unit and the sourcing leg. The
# start-up pfets share the well past the right dummy with the power-down
# switches.
set mirror [list sky130_fd_pr__pfet_01v8_lvt $mirror_w $mirror_l]
set pfet_units [list \
    [list xpdummy0 {*}$mirror dummy {} {}] \
    [list xmirror_b {*}$mirror pgate ngate vdd] \
    [list xmirror_a {*}$mirror pgate pgate vdd] \
    [list xsource {*}$mirror pgate ibias_mid vdd] \
    [list xpdummy1 {*}$mirror dummy {} {}] \
    [list xsense_up sky130_fd_pr__pfet_01v8_lvt 1.0 16.0 pgate sense vdd] \
    [list xstart sky130_fd_pr__pfet_01v8 1.0 1.0 sense ngate kick] \
    [list xstart_enable sky130_fd_pr__pfet_01v8 1.0 1.0 pd kick vdd] \
    [list xpgate_off sky130_fd_pr__pfet_01v8 1.0 2.0 pd_b pgate vdd] \
    [list xinvert_p sky130_fd_pr__pfet_01v8 1.0 8.0 pd pd_b vdd]]

set pfet_ring_y0 [expr {$nfet_ring_y1 + 3.0}]
set y [tracks pfet {vdd pgate ngate ibias_mid sense kick pd_b} [expr {$pfet_ring_y0 + 1.2}] 1]
set pfet_yc [expr {$y + 1.0 + $mirror_w / 2.0}]
set y [tracks pfet.top {pgate sense pd pd_b} [expr {$pfet_yc + $mirror_w / 2.0 + 1.2}] 1]
set pfet_ring_y1 [expr {$y + 1.2}]
set x [unit_row pfet p $pfet_units [expr {$ring_x0 + 1.5 + $mirror_l / 2.0}] $pfet_yc \
    $pfet_ring_y1 vdd]
set pfet_ring_x1 [expr {$x + [lindex $pfet_units end 3] / 2.0 + 1.5}]
box values [um $ring_x0] [um $pfet_ring_y0] [um $pfet_ring_x1] [um $pfet_ring_y1]
sky130::nwell_draw

# CHANNEL
set channel_x [expr {max($nfet_ring_x1, $pfet_ring_x1) + 2.0}]
set column_x [dict create]
set x $channel_x
foreach net $columns {
    dict set column_x $net $x
    set x [expr {$x + $column_pitch}]
}
set channel_x1 [expr {$x - $column_pitch}]

# DEGENERATION STRING
# The segments lie on their side above the pfet row, joined alternately at
# the left and at the right, so both ends of the string come out on the right.
# The vss end ties the ring in local interconnect.
set res_half [expr {$res_l / 2.0 + 1.0}]
set res_ring_y0 [expr {$pfet_ring_y1 + 3.0}]
set res_xc [expr {$ring_x0 + 2.0 + $res_half + $res_head}]
set res_left [expr {$res_xc - $res_half}]
set res_right [expr {$res_xc + $res_half}]
for {set index 0} {$index < 4} {incr index} {
    set res_y($index) [expr {$res_ring_y0 + 1.5 + $index * $res_pitch}]
    turned_device xres[expr {$index + 1}] sky130_fd_pr__res_high_po_0p69 $res_xc $res_y($index) \
        w 0.69 l $res_l nx 1 guard 0
}
vwire m1 $res_left $res_y(0) $res_y(1)
vwire m1 $res_right $res_y(1) $res_y(2)
vwire m1 $res_left $res_y(2) $res_y(3)
tracks res {degen} $res_y(0) 1
tracks res.top {vss} $res_y(3) 1
stub degen res $res_right $res_y(0)
stub vss res.top $res_right $res_y(3)
set res_ring_y1 [expr {$res_y(3) + 1.5}]
set res_ring_x1 [expr {$res_right + $res_head + 2.0}]
vwire li $res_right $res_y(3) $res_ring_y1
box values [um $ring_x0] [um $res_ring_y0] [um $res_ring_x1] [um $res_ring_y1]
sky130::subconn_guard_draw

# SENSE CAPACITOR
# The top plate reaches the sense column on metal4 over the channel, and the
# bottom plate meets the vss track of the string beside the plate. Metal3 of
# another net must keep 1.34 um from the capacitor. The generator's cell
# reaches 5.93 um to either side and 5.2 um up and down; its top plate is
# centred 0.73 um left of the origin, and its bottom plate lies bare between
# 4.27 and 5.43 um right of it, where the via lands.
set cap_x0 [expr {$res_ring_x1 + 3.0}]
set cap_xc [expr {$cap_x0 + 5.93}]
set cap_yc [expr {$res_ring_y0 + 5.2}]
device xsense_cap sky130_fd_pr__cap_mim_m3_1 $cap_xc $cap_yc w $cap_side l $cap_side nx 1 ny 1
set plate_x [expr {$cap_xc - 0.73}]
set bar_y [expr {$cap_yc + 5.2 + 1.5}]
vwire m4 $plate_x [expr {$cap_yc + 3.8}] $bar_y 1.0
set sense_x [dict get $column_x sense]
hwire m4 $bar_y $plate_x [expr {$sense_x + 0.25}] 1.0
via3 $sense_x $bar_y
lappend column_ys(sense) $bar_y
via2 [expr {$cap_xc + 4.85}] $res_y(3)

# TRACKS AND COLUMNS
join_tracks $column_x

# PORTS AND LABELS
pin vdd m3 {*}[column_top $column_x vdd] 1
pin vss m3 {*}[column_top $column_x vss] 2
pin ibias_ota1 m3 {*}[column_top $column_x ibias_ota1] 3
pin ibias_ota2 m3 {*}[column_top $column_x ibias_ota2] 4
pin ibias_mid m3 {*}[column_top $column_x ibias_mid] 5
pin pd m3 {*}[column_top $column_x pd] 6
pin pd_b m3 {*}[column_top $column_x pd_b] 7
foreach net {ngate pgate degen sense} {
    tag $net m3 {*}[column_top $column_x $net]
}

finish_cell
