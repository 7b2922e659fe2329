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
    if {[dict exists $circuit fixed $node]} { return -2 }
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
    set ny [sub {0 0} $y]
    entry c $a $a $y
    entry c $b $b $y
    entry c $a $b $ny
    entry c $b $a $ny
}

# Entry y of the row of node 'row' at the voltage of node 'column'. A
# fixed node has no row, and its voltage times y moves to the right side.
proc linear::entry {circuitVar row column y} {
    upvar $circuitVar c
    set i [index $c $row]
    if {$i < 0} { return }
    set j [index $c $column]
    if {$j == -2} {
        set r [dict get $c rhs]
        lset r $i [sub [lindex $r $i] [mul $y [dict get $c fixed $column]]]
        dict set c rhs $r
    } else {
        addto c $i $j $y
    }
}

# node held at a complex voltage by an ideal source
proc linear::fix {circuitVar node value} {
    upvar $circuitVar c
    if {$node eq "0"} { error "linear: node 0 is ground and cannot be fixed" }
    if {[lsearch -exact [dict get $c nodes] $node] >= 0} { error "linear: node $node is free" }
    dict set c fixed $node $value
}

# current gm*(v(cp) - v(cn)) flows out of node p, through the device, into
# node n; gm may be complex
proc linear::vccs {circuitVar p n cp cn gm {gm_im 0.0}} {
    upvar $circuitVar c
    set y [list $gm $gm_im]
    set ny [list [expr {-$gm}] [expr {-$gm_im}]]
    entry c $p $cp $y
    entry c $p $cn $ny
    entry c $n $cp $ny
    entry c $n $cn $y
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

proc linear::solve {circuit} {
    return [lindex [solve_each $circuit [list [dict get $circuit rhs]]] 0]
}

# Gaussian elimination with partial pivoting, for each of several right
# sides at once; each result is a dict of node voltages
proc linear::solve_each {circuit sides} {
    set a [dict get $circuit matrix]
    set n [llength [dict get $circuit nodes]]
    # b holds one row of all right sides for each node
    set b {}
    for {set i 0} {$i < $n} {incr i} {
        lappend b [lmap side $sides { lindex $side $i }]
    }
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
        set bk [lindex $b $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set f [div [lindex $a $i $k] $akk]
            if {[mag $f] == 0} { continue }
            for {set j $k} {$j < $n} {incr j} {
                lset a $i $j [sub [lindex $a $i $j] [mul $f [lindex $a $k $j]]]
            }
            lset b $i [lmap bi [lindex $b $i] bkk $bk { sub $bi [mul $f $bkk] }]
        }
    }
    set x [lrepeat $n {}]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set s [lindex $b $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set aij [lindex $a $i $j]
            if {[mag $aij] == 0} { continue }
            set s [lmap si $s xj [lindex $x $j] { sub $si [mul $aij $xj] }]
        }
        set aii [lindex $a $i $i]
        lset x $i [lmap si $s { div $si $aii }]
    }
    set results {}
    for {set k 0} {$k < [llength $sides]} {incr k} {
        set result {}
        foreach node [dict get $circuit nodes] values $x { dict set result $node [lindex $values $k] }
        lappend results $result
    }
    return $results
}
