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
set switch_w 12.0         ;# each of the divider switch's two halves
set switch_l 4.0
set cap_side 30.0

# PLACEMENT
# In the divider T is a unit of the upper half and B of the lower, D a dummy.
# Both halves have their centroid in the middle of the stack. In the rows, A
# and B are the two sides of a matched pair and D a dummy.
set div_pattern {D T B B T T B B T D}
set tail_pattern {D A A B A A D}
set pair_pattern {D A B B A D}
set load_pattern {D A B B A B A A B D}
set column_pitch 1.2
set columns {vss vdd supply ibias tail mirror tap vmid vmid_sense}

set top tamgauge_midrail
source [file join [file dirname [info script]] draw.tcl]

# Joins the ends of two resistors at x on metal1, through a vertical metal2
# track at track_x where one is given.
proc join_ends {x ya yb {track_x ""}} {
    if {$track_x eq ""} {
        vwire m1 $x $ya $yb
        return
    }
    foreach y [list $ya $yb] {
        hwire m1 $y $x $track_x
        via1 $track_x $y
    }
    vwire m2 $track_x [expr {$ya - 0.22}] [expr {$yb + 0.22}]
}

# A resistor end taken on metal1 to its column.
proc column_end {net x y} {
    global column_x column_ys
    set cx [dict get $column_x $net]
    hwire m1 $y $cx $x
    via1 $cx $y
    via2 $cx $y
    lappend column_ys($net) $y
}

# CHANNEL
# The columns stand at the left edge, over the divider's near end.
set column_x [dict create]
set x 1.2
foreach net $columns {
    dict set column_x $net $x
    set x [expr {$x + $column_pitch}]
}
set channel_x1 [expr {$x - $column_pitch + 0.2}]

# DIVIDER
# The units lie across the bottom of the cell. Each half is a chain joined
# alternately at the far and the near end, so that both of its ends lie at
# the near end, beside the columns.
set div_end [expr {$div_l / 2.0 + 1.0}]
set div_near [expr {$channel_x1 + 3.2}]
set div_xc [expr {$div_near + $div_end}]
set div_far [expr {$div_xc + $div_end}]
set near_track [expr {$div_near - 1.6}]
set far_track [expr {$div_far + 1.6}]
set y 1.5
set position 0
foreach letter $div_pattern {
    turned_device xr[string tolower $letter]$position sky130_fd_pr__res_xhigh_po_0p69 $div_xc $y \
        w $div_w l $div_l nx 1 guard 0
    lappend div_y($letter) $y
    incr position
    set y [expr {$y + $div_pitch}]
}
set div_top [expr {$y - $div_pitch}]

lassign $div_y(T) t1 t2 t3 t4
column_end supply $div_near $t1
join_ends $div_far $t1 $t2 $far_track
join_ends $div_near $t2 $t3
join_ends $div_far $t3 $t4 $far_track
column_end tap $div_near $t4

lassign $div_y(B) b1 b2 b3 b4
column_end tap $div_near $b1
join_ends $div_far $b1 $b2
join_ends $div_near $b2 $b3 $near_track
join_ends $div_far $b3 $b4
column_end vss $div_near $b4

# Each dummy is shorted end to end by metal1 over its body. The upper strap
# also takes the capacitors' bottom plates.
foreach y $div_y(D) {
    hwire m1 $y $div_near $div_far
    column_end vss $div_near $y
}

# ROWS
# The tail mirror, the pair and the load mirror stand side by side over the
# divider, each in a ring of its own, and the divider's switch shares the
# load's n-well. Sources and drains reach a shared field of tracks under the
# rings, gates a field over them.
set field_y0 [expr {$div_top + 2.4}]
set y [tracks field {vss tail ibias mirror vmid vdd supply} $field_y0 1]
set ring_y0 [expr {$y + 1.2}]
set device_y0 [expr {$ring_y0 + 1.5}]

set tail_yc [expr {$device_y0 + $tail_w / 2.0}]
set tail_ring_y1 [expr {$tail_yc + $tail_w / 2.0 + 1.5}]
set pair_yc [expr {$device_y0 + $pair_w / 2.0}]
set pair_ring_y1 [expr {$pair_yc + $pair_w / 2.0 + 1.5}]
set load_yc [expr {$device_y0 + $load_w / 2.0}]
set switch_yc [expr {$device_y0 + $switch_w / 2.0}]
set load_ring_y1 [expr {max($load_yc + $load_w / 2.0, $switch_yc + $switch_w / 2.0) + 1.5}]
set field_top [tracks field.top {ibias tap vmid_sense mirror pd} \
    [expr {max($tail_ring_y1, $pair_ring_y1, $load_ring_y1) + 1.2}] 1]

set ring_x0 [expr {$channel_x1 + 2.2}]
set x [mos_row field n sky130_fd_pr__nfet_01v8 $tail_w $tail_l $tail_pattern \
    {A {ibias tail vss} B {ibias ibias vss}} {A xtail B xdiode D xtaildummy} \
    [expr {$ring_x0 + 1.5 + $tail_l / 2.0}] $tail_yc [expr {$tail_l + 2.0}] $tail_ring_y1 vss]
set ring_x1 [expr {$x + $tail_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $ring_y0] [um $ring_x1] [um $tail_ring_y1]
sky130::subconn_guard_draw

set ring_x0 [expr {$ring_x1 + 3.0}]
set x [mos_row field n sky130_fd_pr__nfet_01v8_lvt $pair_w $pair_l $pair_pattern \
    {A {tap mirror tail} B {vmid_sense vmid tail}} {A xinp B xinn D xpairdummy} \
    [expr {$ring_x0 + 1.5 + $pair_l / 2.0}] $pair_yc [expr {$pair_l + 2.0}] $pair_ring_y1 vss]
set ring_x1 [expr {$x + $pair_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $ring_y0] [um $ring_x1] [um $pair_ring_y1]
sky130::subconn_guard_draw

set ring_x0 [expr {$ring_x1 + 3.0}]
set x [mos_row field p sky130_fd_pr__pfet_01v8_lvt $load_w $load_l $load_pattern \
    {A {mirror mirror vdd} B {mirror vmid vdd}} {A xloaddiode B xloadout D xloaddummy} \
    [expr {$ring_x0 + 1.5 + $load_l / 2.0}] $load_yc [expr {$load_l + 2.0}] $load_ring_y1 vdd]
set switch_pitch [expr {$switch_l + 2.0}]
set switch_x0 [expr {$x + $load_l / 2.0 + 2.0 + $switch_l / 2.0}]
tap_strip p [expr {$x + $load_l / 2.0 + 1.0}] [expr {$load_yc - $load_w / 2.0}] \
    [expr {$load_yc + $load_w / 2.0}] $load_ring_y1
set x [mos_row field p sky130_fd_pr__pfet_01v8 $switch_w $switch_l {A A} \
    {A {pd supply vdd}} {A xswitch} $switch_x0 $switch_yc $switch_pitch $load_ring_y1 vdd]
set ring_x1 [expr {$x + $switch_l / 2.0 + 1.5}]
box values [um $ring_x0] [um $ring_y0] [um $ring_x1] [um $load_ring_y1]
sky130::nwell_draw

# CAPACITORS
# The tap's capacitor and the output's stand beside the load over the
# divider. Each bottom plate drops on metal3 to the upper dummy's strap; each
# top plate rises on metal4 above its unit to a metal2 wire to its column.
set cap_half_x 15.93
set cap_half_y 15.2
set cap_yc [expr {$div_top + 2.5 + $cap_half_y}]
set tap_cap_x [expr {$ring_x1 + 3.5 + $cap_half_x}]
set mid_cap_x [expr {$tap_cap_x + 2.0 * $cap_half_x + 3.0}]
device xctap sky130_fd_pr__cap_mim_m3_1 $tap_cap_x $cap_yc w $cap_side l $cap_side nx 1 ny 1
device xcmid sky130_fd_pr__cap_mim_m3_1 $mid_cap_x $cap_yc w $cap_side l $cap_side nx 1 ny 1

foreach cx [list $tap_cap_x $mid_cap_x] {
    set tab_x [expr {$cx + 12.5}]
    vwire m3 $tab_x [expr {$div_top - 0.25}] [expr {$cap_yc - $cap_half_y + 0.1}] 1.0
    via2 $tab_x $div_top
    via1 $tab_x $div_top
}

set cap_wire_y(tap) [expr {max($field_top, $cap_yc + $cap_half_y) + 2.3}]
set cap_wire_y(vmid) [expr {$cap_wire_y(tap) + 1.2}]
set cap_drop_x(tap) [expr {$tap_cap_x - 13.5}]
set cap_drop_x(vmid) [expr {$mid_cap_x - 13.5}]
foreach net {tap vmid} {
    set dx $cap_drop_x($net)
    set wy $cap_wire_y($net)
    set cx [dict get $column_x $net]
    rect m4 [expr {$dx - 0.5}] [expr {$cap_yc + 13.5}] [expr {$dx + 0.5}] [expr {$wy + 0.3}]
    via3 $dx $wy
    via2 $dx $wy
    hwire m2 $wy $cx [expr {$dx + 0.22}]
    via2 $cx $wy
    lappend column_ys($net) $wy
}

# TRACKS AND COLUMNS
join_tracks $column_x

# PORTS AND LABELS
pin vdd m3 {*}[column_top $column_x vdd] 1
pin vss m3 {*}[column_top $column_x vss] 2
pin ibias m3 {*}[column_top $column_x ibias] 3
pin vmid m3 {*}[column_top $column_x vmid] 4
pin vmid_sense m3 {*}[column_top $column_x vmid_sense] 5
pin pd m2 $track_x0(pd.field.top) $track_y(pd.field.top) 6
foreach net {tap mirror tail supply} {
    tag $net m3 {*}[column_top $column_x $net]
}

finish_cell
