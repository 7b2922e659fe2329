# ------------------------------------------------------------------
# floor.tcl   rows, channels and trunks of the kiln_opamp layout
# ------------------------------------------------------------------

# Units stand in rows with their outlines bottom-aligned. Under each
# row a channel holds one metal2 track per net of that row, and each
# stub drops on metal3 to its own track. Nets that reach more than
# one channel, and every port, get a metal3 trunk left of the rows.

namespace eval floor {
    # spacings, internal units
    variable gap
    array set gap {
        outline   100
        cell      280
        channel    60
        row       300
        trunk     200
        pin       100
    }
}

proc floor::row_nets {row} {
    set nets {}
    foreach unit $row {
        foreach stub [dict get $unit stubs] {
            set net [lindex $stub 0]
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}

# Row width estimate, with the larger of the two spacings between units
proc floor::width {units} {
    variable gap
    set width [expr {-$gap(cell)}]
    foreach unit $units {
        lassign [dict get $unit outline] x0 y0 x1 y1
        incr width [expr {$x1 - $x0 + $gap(cell)}]
    }
    return $width
}

# Greedy split of units into rows no wider than limit
proc floor::wrap {units limit} {
    set rows {}
    set row {}
    foreach unit $units {
        if {[llength $row] && [width [concat $row [list $unit]]] > $limit} {
            lappend rows $row
            set row {}
        }
        lappend row $unit
    }
    if {[llength $row]} { lappend rows $row }
    return $rows
}

proc floor::build {rows ports} {
    upvar #0 ::geom::size geo
    variable gap

    # ==============================================================
    # Trunks
    # ==============================================================

    set channels [dict create]
    foreach row $rows {
        foreach net [row_nets $row] { dict incr channels $net }
    }
    set trunks {}
    foreach net $ports {
        if {![dict exists $channels $net]} { error "layout: port $net reaches no device" }
        lappend trunks $net
    }
    dict for {net count} $channels {
        if {$count > 1 && $net ni $trunks} { lappend trunks $net }
    }
    set x_trunk [dict create]
    set x 0
    foreach net $trunks {
        dict set x_trunk $net $x
        incr x $geo(pitch)
    }
    set x_left [expr {$x - $geo(pitch) + $geo(stub) + $gap(trunk)}]

    # ==============================================================
    # Placement, top row first
    # ==============================================================

    set y_top 0
    set placed {}
    set tracks {}
    set wiring {}
    foreach row $rows {
        set origins {}
        set edge {}
        foreach unit $row {
            lassign [dict get $unit outline] ox0 oy0 ox1 oy1
            lassign [dict get $unit cell] cx0 cy0 cx1 cy1
            if {[llength $edge] == 0} {
                set x [expr {$x_left - min($ox0, $cx0)}]
            } else {
                lassign $edge outline_edge cell_edge
                set x [expr {max($outline_edge + $gap(outline) - $ox0, \
                    $cell_edge + $gap(cell) - $cx0)}]
            }
            set edge [list [expr {$x + $ox1}] [expr {$x + $cx1}]]
            lappend origins $x
        }

        set height 0
        foreach unit $row {
            lassign [dict get $unit outline] ox0 oy0 ox1 oy1
            set height [expr {max($height, $oy1 - $oy0)}]
        }
        set base [expr {$y_top - $height}]
        set y [expr {$base - $gap(channel) - $geo(track)}]
        set track_y [dict create]
        foreach net [row_nets $row] {
            dict set track_y $net $y
            incr y -$geo(track_pitch)
        }
        set y_top [expr {$y + $geo(track_pitch) - $geo(track) - $gap(row)}]

        set reach [dict create]
        foreach unit $row x $origins {
            set y [expr {$base - [lindex [dict get $unit outline] 1]}]
            lappend placed [list $unit $x $y]
            foreach stub [dict get $unit stubs] {
                lassign $stub net sx ytop
                dict lappend reach $net [expr {$x + $sx}]
                lappend wiring {*}[stub [expr {$x + $sx}] [expr {$y + $ytop}] [dict get $track_y $net]]
            }
        }
        dict for {net xs} $reach {
            lappend tracks [list $net [dict get $track_y $net] $xs]
        }
    }

    # ==============================================================
    # Cells and hook-up
    # ==============================================================

    foreach item $placed {
        lassign $item unit x y
        foreach cell [dict get $unit cells] {
            lassign $cell def name dx dy
            getcell $def child 0 0 parent [expr {$x + $dx}] [expr {$y + $dy}]
            identify $name
            select clear
        }
        foreach shape [dict get $unit shapes] {
            lassign $shape layer x0 y0 x1 y1
            lappend wiring [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] \
                [expr {$x1 + $x}] [expr {$y1 + $y}]]
        }
    }

    # ==============================================================
    # Tracks, trunks and pins
    # ==============================================================

    set trunk_y [dict create]
    foreach track $tracks {
        lassign $track net y xs
        set xs [lsort -integer $xs]
        set x0 [lindex $xs 0]
        if {[dict exists $x_trunk $net]} {
            set x0 [dict get $x_trunk $net]
            dict lappend trunk_y $net $y
            lappend wiring [geom::shape via2 [expr {$x0 - $geo(via2)}] [expr {$y - $geo(via2)}] \
                [expr {$x0 + $geo(via2)}] [expr {$y + $geo(via2)}]]
        }
        lappend wiring [geom::shape m2 [expr {$x0 - $geo(via_reach)}] [expr {$y - $geo(track)}] \
            [expr {[lindex $xs end] + $geo(via_reach)}] [expr {$y + $geo(track)}]]
    }
    dict for {net x} $x_trunk {
        set ys [lsort -integer [dict get $trunk_y $net]]
        set y0 [expr {[lindex $ys 0] - $geo(stub) - 4}]
        set y1 [expr {max([lindex $ys end] + $geo(stub) + 4, $y0 + 200)}]
        if {$net in $ports} { set y1 0 }
        lappend wiring [geom::shape m3 [expr {$x - $geo(stub)}] $y0 [expr {$x + $geo(stub)}] $y1]
    }
    geom::draw $wiring

    set index 1
    foreach net $ports {
        set x [dict get $x_trunk $net]
        geom::pin $net metal3 [expr {$x - $geo(stub)}] [expr {-$gap(pin)}] [expr {$x + $geo(stub)}] 0 $index
        incr index
    }
}

# Metal3 from the unit down to its track, with the via2 onto it
proc floor::stub {x ytop y} {
    upvar #0 ::geom::size geo
    set s $geo(stub)
    set c $geo(via2)
    return [list \
        [geom::shape m3 [expr {$x - $s}] [expr {$y - $s - 4}] [expr {$x + $s}] $ytop] \
        [geom::shape via2 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
}
