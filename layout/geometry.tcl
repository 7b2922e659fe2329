# ------------------------------------------------------------------
# geometry.tcl   shapes, vias and saved-cell reading for the layout
# ------------------------------------------------------------------

# Coordinates are Magic internal units of 5 nm. A shape is a list
# {layer x0 y0 x1 y1} with x0 <= x1 and y0 <= y1.

namespace eval geom {
    # half widths of cuts and wires, pitches, how far a track runs past
    # its end vias, and the least metal2 spacing (rule m2.2), internal units
    variable size
    array set size {
        via1        26
        via2        28
        via3        32
        stub        34
        track       30
        pitch       140
        track_pitch 100
        via_reach   80
        m2_space    28
    }
}

proc geom::internal {microns} {
    return [expr {round($microns * 200.0)}]
}

proc geom::shape {layer x0 y0 x1 y1} {
    return [list $layer [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc geom::bounds {rects} {
    if {[llength $rects] == 0} { error "geom: bounds of nothing" }
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]
        set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]
        set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc geom::shape_bounds {shapes} {
    set rects {}
    foreach shape $shapes { lappend rects [lrange $shape 1 4] }
    return [bounds $rects]
}

# ==================================================================
# Vias
# ==================================================================

# Each via carries its own metal, with the one-direction enclosure
# along dir (v or h), so it is legal wherever its pads fit.
proc geom::pad {layer x y half long dir} {
    if {$dir eq "v"} {
        return [shape $layer [expr {$x - $half}] [expr {$y - $long}] \
            [expr {$x + $half}] [expr {$y + $long}]]
    }
    return [shape $layer [expr {$x - $long}] [expr {$y - $half}] \
        [expr {$x + $long}] [expr {$y + $half}]]
}

proc geom::via1 {x y {dir v}} {
    variable size
    set c $size(via1)
    return [list [pad m1 $x $y 32 56 $dir] [pad m2 $x $y 32 56 $dir] \
        [shape via1 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
}

proc geom::via2 {x y {dir v}} {
    variable size
    set c $size(via2)
    return [list [pad m2 $x $y 37 73 $dir] [pad m3 $x $y 34 34 $dir] \
        [shape via2 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
}

proc geom::via3 {x y} {
    variable size
    set c $size(via3)
    return [list [pad m3 $x $y 34 62 v] [pad m4 $x $y 37 37 v] \
        [shape via3 [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]]]
}

# ==================================================================
# Painting
# ==================================================================

# Metal and tap go down before the contacts and cuts so that no paint
# lands on one.
proc geom::draw {shapes} {
    foreach pass {metal cut} {
        foreach shape $shapes {
            lassign $shape layer x0 y0 x1 y1
            set cut [expr {[string match via* $layer] || $layer in {psc nsc}}]
            if {($pass eq "cut") != $cut} { continue }
            box values $x0 $y0 $x1 $y1
            paint $layer
        }
    }
}

proc geom::pin {text layer x0 y0 x1 y1 index} {
    box values $x0 $y0 $x1 $y1
    label $text c $layer
    port make $index
}

# ==================================================================
# Saved cells
# ==================================================================

# Rectangles of a .mag file as a dict layer -> list of {x0 y0 x1 y1}
# in internal units. Magic drops magscale when every coordinate is
# even, and the file is then in lambda (two internal units).
proc geom::read_mag {path} {
    if {![file readable $path]} { error "geom: cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set factor 2
    set layer ""
    set rects [dict create]
    foreach line [split $text \n] {
        if {[regexp {^magscale\s+(\d+)\s+(\d+)} $line -> a b]} {
            set factor [expr {2 * $a / $b}]
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $line -> a b c d]} {
            continue
        }
        if {$layer in {checkpaint labels properties}} { continue }
        dict lappend rects $layer [list [expr {$a * $factor}] [expr {$b * $factor}] \
            [expr {$c * $factor}] [expr {$d * $factor}]]
    }
    if {[dict size $rects] == 0} { error "geom: $path holds no geometry" }
    return $rects
}

proc geom::layer_rects {rects layer} {
    if {![dict exists $rects $layer]} { return {} }
    return [dict get $rects $layer]
}

# Union of the rectangles on any of layers that contain x and overlap
# y0..y1. A contact is listed apart from the metal around it.
proc geom::covering {rects layers x y0 y1} {
    set found {}
    foreach layer $layers {
        foreach rect [layer_rects $rects $layer] {
            lassign $rect a b c d
            if {$a <= $x && $x <= $c && $b <= $y1 && $d >= $y0} { lappend found $rect }
        }
    }
    if {[llength $found] == 0} { error "geom: no $layers at x $x between $y0 and $y1" }
    return [bounds $found]
}

# Rectangles of one layer merged by equal x span, sorted by x
proc geom::columns {rects layer} {
    set spans [dict create]
    foreach rect [layer_rects $rects $layer] {
        lassign $rect x0 y0 x1 y1
        set key "$x0 $x1"
        if {[dict exists $spans $key]} {
            lassign [dict get $spans $key] a b c d
            dict set spans $key [list $x0 [expr {min($b, $y0)}] $x1 [expr {max($d, $y1)}]]
        } else {
            dict set spans $key $rect
        }
    }
    return [lsort -integer -index 0 [dict values $spans]]
}

proc geom::all_bounds {rects {skip {}}} {
    set all {}
    dict for {layer list} $rects {
        if {$layer ni $skip} { lappend all {*}$list }
    }
    return [bounds $all]
}
