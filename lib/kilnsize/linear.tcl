# ------------------------------------------------------------------
# linear.tcl   complex nodal solve for small-signal models
# ------------------------------------------------------------------

namespace eval linear {}

# complex numbers are {re im}
proc linear::add {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc linear::sub {a b} { list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}] }
proc linear::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc linear::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {double($br*$br + $bi*$bi)}]
    if {$d == 0} { error "linear: division by zero" }
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc linear::mag {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }
proc linear::phase {a} { expr {atan2([lindex $a 1], [lindex $a 0])} }

# ==================================================================
# Nodal admittance matrix
# ==================================================================

# A circuit is a dict: nodes (list), and elements added by the stamps
proc linear::circuit {nodes} {
    set n [llength $nodes]
    set row [lrepeat $n {0.0 0.0}]
    dict create nodes $nodes matrix [lrepeat $n $row] rhs [lrepeat $n {0.0 0.0}]
}

proc linear::index {circuit node} {
    if {$node eq "0"} { return -1 }
    set i [lsearch -exact [dict get $circuit nodes] $node]
    if {$i < 0} { error "linear: unknown node $node" }
    return $i
}

proc linear::addto {circuitVar i j y} {
    upvar $circuitVar c
    if {$i < 0 || $j < 0} { return }
    set m [dict get $c matrix]
    lset m $i $j [add [lindex $m $i $j] $y]
    dict set c matrix $m
}

# admittance y between a and b (either may be 0)
proc linear::admittance {circuitVar a b y} {
    upvar $circuitVar c
    set i [index $c $a]
    set j [index $c $b]
    addto c $i $i $y
    addto c $j $j $y
    addto c $i $j [sub {0 0} $y]
    addto c $j $i [sub {0 0} $y]
}

# current gm*(v(cp) - v(cn)) flows out of node p, through the device, into
# node n; gm may be complex
proc linear::vccs {circuitVar p n cp cn gm {gm_im 0.0}} {
    upvar $circuitVar c
    set y [list $gm $gm_im]
    set ny [list [expr {-$gm}] [expr {-$gm_im}]]
    foreach {node sign} [list $p 1 $n -1] {
        set i [index $c $node]
        if {$i < 0} { continue }
        set yy [expr {$sign > 0 ? $y : $ny}]
        set nyy [expr {$sign > 0 ? $ny : $y}]
        addto c $i [index $c $cp] $yy
        addto c $i [index $c $cn] $nyy
    }
}

# current source value (complex) into node
proc linear::inject {circuitVar node value} {
    upvar $circuitVar c
    set i [index $c $node]
    if {$i < 0} { return }
    set r [dict get $c rhs]
    lset r $i [add [lindex $r $i] $value]
    dict set c rhs $r
}

# Gaussian elimination with partial pivoting
proc linear::solve {circuit} {
    set a [dict get $circuit matrix]
    set b [dict get $circuit rhs]
    set n [llength $b]
    # a pivot this far below the largest entry is taken as singular
    set largest 0.0
    foreach row $a { foreach entry $row { set largest [expr {max($largest, [mag $entry])}] } }
    set floor [expr {1e-12 * $largest}]
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set best [mag [lindex $a $k $k]]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set m [mag [lindex $a $i $k]]
            if {$m > $best} { set best $m; set pivot $i }
        }
        if {$best <= $floor} { error "linear: singular matrix at node [lindex [dict get $circuit nodes] $k]" }
        if {$pivot != $k} {
            set t [lindex $a $k]; lset a $k [lindex $a $pivot]; lset a $pivot $t
            set t [lindex $b $k]; lset b $k [lindex $b $pivot]; lset b $pivot $t
        }
        set akk [lindex $a $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [div [lindex $a $i $k] $akk]
            if {[mag $f] == 0} { continue }
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [sub [lindex $a $i $j] [mul $f [lindex $a $k $j]]]
            }
            lset b $i [sub [lindex $b $i] [mul $f [lindex $b $k]]]
        }
    }
    set x [lrepeat $n {0.0 0.0}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set s [sub $s [mul [lindex $a $i $j] [lindex $x $j]]]
        }
        lset x $i [div $s [lindex $a $i $i]]
    }
    set result {}
    foreach node [dict get $circuit nodes] value $x { dict set result $node $value }
    return $result
}
