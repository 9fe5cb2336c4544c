# Drawing procedures shared by every block's layout script. Each script sets
# top and sources this file from the folder where Magic writes its GDS.

# With botc 0 the generator moves the diffusion down by half a gate contact.
set diff_shift(n) 0.155
set diff_shift(p) 0.18
set pad_li(n) 0.19
set pad_li(p) 0.235
set track_pitch 0.8

drc off
snap internal
units internal
load $top
box values 0 0 0 0

# SHAPES
proc um {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc hwire {layer y x0 x1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vwire {layer x y0 y1 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.22
    square m2 $x $y 0.22
    square via1 $x $y 0.16
}

proc via2 {x y} {
    square m2 $x $y 0.22
    square m3 $x $y 0.25
    square via2 $x $y 0.16
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square m4 $x $y 0.25
    square via3 $x $y 0.18
}

# Places a generated device with its cell origin at (x, y).
proc device {name gen x y args} {
    global top own_box
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    set def [instance list celldef $name]
    if {![info exists own_box($def)]} {
        load $def
        select top cell
        set own_box($def) [box values]
        load $top
    }
    select cell $name
    move to [expr {[um $x] + [lindex $own_box($def) 0]}] [expr {[um $y] + [lindex $own_box($def) 1]}]
    select clear
}

# Places a row of transistors of any size, left to right, with a tap strip in
# every gap. A unit is {name generator w l gate drain source}; a dummy has the
# gate "dummy", is shorted in local interconnect and tied to the ring.
proc unit_row {block type units x0 yc ring_y ring_net} {
    global diff_shift pad_li
    set previous {}
    foreach unit $units {
        lassign $unit name gen w l gate drain source
        if {$previous eq {}} {
            set x $x0
        } else {
            lassign $previous px pw pl
            set tap_x [expr {$px + $pl / 2.0 + 1.0}]
            set half [expr {min($w, $pw) / 2.0}]
            tap_strip $type $tap_x [expr {$yc - $half}] [expr {$yc + $half}] $ring_y
            set x [expr {$tap_x + 1.0 + $l / 2.0}]
        }
        device $name $gen $x [expr {$yc + $diff_shift($type)}] w $w l $l nf 1 guard 0 botc 0 topc 1
        set xs [expr {$x - $l / 2.0 - 0.145}]
        set xd [expr {$x + $l / 2.0 + 0.145}]
        set bottom [expr {$yc - $w / 2.0 + 0.1}]
        if {$gate eq "dummy"} {
            rect li [expr {$xs - 0.085}] [expr {$yc + $w / 2.0 - 0.3}] \
                [expr {$xd + 0.085}] [expr {$yc + $w / 2.0 + $pad_li($type) + 0.1}]
            vwire li $x [expr {$yc + $w / 2.0}] $ring_y
            stub $ring_net $block $xs $bottom
        } else {
            stub $gate $block.top $x [expr {$yc + $w / 2.0 + 0.3}]
            stub $drain $block $xd $bottom
            stub $source $block $xs $bottom
        }
        set previous [list $x $w $l]
    }
    return [lindex $previous 0]
}

# Places a generated device turned a quarter clockwise, centred on (x, y).
proc turned_device {name gen x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$gen $name {*}$args
    select cell $name
    clockwise 90
    lassign [select bbox] x0 y0 x1 y1
    move to [expr {[um $x] - ($x1 - $x0) / 2}] [expr {[um $y] - ($y1 - $y0) / 2}]
    select clear
}

# Labels an inner net on a drawn shape, so that it keeps its name through
# extraction.
proc tag {name layer x y} {
    square $layer $x $y 0.1
    label $name c $layer
}

# TRACKS
# Every stub lands on a horizontal metal2 track. Tracks of a net with a
# column run on to the channel on the right, where a metal3 column joins them.
proc stub {net track x y} {
    global track_y track_x0 track_x1 track_net
    set key "$net.$track"
    set ty $track_y($key)
    vwire m1 $x $y $ty
    via1 $x $ty
    if {![info exists track_x0($key)]} {
        set track_x0($key) $x
        set track_x1($key) $x
        set track_net($key) $net
    }
    set track_x0($key) [expr {min($track_x0($key), $x)}]
    set track_x1($key) [expr {max($track_x1($key), $x)}]
}

proc tracks {block nets y0 step} {
    global track_y track_pitch
    set y $y0
    foreach net $nets {
        set track_y($net.$block) $y
        set y [expr {$y + $step * $track_pitch}]
    }
    return [expr {$y - $step * $track_pitch}]
}

proc reach {key x} {
    global track_x0 track_x1
    set track_x0($key) [expr {min($track_x0($key), $x)}]
    set track_x1($key) [expr {max($track_x1($key), $x)}]
}

# A tap strip between every two units of a row keeps each diffusion within
# the 15 um of a tap that the latch-up rules ask; it is tied to the ring above.
proc tap_strip {type x y0 y1 ring_y} {
    if {$type eq "p"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    rect li [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $ring_y
    rect $diffusion [expr {$x - 0.085}] $y0 [expr {$x + 0.085}] $y1
    rect $contact [expr {$x - 0.085}] [expr {$y0 + 0.3}] [expr {$x + 0.085}] [expr {$y1 - 0.3}]
}

# ROWS OF TRANSISTORS
# nets maps each pattern letter to its gate, drain and source nets; a dummy
# takes the ring net for all three and is tied to the ring in local interconnect.
proc mos_row {block type gen w l pattern nets names x0 yc pitch ring_y ring_net} {
    global diff_shift pad_li
    set count(A) 0
    set count(B) 0
    set count(D) 0
    set x $x0
    foreach letter $pattern {
        set name [dict get $names $letter][string index abcd $count($letter)]
        incr count($letter)
        device $name $gen $x [expr {$yc + $diff_shift($type)}] w $w l $l nf 1 guard 0 botc 0 topc 1
        set xs [expr {$x - $l / 2.0 - 0.145}]
        set xd [expr {$x + $l / 2.0 + 0.145}]
        set bottom [expr {$yc - $w / 2.0 + 0.1}]
        set pad [expr {$yc + $w / 2.0 + 0.3}]
        if {$letter eq "D"} {
            rect li [expr {$xs - 0.085}] [expr {$yc + $w / 2.0 - 0.3}] \
                [expr {$xd + 0.085}] [expr {$yc + $w / 2.0 + $pad_li($type) + 0.1}]
            vwire li $x [expr {$yc + $w / 2.0}] $ring_y
            stub $ring_net $block $xs $bottom
        } else {
            lassign [dict get $nets $letter] gate drain source
            stub $gate $block.top $x $pad
            stub $drain $block $xd $bottom
            stub $source $block $xs $bottom
        }
        if {$x < $x0 + ([llength $pattern] - 1.5) * $pitch} {
            tap_strip $type [expr {$x + $pitch / 2.0}] [expr {$yc - $w / 2.0}] [expr {$yc + $w / 2.0}] $ring_y
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch}]
}

# Every track runs on metal2 over the span of its stubs. A track of a net
# with a column (a dict of net to x) is carried on to it and joins it by a
# via; each column then runs on metal3 over the tracks that reach it.
proc join_tracks {column_x} {
    global track_x0 track_x1 track_net track_y column_ys
    foreach key [array names track_x0] {
        set net $track_net($key)
        set ty $track_y($key)
        if {[dict exists $column_x $net]} {
            set cx [dict get $column_x $net]
            reach $key $cx
            via2 $cx $ty
            lappend column_ys($net) $ty
        }
        hwire m2 $ty [expr {$track_x0($key) - 0.22}] [expr {$track_x1($key) + 0.22}]
    }
    dict for {net cx} $column_x {
        set ys [lsort -real $column_ys($net)]
        vwire m3 $cx [lindex $ys 0] [lindex $ys end] 0.4
    }
}

# PORTS
proc pin {name layer x y index} {
    square $layer $x $y 0.1
    label $name c $layer
    port make $index
}

# The top end of a net's column.
proc column_top {column_x net} {
    global column_ys
    return [list [dict get $column_x $net] [lindex [lsort -real $column_ys($net)] end]]
}

# OUTPUT
# Prints the cell's size and every DRC error left, then writes the GDS.
proc finish_cell {} {
    global top
    select top cell
    set size [lmap value [box values] {expr {$value / 200.0}}]
    puts "$top bbox $size um"
    drc on
    drc check
    drc catchup
    foreach {why boxes} [drc listall why] {
        puts "drc: $why ([llength $boxes]) [lrange $boxes 0 2]"
    }
    gds write $top.gds
    quit -noprompt
}
