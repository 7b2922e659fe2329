# ------------------------------------------------------------------
# units.tcl   drawn device units and their terminal hook-up
# ------------------------------------------------------------------

# A unit is one kit generator cell with the wiring that brings each
# terminal to a stub: a point from which a metal3 wire runs straight
# down to the net's track in the channel below the row. All unit
# coordinates are local to the cell origin.
#
#   name    instance id (the netlist name without its X)
#   def     generated cell
#   cell    cell outline, wells included
#   shapes  hook-up wiring
#   stubs   {net x ytop} for each terminal
#   outline cell, wiring and stubs together

namespace eval unit {
    variable saved {}
}

# ==================================================================
# Generator cells
# ==================================================================

# The generator clamps values it refuses and only prints a warning,
# so the cell's stored parameters are compared with the ones asked.
proc unit::generate {name model params checked} {
    magic::gencell sky130::$model $name {*}$params
    set def [instance list celldef $name]
    if {$def eq ""} { error "layout: generator $model made no cell for $name" }
    select cell $name
    delete
    select clear
    set stored [cellname list property $def parameters]
    foreach key $checked {
        set want [dict get $params $key]
        if {![dict exists $stored $key]} {
            error "layout: $name has no $key in its generated cell"
        }
        set got [dict get $stored $key]
        if {abs($got - $want) > 1e-6 * max(1.0, abs($want))} {
            error "layout: generator drew $name with $key $got, not $want"
        }
    }
    return $def
}

# Rectangles of a generated cell, read back from its saved .mag
proc unit::rects {def} {
    variable saved
    if {![dict exists $saved $def]} {
        load $def
        save $def
        load kiln_opamp
        dict set saved $def [geom::read_mag [file join [pwd] $def.mag]]
    }
    return [dict get $saved $def]
}

proc unit::finish {name def cell shapes stubs {keepout {}}} {
    upvar #0 ::geom::size geo
    set rects [list $cell [geom::shape_bounds $shapes] {*}$keepout]
    foreach stub $stubs {
        lassign $stub net x ytop
        lappend rects [list [expr {$x - $geo(stub)}] $ytop [expr {$x + $geo(stub)}] $ytop]
    }
    return [dict create name $name def $def cell $cell shapes $shapes \
        stubs $stubs outline [geom::bounds $rects]]
}

# Left contact column of the generator's guard ring and the metal1
# that its viagl option lays on it
proc unit::ring_column {rects contact} {
    set columns [geom::columns $rects $contact]
    set tall {}
    foreach column $columns {
        lassign $column x0 y0 x1 y1
        if {$y1 - $y0 > $x1 - $x0} { lappend tall $column }
    }
    if {[llength $tall] < 2} { error "layout: guard ring columns not found" }
    lassign [lindex $tall 0] x0 y0 x1 y1
    set x [expr {($x0 + $x1) / 2}]
    lassign [lindex $tall end] a b c d
    set right [expr {($a + $c) / 2}]
    lassign [geom::covering $rects {metal1 viali} $x $y0 $y1] m0 my0 m1 my1
    return [list $x $my0 $my1 $right]
}

# ==================================================================
# Transistors
# ==================================================================

# Gate contacts on top only. Below the cell the drain columns meet a
# metal2 bar and the source columns a metal1 bar further down, so
# the drain stub leaves to the left of the ring and the source stub
# to the right. The bulk is the guard ring.
proc unit::mos {name kind size nets} {
    upvar #0 ::geom::size geo
    lassign $nets drain gate source bulk
    set rail [dict get {nfet VSS pfet VDD} $kind]
    if {$bulk ne $rail} {
        error "layout: $name has its bulk on $bulk, its guard ring ties to $rail"
    }
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    set nf [dict get $size nf]
    set l [format %.2f [dict get $size l]]
    set w [format %.2f [expr {double([dict get $size w]) / $units / $nf}]]
    if {$nf > 1 && $l < 0.26} {
        error "layout: $name has $nf fingers at l $l, under 0.26 um the generator alternates gate contacts"
    }
    set model [dict get $topology::models $kind]
    set def [generate $name $model [list w $w l $l nf $nf m 1 guard 1 topc 1 botc 0 \
        viagl 100 viagr 0 viagt 0 viagb 0] {w l nf}]
    set rects [rects $def]
    set cell [geom::all_bounds $rects]
    set diffc [dict get {nfet ndiffc pfet pdiffc} $kind]
    set tap [dict get {nfet psubdiffcont pfet nsubdiffcont} $kind]

    # columns alternate drain, source, drain ... from the left
    set columns [geom::columns $rects $diffc]
    if {[llength $columns] != $nf + 1} {
        error "layout: $name shows [llength $columns] contact columns for $nf fingers"
    }
    set strips {}
    set top_of_strips -1000000000
    foreach column $columns {
        lassign $column x0 y0 x1 y1
        set strip [geom::covering $rects {metal1 viali} [expr {($x0 + $x1) / 2}] $y0 $y1]
        lappend strips $strip
        set top_of_strips [expr {max($top_of_strips, [lindex $strip 3])}]
    }

    set gates {}
    foreach contact [geom::layer_rects $rects polycont] {
        lassign $contact x0 y0 x1 y1
        lappend gates [geom::covering $rects {metal1 viali} [expr {($x0 + $x1) / 2}] $y0 $y1]
    }
    lassign [geom::bounds $gates] gx0 gy0 gx1 gy1
    if {[llength $gates] != $nf || $gy0 <= $top_of_strips} {
        error "layout: $name gate contacts are not in one row above the device"
    }

    lassign [ring_column $rects $tap] x_ring ring_y0 ring_y1 x_ring_right
    set pitch $geo(pitch)
    set y_drain [expr {[lindex $cell 1] - 120}]
    set y_source [expr {$y_drain - 160}]
    set y_gate [expr {$gy0 + 32}]
    set y_bulk [expr {$ring_y0 + 100}]
    set x_gate [expr {($gx0 + $gx1) / 2}]
    set x_drain [expr {$x_ring - $pitch}]
    set x_source [expr {$x_ring_right + $pitch}]
    if {$x_gate - $x_ring < $pitch || $x_source - $x_gate < $pitch} {
        error "layout: $name is too narrow for its gate stub"
    }
    set shapes {}

    # gate bar over the contact row
    lappend shapes [geom::shape m1 [expr {min($gx0, $x_gate - 60)}] $gy0 \
        [expr {max($gx1, $x_gate + 60)}] [expr {max($gy1, $gy0 + 64)}]]
    lappend shapes {*}[geom::stack12 $x_gate $y_gate h]

    # drain and source columns
    set drains {}
    set sources {}
    set index 0
    foreach strip $strips column $columns {
        lassign $strip sx0 sy0 sx1 sy1
        set x [expr {([lindex $column 0] + [lindex $column 2]) / 2}]
        if {$index % 2 == 0} {
            lappend drains $x
            lappend shapes [geom::shape m1 $sx0 [expr {$y_drain - 56}] $sx1 [expr {$sy0 + 20}]]
            lappend shapes {*}[geom::via1 $x $y_drain v]
        } else {
            lappend sources $x
            lappend shapes [geom::shape m1 $sx0 [expr {$y_source - 32}] $sx1 [expr {$sy0 + 20}]]
        }
        incr index
    }
    lappend shapes [geom::shape m2 [expr {min($x_drain - 80, [lindex $drains 0] - 60)}] \
        [expr {$y_drain - 37}] [expr {[lindex $drains end] + 60}] [expr {$y_drain + 37}]]
    lappend shapes {*}[geom::via2 $x_drain $y_drain h]

    # sources
    lappend shapes [geom::shape m1 [expr {[lindex $sources 0] - 23}] [expr {$y_source - 32}] \
        [expr {$x_source + 56}] [expr {$y_source + 32}]]
    lappend shapes {*}[geom::stack12 $x_source $y_source h]

    # guard ring
    lappend shapes {*}[geom::stack12 $x_ring $y_bulk v]

    set stubs [list \
        [list $gate $x_gate [expr {$y_gate + 34}]] \
        [list $drain $x_drain [expr {$y_drain + 34}]] \
        [list $source $x_source [expr {$y_source + 34}]] \
        [list $bulk $x_ring [expr {$y_bulk + 34}]]]
    return [finish $name $def $cell $shapes $stubs]
}

# ==================================================================
# Resistors
# ==================================================================

# The first end is the top contact, reached by a metal2 jog to a stub
# right of the ring; the second end drops from the bottom contact.
# The body is the guard ring on VSS.
proc unit::res {name size nets} {
    upvar #0 ::geom::size geo
    lassign $nets first second
    set model [dict get $size model]
    set l [format %.2f [dict get $size l]]
    set def [generate $name $model [list l $l guard 1 viagl 100 viagr 0 viagt 0 viagb 0] {l}]
    set rects [rects $def]
    set cell [geom::all_bounds $rects]

    set ends [lsort -integer -index 1 [geom::layer_rects $rects xpolycontact]]
    if {[llength $ends] != 2} { error "layout: $name shows [llength $ends] resistor ends" }
    set pads {}
    foreach end $ends {
        lassign $end x0 y0 x1 y1
        lappend pads [geom::covering $rects {metal1 viali} [expr {($x0 + $x1) / 2}] $y0 $y1]
    }
    lassign [lindex $pads 0] bx0 by0 bx1 by1
    lassign [lindex $pads 1] tx0 ty0 tx1 ty1
    lassign [ring_column $rects psubdiffcont] x_ring ring_y0 ring_y1 x_ring_right

    set pitch $geo(pitch)
    set x_mid [expr {($tx0 + $tx1) / 2}]
    set x_first [expr {$x_ring_right + $pitch}]
    set y_first [expr {$ty1 - 60}]
    set y_second [expr {$by0 + 60}]
    set y_bulk [expr {$ring_y0 + 100}]
    if {$x_mid - $x_ring < $pitch} { error "layout: $name is too narrow for its stubs" }
    set shapes {}

    lappend shapes {*}[geom::via1 $x_mid $y_first v]
    lappend shapes [geom::shape m2 [expr {$x_mid - 56}] [expr {$y_first - 37}] \
        [expr {$x_first + 80}] [expr {$y_first + 37}]]
    lappend shapes {*}[geom::via2 $x_first $y_first h]
    lappend shapes {*}[geom::stack12 $x_mid $y_second v]
    lappend shapes {*}[geom::stack12 $x_ring $y_bulk v]

    set stubs [list \
        [list $first $x_first [expr {$y_first + 34}]] \
        [list $second $x_mid [expr {$y_second + 34}]] \
        [list VSS $x_ring [expr {$y_bulk + 34}]]]
    return [finish $name $def $cell $shapes $stubs]
}

# ==================================================================
# MIM capacitors
# ==================================================================

# The top plate is metal4: a metal4 strap runs down past the bottom
# plate to a via3. The bottom plate is metal3 and its stub leaves it
# directly, under the generator's own bottom-plate contact.
proc unit::mim {name size nets} {
    upvar #0 ::geom::size geo
    lassign $nets top bottom
    set w [format %.2f [dict get $size w]]
    set l [format %.2f [dict get $size l]]
    set def [generate $name sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] {w l}]
    set rects [rects $def]
    set cell [geom::all_bounds $rects]

    lassign [geom::bounds [geom::layer_rects $rects metal3]] px0 py0 px1 py1
    lassign [geom::bounds [geom::layer_rects $rects mimcapcontact]] tx0 ty0 tx1 ty1
    lassign [geom::bounds [geom::layer_rects $rects via3]] vx0 vy0 vx1 vy1
    lassign [geom::bounds [geom::layer_rects $rects mimcap]] cx0 cy0 cx1 cy1

    # metal3 of other nets keeps 1.34 um from the MIM layer (capm.11)
    set clear 280
    set keepout [list [list [expr {$cx0 - $clear}] [expr {$cy0 - $clear}] \
        [expr {$cx1 + $clear}] [expr {$cy1 + $clear}]]]
    set y_top [expr {$cy0 - $clear - 62}]
    set x_top [expr {($tx0 + $tx1) / 2}]
    set x_bottom [expr {($vx0 + $vx1) / 2}]
    set shapes {}
    lappend shapes [geom::shape m4 [expr {$x_top - 50}] [expr {$y_top - 37}] \
        [expr {$x_top + 50}] [expr {$ty0 + 40}]]
    lappend shapes {*}[geom::via3 $x_top $y_top]

    set stubs [list \
        [list $top $x_top [expr {$y_top + 62}]] \
        [list $bottom $x_bottom [expr {$py0 + 20}]]]
    return [finish $name $def $cell $shapes $stubs $keepout]
}
