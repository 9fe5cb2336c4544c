# SIZES
set div_w 0.69
set div_l 356.6
set div_pitch 2.0
set tail_w 4.0
set tail_l 4.0
set pair_w 15.0           ;# half of each input device
set pair_l 6.0
set load_w 5.5
set load_l 8.0
set cap_side 30.0

# PLACEMENT
# In the divider T is a unit of the upper half and B of the lower, D a dummy.
# Both halves have their centroid in the middle of the array. In the rows, A
# and B are the two sides of a matched pair and D a dummy.
set div_pattern {D T B B T T B B T D}
set tail_pattern {D A A B A A D}
set pair_pattern {D A B B A D}
set load_pattern {D A B B A B A A B D}
set column_pitch 1.2
set columns {vss vdd ibias tail mirror tap vmid vmid_sense}

set top tamgauge_midrail
source [file join [file dirname [info script]] draw.tcl]

proc net_label {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# Joins two resistor ends on metal1, through a metal2 track where one is given.
proc join_ends {xa xb y_end {y_track ""}} {
    if {$y_track eq ""} {
        hwire m1 $y_end $xa $xb
        return
    }
    foreach x [list $xa $xb] {
        vwire m1 $x $y_end $y_track
        via1 $x $y_track
    }
    hwire m2 $y_track [expr {$xa - 0.22}] [expr {$xb + 0.22}]
}

# DIVIDER
# Each half is a chain joined alternately at the far and the near end, so
# both of its ends lie on the near side, over the tracks to the channel.
set div_end [expr {$div_l / 2.0 + 1.0}]
tracks div {div_join vss tap vdd} 1.2 1
set div_near [expr {$track_y(vdd.div) + 2.7}]
set div_yc [expr {$div_near + $div_end}]
set div_far [expr {$div_yc + $div_end}]
set far_track [expr {$div_far + 2.3}]
set x 2.0
set position 0
foreach letter $div_pattern {
    device xr[string tolower $letter]$position sky130_fd_pr__res_xhigh_po_0p69 $x $div_yc \
        w $div_w l $div_l nx 1 guard 0
    lappend div_x($letter) $x
    incr position
    set x [expr {$x + $div_pitch}]
}
set div_x1 [expr {$x - $div_pitch}]

lassign $div_x(T) t1 t2 t3 t4
stub vdd div $t1 $div_near
join_ends $t1 $t2 $div_far $far_track
join_ends $t2 $t3 $div_near
join_ends $t3 $t4 $div_far $far_track
stub tap div $t4 $div_near

lassign $div_x(B) b1 b2 b3 b4
stub tap div $b1 $div_near
join_ends $b1 $b2 $div_far
stub div_join div $b2 $div_near
stub div_join div $b3 $div_near
join_ends $b3 $b4 $div_far
stub vss div $b4 $div_near

# Each dummy is shorted end to end by metal1 over its body.
foreach x $div_x(D) {
    vwire m1 $x $div_near $div_far
    stub vss div $x $div_near
}

# ROWS
# The tail mirror at the bottom, the pair above it and the load mirror in its
# n-well on top, each in a ring of its own with its tracks inside.
set ring_x0 [expr {$div_x1 + 4.0}]

set tail_ring_y0 [expr {$track_y(vdd.div) + 1.4}]
set y [tracks tail {tail ibias vss} [expr {$tail_ring_y0 + 1.2}] 1]
set tail_yc [expr {$y + 1.0 + $tail_w / 2.0}]
set y [tracks tail.top {ibias} [expr {$tail_yc + $tail_w / 2.0 + 1.2}] 1]
set tail_ring_y1 [expr {$y + 1.2}]
set tail_pitch [expr {$tail_l + 2.0}]
set x [mos_row tail n sky130_fd_pr__nfet_01v8 $tail_w $tail_l $tail_pattern \
    {A {ibias tail vss} B {ibias ibias vss}} {A xtail B xdiode D xtaildummy} \
    [expr {$ring_x0 + 1.5 + $tail_l / 2.0}] $tail_yc $tail_pitch $tail_ring_y1 vss]
set tail_ring_x1 [expr {$x + $tail_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $tail_ring_y0] [um $tail_ring_x1] [um $tail_ring_y1]
sky130::subconn_guard_draw

set pair_ring_y0 [expr {$tail_ring_y1 + 3.0}]
set y [tracks pair {mirror vmid tail vss} [expr {$pair_ring_y0 + 1.2}] 1]
set pair_yc [expr {$y + 1.0 + $pair_w / 2.0}]
set y [tracks pair.top {tap vmid_sense} [expr {$pair_yc + $pair_w / 2.0 + 1.2}] 1]
set pair_ring_y1 [expr {$y + 1.2}]
set pair_pitch [expr {$pair_l + 2.0}]
set x [mos_row pair n sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l $pair_pattern \
    {A {tap mirror tail} B {vmid_sense vmid tail}} {A xinp B xinn D xpairdummy} \
    [expr {$ring_x0 + 1.5 + $pair_l / 2.0}] $pair_yc $pair_pitch $pair_ring_y1 vss]
set pair_ring_x1 [expr {$x + $pair_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $pair_ring_y0] [um $pair_ring_x1] [um $pair_ring_y1]
sky130::subconn_guard_draw

set load_ring_y0 [expr {$pair_ring_y1 + 3.0}]
set y [tracks load {mirror vmid vdd} [expr {$load_ring_y0 + 1.2}] 1]
set load_yc [expr {$y + 1.0 + $load_w / 2.0}]
set y [tracks load.top {mirror} [expr {$load_yc + $load_w / 2.0 + 1.2}] 1]
set load_ring_y1 [expr {$y + 1.2}]
set load_pitch [expr {$load_l + 2.0}]
set x [mos_row load p sky130_fd_pr__pfet_01v8_lvt $load_w $load_l $load_pattern \
    {A {mirror mirror vdd} B {mirror vmid vdd}} {A xloaddiode B xloadout D xloaddummy} \
    [expr {$ring_x0 + 1.5 + $load_l / 2.0}] $load_yc $load_pitch $load_ring_y1 vdd]
set load_ring_x1 [expr {$x + $load_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $load_ring_y0] [um $load_ring_x1] [um $load_ring_y1]
sky130::nwell_draw

# CAPACITORS
# The tap's capacitor and the output's stand side by side over the load. Each
# top plate rises on metal4 above its unit and drops to a metal2 wire there;
# each bottom plate takes a metal3 tab down to the shared vss wire.
set cap_half_x 15.93
set cap_half_y 15.2
set cap_yc [expr {$load_ring_y1 + 3.5 + $cap_half_y}]
set tap_cap_x [expr {$ring_x0 + $cap_half_x}]
set mid_cap_x [expr {$tap_cap_x + 2.0 * $cap_half_x + 3.0}]
device xctap sky130_fd_pr__cap_mim_m3_1 $tap_cap_x $cap_yc w $cap_side l $cap_side nx 1 ny 1
device xcmid sky130_fd_pr__cap_mim_m3_1 $mid_cap_x $cap_yc w $cap_side l $cap_side nx 1 ny 1
set cap_x1 [expr {$mid_cap_x + $cap_half_x}]

set cap_vss_y [expr {$cap_yc - $cap_half_y - 1.5}]
foreach cx [list $tap_cap_x $mid_cap_x] {
    set tab_x [expr {$cx + 12.5}]
    vwire m3 $tab_x [expr {$cap_vss_y - 0.4}] [expr {$cap_yc - $cap_half_y + 0.1}] 1.0
    via2 $tab_x $cap_vss_y
}

set cap_wire_y(tap) [expr {$cap_yc + $cap_half_y + 2.3}]
set cap_wire_y(vmid) [expr {$cap_wire_y(tap) + 1.2}]
set cap_drop_x(tap) [expr {$tap_cap_x - 13.5}]
set cap_drop_x(vmid) [expr {$mid_cap_x - 13.5}]
foreach net {tap vmid} {
    set dx $cap_drop_x($net)
    set wy $cap_wire_y($net)
    rect m4 [expr {$dx - 0.5}] [expr {$cap_yc + 13.5}] [expr {$dx + 0.5}] [expr {$wy + 0.3}]
    via3 $dx $wy
    via2 $dx $wy
}

# CHANNEL
set channel_x [expr {max($tail_ring_x1, $pair_ring_x1, $load_ring_x1, $cap_x1) + 2.5}]
set column_x [dict create]
set x $channel_x
foreach net $columns {
    dict set column_x $net $x
    set x [expr {$x + $column_pitch}]
}

set vss_column [dict get $column_x vss]
hwire m2 $cap_vss_y [expr {$tap_cap_x + 12.3}] $vss_column
via2 $vss_column $cap_vss_y
lappend column_ys(vss) $cap_vss_y
foreach net {tap vmid} {
    set cx [dict get $column_x $net]
    hwire m2 $cap_wire_y($net) [expr {$cap_drop_x($net) - 0.22}] $cx
    via2 $cx $cap_wire_y($net)
    lappend column_ys($net) $cap_wire_y($net)
}

# TRACKS AND COLUMNS
join_tracks $column_x

# PORTS AND LABELS
pin vdd m3 {*}[column_top $column_x vdd] 1
pin vss m3 {*}[column_top $column_x vss] 2
pin ibias m3 {*}[column_top $column_x ibias] 3
pin vmid m3 {*}[column_top $column_x vmid] 4
pin vmid_sense m3 {*}[column_top $column_x vmid_sense] 5
foreach net {tap mirror tail} {
    net_label $net m3 {*}[column_top $column_x $net]
}

finish_cell
