# ------------------------------------------------------------------
# roof.tcl   MIM capacitor columns over the transistor rows
# ------------------------------------------------------------------

# The capacitors stand in columns over the rows, whose hook-up stays on
# metal1 and metal2. The units of one column share their metal3 bottom
# plate, and their metal4 top plates are strapped together. Above the
# columns a channel carries one wire per net, metal3 for bottom plates
# and metal4 for top plates, to the net's trunk. Coordinates are local
# to the roof: x = 0 at the left of the first column, y = 0 at the top
# edge of the MIM layer.

namespace eval roof {
    # spacings, internal units
    variable gap
    array set gap {
        column    240
        unit      180
        first     360
        wire      180
        margin     80
    }

    # wire and strap half widths
    variable half
    array set half {
        wire       40
        strap      40
        top       100
    }
}

# Geometry of one generated capacitor cell, read back from its .mag
proc roof::cell {name size} {
    set w [format %.2f [dict get $size w]]
    set l [format %.2f [dict get $size l]]
    set def [unit::generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] {w l}]
    set rects [unit::rects $def]
    return [dict create def $def \
        plate [geom::bounds [geom::layer_rects $rects metal3]] \
        mim [geom::bounds [geom::layer_rects $rects mimcap]] \
        top [geom::bounds [geom::layer_rects $rects mimcapcontact]] \
        bottom [geom::bounds [geom::layer_rects $rects via3]]]
}

# Every unit of every capacitor, as {device nets names cell}
proc roof::capacitors {sizes devices} {
    set caps {}
    foreach device $devices {
        if {[topology::kind $device] ne "mim"} { error "layout: roof holds $device, not a MIM capacitor" }
        set size [dict get $sizes $device]
        set names [kiln::unit_names $device $size]
        set cell [cell [lindex $names 0] $size]
        foreach name [lrange $names 1 end] {
            set other [cell $name $size]
            if {[dict get $other def] ne [dict get $cell def]} {
                error "layout: units of $device were drawn as different cells"
            }
        }
        lappend caps [list $device [topology::nets $device] $names $cell]
    }
    return $caps
}

# Columns of at most per units each, left to right in the order given
proc roof::arrange {caps per} {
    variable gap
    variable half
    set x 0
    set cells {}
    set shapes {}
    set straps {}
    set bottom 0
    foreach cap $caps {
        lassign $cap device nets names cell
        lassign $nets top_net bottom_net
        lassign [dict get $cell plate] px0 py0 px1 py1
        lassign [dict get $cell mim] cx0 cy0 cx1 cy1
        lassign [dict get $cell top] tx0 ty0 tx1 ty1
        lassign [dict get $cell bottom] bx0 by0 bx1 by1
        set count [llength $names]
        set columns [expr {($count + $per - 1) / $per}]
        set step [expr {$cy1 - $cy0 + $gap(unit)}]
        for {set c 0} {$c < $columns} {incr c} {
            set members [lrange $names [expr {$c * $count / $columns}] \
                [expr {($c + 1) * $count / $columns - 1}]]
            set dx [expr {$x - $px0}]
            set index 0
            foreach name $members {
                set dy [expr {-$cy1 - $index * $step}]
                lappend cells [list [dict get $cell def] $name $dx $dy]
                if {$index > 0} {
                    # shared bottom plate and strapped top plate
                    set above [expr {$dy + $step}]
                    lappend shapes [list m3 [expr {$px0 + $dx}] [expr {$py1 + $dy}] \
                        [expr {$px1 + $dx}] [expr {$py0 + $above}]]
                    set xc [expr {($tx0 + $tx1) / 2 + $dx}]
                    lappend shapes [list m4 [expr {$xc - $half(top)}] [expr {$ty1 + $dy - 10}] \
                        [expr {$xc + $half(top)}] [expr {$ty0 + $above + 10}]]
                }
                set bottom [expr {min($bottom, $py0 + $dy)}]
                incr index
            }
            lappend straps [list $top_net m4 [expr {($tx0 + $tx1) / 2 + $dx}] [expr {$ty1 - $cy1 - 10}]]
            lappend straps [list $bottom_net m3 [expr {($bx0 + $bx1) / 2 + $dx}] [expr {$py1 - $cy1}]]
            set x [expr {$x + $px1 - $px0 + $gap(column)}]
        }
    }
    set width [expr {$x - $gap(column)}]

    # Channel slots, metal3 wires first. Within one layer the net whose
    # straps reach least far right takes the lowest wire, so that no
    # strap crosses a wire of its own layer.
    set reach [dict create]
    set layer_of [dict create]
    foreach strap $straps {
        lassign $strap net layer x y
        if {[dict exists $layer_of $net] && [dict get $layer_of $net] ne $layer} {
            error "layout: net $net is a top plate and a bottom plate in the roof"
        }
        dict set layer_of $net $layer
        if {![dict exists $reach $net] || $x > [dict get $reach $net]} { dict set reach $net $x }
    }
    set wires [dict create]
    set slot 0
    foreach layer {m3 m4} {
        set nets {}
        dict for {net x} $reach {
            if {[dict get $layer_of $net] eq $layer} { lappend nets [list $net $x] }
        }
        foreach pair [lsort -integer -index 1 $nets] {
            lassign $pair net x
            dict set wires $net [list $layer [expr {$gap(first) + $slot * $gap(wire)}] $x]
            incr slot
        }
    }

    # the straps must leave their own layer's lower wires behind
    dict for {net wire} $wires {
        lassign $wire layer y x_end
        dict for {other wire2} $wires {
            lassign $wire2 layer2 y2 x_end2
            if {$layer2 ne $layer || $y2 >= $y} { continue }
            foreach strap $straps {
                lassign $strap strap_net strap_layer x
                if {$strap_net eq $net && $x <= $x_end2 + 2 * $half(strap) + 60} {
                    error "layout: the roof strap of $net crosses the wire of $other"
                }
            }
        }
    }

    foreach strap $straps {
        lassign $strap net layer x y
        set h [expr {$layer eq "m4" ? $half(top) : $half(strap)}]
        lassign [dict get $wires $net] wire_layer y_wire
        lappend shapes [list $layer [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y_wire + $half(wire)}]]
    }
    set height [expr {$gap(first) + ($slot - 1) * $gap(wire) + $half(wire) + $gap(margin)}]
    return [dict create cells $cells shapes $shapes wires $wires \
        bounds [list 0 $bottom $width $height]]
}

# Arrangements worth trying, one for each column height
proc roof::options {caps} {
    set most 1
    foreach cap $caps { set most [expr {max($most, [llength [lindex $cap 2]])}] }
    set options {}
    for {set per 1} {$per <= $most} {incr per} {
        lappend options [arrange $caps $per]
    }
    return $options
}

# Wires of the channel from the straps to the trunks, in roof
# coordinates, with the via stack onto each metal2 trunk
proc roof::wiring {roof x_trunk} {
    variable half
    set shapes {}
    dict for {net wire} [dict get $roof wires] {
        lassign $wire layer y x_end
        if {![dict exists $x_trunk $net]} { error "layout: roof net $net has no trunk" }
        set x [dict get $x_trunk $net]
        set h [expr {$layer eq "m4" ? $half(top) : $half(strap)}]
        lappend shapes [geom::shape $layer [expr {$x - 80}] [expr {$y - $half(wire)}] \
            [expr {$x_end + $h}] [expr {$y + $half(wire)}]]
        lappend shapes {*}[geom::via2 $x $y h]
        if {$layer eq "m4"} {
            # the two vias alone leave too little metal3 (met3.6)
            lappend shapes {*}[geom::via3 $x $y] [geom::shape m3 [expr {$x - 60}] [expr {$y - 60}] \
                [expr {$x + 60}] [expr {$y + 60}]]
        }
    }
    return $shapes
}
