# ------------------------------------------------------------------
# netlist.tcl   schematic netlist from sizes.tcl
# ------------------------------------------------------------------

namespace eval netlist {}

# sizes.tcl sets the dict 'sizes' and nothing else is needed from it
proc netlist::read_sizes {path} {
    set sizes [spec::read_variable $path sizes sizes]
    foreach name [topology::names] {
        if {![dict exists $sizes $name]} { error "sizes: no entry for $name" }
    }
    return $sizes
}

proc netlist::fmt {value} {
    return [format %.6g $value]
}

# One line per drawn unit, and for a transistor one line per finger of
# the unit. A finger of nf = 1 is what Magic extracts and what the tables
# hold. It also picks the kit's model bin by its own width, where a
# multi-finger instance takes the bin of its total width and
# extrapolates that bin's width terms to the finger (a 6.98 um pfet in
# two fingers at L = 1 um reached a negative vsat).
proc netlist::device_lines {name size} {
    set kind [topology::kind $name]
    set nets [topology::nets $name]
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    if {![string is integer -strict $units] || $units < 1} {
        error "sizes: $name has units '$units'"
    }
    set lines {}
    for {set u 1} {$u <= $units} {incr u} {
        set inst [expr {$units > 1 ? "X${name}_$u" : "X$name"}]
        switch -- $kind {
            nfet - pfet {
                set nf [dict get $size nf]
                if {![string is integer -strict $nf] || $nf < 1} {
                    error "sizes: $name has nf '$nf'"
                }
                set w [expr {double([dict get $size w]) / $units / $nf}]
                for {set f 1} {$f <= $nf} {incr f} {
                    set finger [expr {$nf > 1 ? "${inst}_$f" : $inst}]
                    lappend lines "$finger [join $nets] [dict get $topology::models $kind]\
                        W=[fmt $w] L=[fmt [dict get $size l]] nf=1"
                }
            }
            res {
                lappend lines "$inst [join $nets] VSS [dict get $size model]\
                    L=[fmt [dict get $size l]]"
            }
            mim {
                lappend lines "$inst [join $nets] [dict get $topology::models mim]\
                    W=[fmt [dict get $size w]] L=[fmt [dict get $size l]]"
            }
        }
    }
    return $lines
}

# Instance names of one device in a netlist that netlist::write made
proc netlist::instances {text name} {
    return [regexp -all -inline -line -nocase "^X${name}(?:_\\d+)*(?= )" $text]
}

proc netlist::write {sizes path {generator "kilnsize netlist"}} {
    set out [list "* $generator: generated from sizes.tcl, do not edit" ""]
    lappend out ".subckt kiln_opamp [join $topology::ports]"
    foreach name [topology::names] {
        foreach line [device_lines $name [dict get $sizes $name]] {
            lappend out $line
        }
    }
    lappend out ".ends kiln_opamp"
    set fh [open $path w]
    puts $fh [join $out \n]
    close $fh
}
