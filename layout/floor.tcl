# ------------------------------------------------------------------
# floor.tcl   rows, channels, trunks, roof, ring and pins
# ------------------------------------------------------------------

# Units stand in rows with their outlines bottom-aligned. Under each
# row a channel holds one metal1 track per net of that row, and each
# stub drops on metal2 to its own track. A row whose gates are reached
# from above gets a second channel over it. Nets that reach more than
# one channel, the ports and the nets of the roof get a metal2 trunk
# left of the rows. The MIM roof lies over rows and trunks. A p+ ring
# on VSS closes round everything, VDD and VSS run as metal2 rails
# along the top and bottom edges, and the signal pins end on metal1 at
# the left and right edges.

namespace eval floor {
    # spacings, internal units
    variable gap
    array set gap {
        outline   100
        cell      280
        channel    60
        row       100
        trunk     200
        ring      200
        rail      300
        tie      2000
        implant    30
    }

    # half widths of the supply trunks; other trunks are stub wide
    variable wide
    array set wide {
        VDD       100
        VSS       100
    }

    # the least room between two trunk edges
    variable trunk_space 72

    # aspect ratio beyond which an outline no longer counts as square
    variable squarest 1.5
}

proc floor::row_nets {row {key stubs}} {
    set nets {}
    foreach unit $row {
        foreach stub [dict get $unit $key] {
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

# Groups are {style units}. The named devices keep the first rows in
# their order; every other unit goes, tallest first, into the first row
# that has room for it, so that rows hold units of like height.
proc floor::rows {groups limit} {
    set rows {}
    set others {}
    foreach {style units} $groups {
        if {$style eq "devices"} {
            lappend rows {*}[wrap $units $limit]
        } else {
            lappend others {*}$units
        }
    }
    set heights {}
    set index 0
    foreach unit $others {
        lassign [dict get $unit outline] x0 y0 x1 y1
        lappend heights [list $index [expr {$y1 - $y0}]]
        incr index
    }
    set shelves {}
    foreach pair [lsort -integer -decreasing -index 1 $heights] {
        set unit [lindex $others [lindex $pair 0]]
        set placed 0
        for {set i 0} {$i < [llength $shelves]} {incr i} {
            set shelf [lindex $shelves $i]
            if {[width [concat $shelf [list $unit]]] <= $limit} {
                lset shelves $i [concat $shelf [list $unit]]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend shelves [list $unit] }
    }
    return [concat $rows $shelves]
}

proc floor::half {net} {
    upvar #0 ::geom::size geo
    variable wide
    return [expr {[info exists wide($net)] ? $wide($net) : $geo(stub)}]
}

# ==================================================================
# Placement
# ==================================================================

# Positions of everything in the rows, from the top at y = 0 down
proc floor::place {rows ports forced} {
    upvar #0 ::geom::size geo
    variable gap
    variable trunk_space

    set channels [dict create]
    foreach row $rows {
        foreach key {stubs ups} {
            foreach net [row_nets $row $key] { dict incr channels $net }
        }
    }
    set trunks {}
    foreach net $ports {
        if {![dict exists $channels $net]} { error "layout: port $net reaches no device" }
        lappend trunks $net
    }
    foreach net $forced {
        if {$net ni $trunks} { lappend trunks $net }
    }
    dict for {net count} $channels {
        if {$count > 1 && $net ni $trunks} { lappend trunks $net }
    }
    set x_trunk [dict create]
    set x 0
    set previous ""
    foreach net $trunks {
        if {$previous ne ""} {
            set x [expr {$x + [half $previous] + $trunk_space + [half $net]}]
        }
        dict set x_trunk $net $x
        set previous $net
    }
    set x_first [expr {-[half [lindex $trunks 0]]}]
    set x_left [expr {$x + [half $previous] + $gap(trunk)}]

    set y_top 0
    set placed {}
    set tracks {}
    set wiring {}
    set right $x_left
    foreach row $rows {
        set up_y [dict create]
        set ups [row_nets $row ups]
        if {[llength $ups]} {
            set y [expr {$y_top - $gap(channel) - $geo(track)}]
            foreach net $ups {
                dict set up_y $net $y
                incr y -$geo(track_pitch)
            }
            set y_top [expr {$y + $geo(track_pitch) - $geo(track) - $gap(channel)}]
        }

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
            set right [expr {max($right, $x + max($ox1, $cx1))}]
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
                dict lappend reach [list $net [dict get $track_y $net]] [expr {$x + $sx}]
                lappend wiring {*}[stub [expr {$x + $sx}] [expr {$y + $ytop}] [dict get $track_y $net]]
            }
            foreach stub [dict get $unit ups] {
                lassign $stub net sx ybottom
                dict lappend reach [list $net [dict get $up_y $net]] [expr {$x + $sx}]
                lappend wiring {*}[stub [expr {$x + $sx}] [expr {$y + $ybottom}] [dict get $up_y $net]]
            }
        }
        dict for {key xs} $reach {
            lassign $key net y
            lappend tracks [list $net $y $xs]
        }
    }
    set bottom [expr {$y_top + $gap(row)}]
    return [dict create trunks $trunks x_trunk $x_trunk placed $placed tracks $tracks \
        wiring $wiring bounds [list $x_first $bottom $right 0]]
}

# A metal2 stub between a unit and its track, with the via1 onto it
proc floor::stub {x y_unit y} {
    upvar #0 ::geom::size geo
    set s $geo(stub)
    set pad [expr {$y_unit > $y ? -32 : 32}]
    return [concat [list [geom::shape m2 [expr {$x - $s}] [expr {$y + $pad}] [expr {$x + $s}] $y_unit]] \
        [geom::via1 $x $y h]]
}

# The roof over the rows, its channel ending at y = 0 and its first
# column at the left edge of the trunks
proc floor::lay_roof {roof places} {
    lassign [dict get $roof bounds] rx0 ry0 rx1 ry1
    lassign [dict get $places bounds] x0 y0 x1 y1
    return [list [expr {$x0 - $rx0}] [expr {-$ry1}]]
}

# Boundary of one candidate: the ring closes round the interior, and
# each rail lies over one side of the ring. The ring keeps its p+
# implant, which Magic grows 0.125 um past the tap, inside the rails'
# ends and the pins' edges.
proc floor::outline {places roof} {
    variable gap
    set tap $unit::ring(tap)
    lassign [lay_roof $roof $places] dx dy
    lassign [dict get $roof bounds] rx0 ry0 rx1 ry1
    lassign [geom::bounds [list [dict get $places bounds] \
        [list [expr {$rx0 + $dx}] [expr {$ry0 + $dy}] [expr {$rx1 + $dx}] [expr {$ry1 + $dy}]]]] \
        x0 y0 x1 y1
    set across [expr {$gap(ring) + $tap / 2 + $gap(rail) / 2}]
    set side [expr {$gap(ring) + $tap + $gap(implant)}]
    return [list [expr {$x0 - $side}] [expr {$y0 - $across}] [expr {$x1 + $side}] [expr {$y1 + $across}]]
}

# The candidate of least area, an outline less square than squarest
# counted larger by the excess of its aspect ratio. A unit that cannot
# wrap, such as a long matched row, can leave no near-square outline
# worth its area.
proc floor::choose {groups ports roofs widest} {
    variable squarest
    set forced [dict keys [dict get [lindex $roofs 0] wires]]
    set best {}
    foreach roof $roofs {
        lassign [dict get $roof bounds] rx0 ry0 rx1 ry1
        set limits [list $widest]
        for {set limit $widest} {$limit < 4 * ($rx1 - $rx0)} {incr limit 2000} {
            lappend limits $limit
        }
        foreach limit $limits {
            set places [place [rows $groups $limit] $ports $forced]
            lassign [outline $places $roof] x0 y0 x1 y1
            set width [expr {$x1 - $x0}]
            set height [expr {$y1 - $y0}]
            set aspect [expr {double(max($width, $height)) / min($width, $height)}]
            set area [expr {double($width) * $height}]
            set cost [expr {$area * max(1.0, $aspect / $squarest)}]
            if {$best eq "" || $cost < [lindex $best 0]} {
                set best [list $cost $places $roof]
            }
        }
    }
    return [lrange $best 1 2]
}

# ==================================================================
# Drawing
# ==================================================================

proc floor::build {groups ports pins roofs widest} {
    upvar #0 ::geom::size geo
    variable gap
    lassign [choose $groups $ports $roofs $widest] places roof
    lassign [outline $places $roof] bx0 by0 bx1 by1
    lassign [dict get $roof bounds] rx0 ry0 rx1 ry1
    lassign [dict get $places bounds] px0 py0 px1 py1
    puts [format "floor: outline %.2f x %.2f um, rows %.2f x %.2f um, roof %.2f x %.2f um" \
        [expr {($bx1 - $bx0) / 200.0}] [expr {($by1 - $by0) / 200.0}] \
        [expr {($px1 - $px0) / 200.0}] [expr {($py1 - $py0) / 200.0}] \
        [expr {($rx1 - $rx0) / 200.0}] [expr {($ry1 - $ry0) / 200.0}]]
    set x_trunk [dict get $places x_trunk]
    lassign [lay_roof $roof $places] dx dy
    set wiring [dict get $places wiring]

    # units
    foreach item [dict get $places placed] {
        lassign $item unit x y
        foreach cell [dict get $unit cells] {
            lassign $cell def name cx cy
            getcell $def child 0 0 parent [expr {$x + $cx}] [expr {$y + $cy}]
            identify $name
            select clear
        }
        foreach shape [dict get $unit shapes] {
            lassign $shape layer x0 y0 x1 y1
            lappend wiring [list $layer [expr {$x0 + $x}] [expr {$y0 + $y}] \
                [expr {$x1 + $x}] [expr {$y1 + $y}]]
        }
    }

    # roof
    foreach cell [dict get $roof cells] {
        lassign $cell def name cx cy
        getcell $def child 0 0 parent [expr {$cx + $dx}] [expr {$cy + $dy}]
        identify $name
        select clear
    }
    set local [dict create]
    dict for {net x} $x_trunk { dict set local $net [expr {$x - $dx}] }
    foreach shape [concat [dict get $roof shapes] [roof::wiring $roof $local]] {
        lassign $shape layer x0 y0 x1 y1
        lappend wiring [list $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] \
            [expr {$x1 + $dx}] [expr {$y1 + $dy}]]
    }

    # tracks, each port's first one run out to its edge as the pin
    set spans [dict create]
    set pin_y [dict create]
    foreach track [dict get $places tracks] {
        lassign $track net y xs
        set xs [lsort -integer $xs]
        set x0 [lindex $xs 0]
        set x1 [lindex $xs end]
        if {[dict exists $x_trunk $net]} {
            set x0 [dict get $x_trunk $net]
            dict lappend spans $net $y
            lappend wiring {*}[geom::via1 $x0 $y h]
        }
        if {[dict exists $pins $net] && ![dict exists $pin_y $net]} {
            dict set pin_y $net $y
            if {[dict get $pins $net] eq "left"} { set x0 $bx0 } else { set x1 $bx1 }
        }
        lappend wiring [geom::shape m1 [expr {max($bx0, $x0 - $geo(via_reach))}] [expr {$y - $geo(track)}] \
            [expr {min($bx1, $x1 + $geo(via_reach))}] [expr {$y + $geo(track)}]]
    }
    dict for {net wire} [dict get $roof wires] {
        dict lappend spans $net [expr {[lindex $wire 1] + $dy}]
    }

    # trunks, the supply ones into their rails
    set rail_half [expr {$gap(rail) / 2}]
    set y_vdd [expr {$by1 - $rail_half}]
    set y_vss [expr {$by0 + $rail_half}]
    dict for {net x} $x_trunk {
        set ys [lsort -integer [dict get $spans $net]]
        set y0 [expr {[lindex $ys 0] - $geo(stub) - 4}]
        set y1 [expr {max([lindex $ys end] + $geo(stub) + 4, $y0 + 200)}]
        if {$net eq "VDD"} { set y1 $y_vdd }
        if {$net eq "VSS"} { set y0 $y_vss }
        set h [half $net]
        lappend wiring [geom::shape m2 [expr {$x - $h}] $y0 [expr {$x + $h}] $y1]
    }

    # ring on VSS, tied along the bottom under the VSS rail
    set tap $unit::ring(tap)
    set ix0 [expr {$bx0 + $tap + $gap(implant)}]
    set ix1 [expr {$bx1 - $tap - $gap(implant)}]
    set iy0 [expr {$y_vss + $tap / 2}]
    set iy1 [expr {$y_vdd - $tap / 2}]
    lappend wiring {*}[unit::ring_shapes psd psc $ix0 $iy0 $ix1 $iy1 bottom]
    for {set x [expr {$ix0 + $gap(tie) / 2}]} {$x < $ix1 - 200} {incr x $gap(tie)} {
        lappend wiring {*}[geom::via1 $x $y_vss h]
    }

    # rails
    lappend wiring [geom::shape m2 $bx0 [expr {$by1 - $gap(rail)}] $bx1 $by1]
    lappend wiring [geom::shape m2 $bx0 $by0 $bx1 [expr {$by0 + $gap(rail)}]]
    geom::draw $wiring

    # ports: rails and edge pins
    set index 1
    foreach net $ports {
        switch -- $net {
            VDD { geom::pin VDD metal2 $bx0 [expr {$by1 - $gap(rail)}] $bx1 $by1 $index }
            VSS { geom::pin VSS metal2 $bx0 $by0 $bx1 [expr {$by0 + $gap(rail)}] $index }
            default {
                if {![dict exists $pin_y $net]} { error "layout: port $net has no track for its pin" }
                set y [dict get $pin_y $net]
                if {[dict get $pins $net] eq "left"} {
                    set x0 $bx0
                    set x1 [expr {$bx0 + 2 * $geo(via_reach)}]
                } else {
                    set x0 [expr {$bx1 - 2 * $geo(via_reach)}]
                    set x1 $bx1
                }
                geom::pin $net metal1 $x0 [expr {$y - $geo(track)}] $x1 [expr {$y + $geo(track)}] $index
            }
        }
        incr index
    }
    return [list $bx0 $by0 $bx1 $by1]
}
