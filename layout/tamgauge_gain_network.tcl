# SIZES
set feedback_gen sky130_fd_pr__res_xhigh_po_0p69
set feedback_w 0.69
set feedback_l 317.0
set feedback_pitch 2.0
set output_gen sky130_fd_pr__res_xhigh_po_0p35
set output_w 0.35
set output_l 135.6
set output_pitch 1.6
set head_offset 1.0       ;# head contact beyond the body's end
set head_clearance 2.3    ;# head to the first track
set array_margin 2.5      ;# ring to the dummy at each end
set big_side 26.83        ;# Cf and C3, 3 by 3 units
set big_count 3
set c4_side 11.5
set balance_side 15.5

set top tamgauge_gain_network
set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here gain_network_order.tcl]

# LINKS
# Units of a chain that stand side by side join on a metal1 strap at their
# heads. Other links take a metal2 track, the first free one from the heads
# outward.
proc link_tracks {order side} {
    set position 0
    foreach unit $order {
        lassign $unit letter instance top_net bottom_net
        set net [expr {$side eq "top" ? $top_net : $bottom_net}]
        if {$letter ne "D"} {lappend places($net) $position}
        incr position
    }
    set spans {}
    foreach net [array names places] {
        if {[llength $places($net)] != 2} continue
        lassign [lsort -integer $places($net)] first last
        if {$last - $first > 1} {lappend spans [list $first $last $net]}
    }
    set ends {}
    set result {}
    foreach span [lsort -integer -index 0 $spans] {
        lassign $span first last net
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] >= $first} {incr track}
        if {$track == [llength $ends]} {lappend ends $last} else {lset ends $track $last}
        dict set result $net $track
    }
    return [list $result [llength $ends]]
}

# RESISTOR ARRAY
# Draws the units of one order between the bottom tracks (from y0 upward) and
# the top tracks, and returns the y of the ring's top side. Each port net has
# a track of its own, nearest the ring at the bottom and nearest the heads at
# the top, and every other net links two heads.
proc resistor_array {block order gen w l pitch x0 y0 bottom_ports top_ports} {
    global track_y track_pitch head_offset head_clearance array_margin unit_x heads
    lassign [link_tracks $order bottom] bottom_links bottom_count
    lassign [link_tracks $order top] top_links top_count

    set y [tracks $block.bottom $bottom_ports [expr {$y0 + 1.2}] 1]
    set link_y0 [expr {$y + $track_pitch}]
    dict for {net track} $bottom_links {
        set track_y($net.$block.bottom) [expr {$link_y0 + $track * $track_pitch}]
    }
    set y [expr {$link_y0 + ($bottom_count - 1) * $track_pitch}]
    set head_bottom [expr {$y + $head_clearance}]
    set yc [expr {$head_bottom + $l / 2.0 + $head_offset}]
    set head_top [expr {$yc + $l / 2.0 + $head_offset}]
    set y [tracks $block.top $top_ports [expr {$head_top + $head_clearance}] 1]
    set link_y0 [expr {$y + $track_pitch}]
    dict for {net track} $top_links {
        set track_y($net.$block.top) [expr {$link_y0 + $track * $track_pitch}]
    }
    set ring_y1 [expr {$link_y0 + ($top_count - 1) * $track_pitch + 1.2}]
    set heads($block) [list $head_bottom $head_top]

    set x [expr {$x0 + $array_margin}]
    set previous {}
    foreach unit $order {
        lassign $unit letter instance top_net bottom_net
        device $instance $gen $x $yc w $w l $l nx 1 guard 0
        lappend unit_x($block) $x
        if {$letter eq "D"} {
            vwire li $x $head_top $ring_y1
            vwire li $x $head_bottom $y0
        } else {
            foreach side {top bottom} net [list $top_net $bottom_net] head [list $head_top $head_bottom] {
                if {[info exists track_y($net.$block.$side)]} {
                    stub $net $block.$side $x $head
                } elseif {[dict exists $previous $side] && [dict get $previous $side] eq $net} {
                    hwire m1 $head [expr {$x - $pitch}] $x
                }
            }
        }
        set previous [dict create top $top_net bottom $bottom_net]
        set x [expr {$x + $pitch}]
    }
    return $ring_y1
}

# MIM ARRAY
# The generator leaves the bottom plates apart, so their gaps are filled with
# metal3, and each column's top plate takes a metal4 bar from 1 um inside the
# plate to bar_y. Returns the array's box.
proc mim_array {name side count x0 y0 bar_y} {
    set pitch_x [expr {$side + 3.06}]
    set pitch_y [expr {$side + 1.6}]
    set half_x [expr {($count * $pitch_x - 1.2) / 2.0}]
    set half_y [expr {($count * $pitch_y - 1.2) / 2.0}]
    set x1 [expr {$x0 + 2 * $half_x}]
    set y1 [expr {$y0 + 2 * $half_y}]
    device $name sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $half_x}] [expr {$y0 + $half_y}] \
        w $side l $side nx $count ny $count
    for {set index 0} {$index < $count - 1} {incr index} {
        set gx [expr {$x0 + $index * $pitch_x + $side + 1.86}]
        rect m3 $gx $y0 [expr {$gx + 1.2}] $y1
        set gy [expr {$y0 + $index * $pitch_y + $side + 0.4}]
        rect m3 $x0 $gy $x1 [expr {$gy + 1.2}]
    }
    set plate_y [expr {$bar_y > $y1 ? $y1 - 1.0 : $y0 + 1.0}]
    for {set column 0} {$column < $count} {incr column} {
        set cx [expr {$x0 + $column * $pitch_x + 0.395}]
        rect m4 $cx $plate_y [expr {$cx + $side - 0.39}] $bar_y
    }
    hwire m4 $bar_y [expr {$x0 + 0.395}] [expr {$x1 - 0.395}] 1.0
    return [list $x0 $y0 $x1 $y1]
}

# FEEDBACK ARRAY
# R1 and R2, fb1 along the top, vmid and v1 along the bottom.
set feedback_y1 [resistor_array feedback $feedback_order $feedback_gen $feedback_w $feedback_l \
    $feedback_pitch 0.0 0.0 {v1 vmid} {fb1}]
set feedback_x1 [expr {[lindex $unit_x(feedback) end] + $array_margin}]
box values 0 0 [um $feedback_x1] [um $feedback_y1]
sky130::subconn_guard_draw

# OUTPUT ARRAY
# R3 and R4 to the right, in a ring of their own joined to the feedback ring
# in local interconnect. Rings that share a side leave their contacts too
# close where one ring's side ends on the other. The vmid and out columns
# stand between the rings and the first dummy, the v1 column beyond the last.
set output_ring_x0 [expr {$feedback_x1 + 0.6}]
set vmid_x [expr {$output_ring_x0 + 1.5}]
set out_x [expr {$vmid_x + 1.2}]
set output_x0 [expr {$out_x + 0.5}]
set output_y1 [resistor_array output $output_order $output_gen $output_w $output_l \
    $output_pitch $output_x0 0.0 {v1 out} {fb2}]
set v1_x [expr {[lindex $unit_x(output) end] + $array_margin}]
set output_x1 [expr {$v1_x + 1.5}]
box values [um $output_ring_x0] 0 [um $output_x1] [um $output_y1]
sky130::subconn_guard_draw
hwire li 0.0 $feedback_x1 $output_ring_x0 0.17

# OUTPUT ARM CAPACITORS
# C4 and C3 stand above the output array, their top plates dropping to the
# fb2 track. Their bottom plates reach the out and v1 columns on metal3.
set fb2_y $track_y(fb2.output.top)
set caps_x0 [expr {$output_x0 + 3.0}]
set caps_x1 [expr {$v1_x - 2.5}]
set big_width [expr {$big_count * ($big_side + 3.06) - 1.2}]
set row_y0 [expr {$output_y1 + 3.0}]
lassign [mim_array xc4 $c4_side 1 $caps_x0 $row_y0 $fb2_y] c4_x0 c4_y0 c4_x1 c4_y1
lassign [mim_array xc3 $big_side $big_count [expr {$caps_x1 - $big_width}] $row_y0 $fb2_y] \
    c3_x0 c3_y0 c3_x1 c3_y1
hwire m4 $fb2_y [expr {$c4_x0 + 0.395}] [expr {$c3_x1 - 0.395}] 1.0
set fb2_via_x [expr {[lindex $unit_x(output) 10] + $output_pitch / 2.0}]
via3 $fb2_via_x $fb2_y
via2 $fb2_via_x $fb2_y
reach fb2.output.top $fb2_via_x
set out_y [expr {($c4_y0 + $c4_y1) / 2.0}]
hwire m3 $out_y $out_x [expr {$c4_x0 + 1.0}] 0.4
lappend column_ys(out) $out_y
hwire m3 [expr {($c3_y0 + $c3_y1) / 2.0}] [expr {$c3_x1 - 1.0}] $v1_x 0.4
lappend column_ys(v1) [expr {($c3_y0 + $c3_y1) / 2.0}]

# FEED-FORWARD AND BALANCE CAPACITORS
# xcbal and Cf stand above C4 and C3, top-aligned, their top plates joined by
# a bar above them that meets fb1 from the feedback array's top track.
set row_y0 [expr {$c3_y1 + 4.0}]
set big_height [expr {$big_count * ($big_side + 1.6) - 1.2}]
set bar_y [expr {$row_y0 + $big_height + 2.1}]
set balance_y0 [expr {$row_y0 + $big_height - ($balance_side + 0.4)}]
lassign [mim_array xcbal $balance_side 1 $caps_x0 $balance_y0 $bar_y] cb_x0 cb_y0 cb_x1 cb_y1
lassign [mim_array xcf $big_side $big_count [expr {$caps_x1 - $big_width}] $row_y0 $bar_y] \
    cf_x0 cf_y0 cf_x1 cf_y1
set fb1_y $track_y(fb1.feedback.top)
set fb1_x [expr {$feedback_x1 - 1.0}]
reach fb1.feedback.top $fb1_x
via2 $fb1_x $fb1_y
via3 $fb1_x $fb1_y
vwire m4 $fb1_x [expr {min($fb1_y, $bar_y) - 0.5}] [expr {max($fb1_y, $bar_y) + 0.5}] 1.0
hwire m4 $bar_y $fb1_x [expr {$cf_x1 - 0.395}] 1.0
set vmid_y [expr {($cb_y0 + $cb_y1) / 2.0}]
hwire m3 $vmid_y $vmid_x [expr {$cb_x0 + 1.0}] 0.4
lappend column_ys(vmid) $vmid_y
hwire m3 [expr {($cf_y0 + $cf_y1) / 2.0}] [expr {$cf_x1 - 1.0}] $v1_x 0.4
lappend column_ys(v1) [expr {($cf_y0 + $cf_y1) / 2.0}]

# TRACKS AND COLUMNS
join_tracks [dict create vmid $vmid_x out $out_x v1 $v1_x]

# PORTS
set column_x [dict create vmid $vmid_x out $out_x v1 $v1_x]
pin v1 m3 {*}[column_top $column_x v1] 1
pin fb1 m2 $fb1_x $fb1_y 2
pin vmid m3 {*}[column_top $column_x vmid] 3
pin fb2 m2 $fb2_via_x $fb2_y 4
pin out m3 {*}[column_top $column_x out] 5
pin vss m1 [lindex $unit_x(feedback) 0] [lindex $heads(feedback) 1] 6

finish_cell
