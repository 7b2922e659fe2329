# ------------------------------------------------------------------
# kiln_opamp.tcl   Magic generator of the kiln_opamp layout
# ------------------------------------------------------------------

namespace eval kiln {
    variable here [file dirname [file normalize [info script]]]

    # widest part of a transistor drawn as one cell, um; a wider one is
    # split into parts of fewer fingers that wrap like other units
    variable part_limit 50

    # Units of the rows: named devices, matched groups as {a b dummy},
    # other units by kind. The named devices take the first rows in
    # their order, and the rest are packed tallest first (floor::rows).
    # The output devices take the first row, next to the VDD rail, so
    # that their supply current reaches the rails on tracks and trunk
    # lengths of their own. On shared tracks it set the sources of the
    # bias devices apart and, through the wire resistance, fed the
    # output back into the first stage (15 dB more DC gain at tt on the
    # rc netlist).
    variable floorplan {
        devices {MP MN}
        others  pfet
        matched {M3 M4 MDL}
        matched {M1 M2 MDP}
        others  {nfet res}
    }

    # MIM capacitors of the roof, left to right; capacitors that share a
    # plate net stand side by side
    variable roof {CS CF CC}

    # edge of each signal pin; VDD and VSS are the top and bottom rails
    variable pins {INP left INN left IBIAS left OUT right}
}

proc kiln::setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

proc kiln::unit_names {device size} {
    set units [expr {[dict exists $size units] ? [dict get $size units] : 1}]
    if {$units == 1} { return [list $device] }
    set names {}
    for {set u 1} {$u <= $units} {incr u} { lappend names ${device}_$u }
    return $names
}

proc kiln::make_unit {name device size} {
    set kind [topology::kind $device]
    set nets [topology::nets $device]
    switch -- $kind {
        nfet - pfet { return [unit::mos $name $kind $size $nets] }
        res         { return [unit::res $name $size $nets] }
    }
    error "layout: $device is a $kind, which the rows do not hold"
}

# One device as units, a single wide transistor split into parts
proc kiln::device_units {device size} {
    variable part_limit
    set names [unit_names $device $size]
    set units [lmap name $names { make_unit $name $device $size }]
    if {[llength $names] > 1 || [topology::kind $device] ni {nfet pfet}} { return $units }
    set width [floor::width $units]
    set parts [expr {int(ceil($width / double([geom::internal $part_limit])))}]
    set nf [dict get $size nf]
    if {$parts < 2 || $nf < 2} { return $units }
    set parts [expr {min($parts, $nf)}]
    set units {}
    for {set p 0} {$p < $parts} {incr p} {
        set fingers [expr {($p + 1) * $nf / $parts - $p * $nf / $parts}]
        lappend units [unit::mos ${device}_[expr {$p + 1}] [topology::kind $device] $size \
            [topology::nets $device] 1 "" $fingers]
    }
    return $units
}

# ABBA order with the dummies split over both ends, so that the two
# devices share one centroid
proc kiln::centroid {a b dummy sizes} {
    set first [unit_names $a [dict get $sizes $a]]
    set second [unit_names $b [dict get $sizes $b]]
    set dummies [unit_names $dummy [dict get $sizes $dummy]]
    if {[llength $first] != [llength $second]} {
        error "layout: $a and $b need equal units for a common centroid"
    }
    set order {}
    set half [expr {[llength $dummies] / 2}]
    foreach name [lrange $dummies 0 [expr {$half - 1}]] { lappend order [list $dummy $name] }
    set i 0
    foreach one $first two $second {
        if {$i % 2 == 0} {
            lappend order [list $a $one] [list $b $two]
        } else {
            lappend order [list $b $two] [list $a $one]
        }
        incr i
    }
    foreach name [lrange $dummies $half end] { lappend order [list $dummy $name] }
    return $order
}

# Units of each group of the floor plan, as {style units}
proc kiln::groups {sizes} {
    variable floorplan
    variable roof
    set matched {}
    foreach {style spec} $floorplan {
        if {$style in {matched devices}} { lappend matched {*}$spec }
    }
    set groups {}
    foreach {style spec} $floorplan {
        set units {}
        if {$style eq "matched"} {
            set members {}
            foreach item [centroid {*}$spec $sizes] {
                lassign $item device name
                lappend members [list $name [topology::kind $device] \
                    [dict get $sizes $device] [topology::nets $device]]
            }
            lappend units [unit::guarded [join [lrange $spec 0 1] _] $members]
        } elseif {$style eq "devices"} {
            foreach device $spec {
                lappend units {*}[device_units $device [dict get $sizes $device]]
            }
        } else {
            foreach device [topology::names] {
                if {[topology::kind $device] ni $spec || $device in $matched} { continue }
                lappend units {*}[device_units $device [dict get $sizes $device]]
            }
        }
        lappend groups $style $units
    }

    # every device is drawn once, in the rows or in the roof
    foreach device [topology::names] {
        set kind [topology::kind $device]
        if {$kind eq "mim" && $device ni $roof} { error "layout: capacitor $device is not in the roof" }
    }
    return $groups
}

proc kiln::widest {groups} {
    set widest 0
    foreach {style units} $groups {
        foreach unit $units { set widest [expr {max($widest, [floor::width [list $unit]])}] }
    }
    return $widest
}

# Runs from the project root. KILN_SIZES and KILN_OUT override the
# sizes file and the output folder.
proc kiln::main {} {
    variable here
    set root [pwd]
    set sizes_path [file normalize [setting KILN_SIZES build/opamp/sizes.tcl]]
    set out [file normalize [setting KILN_OUT build/opamp]]
    foreach file [list [file join $root lib/kilnsize/topology.tcl] \
            [file join $root lib/kilnsize/spec.tcl] \
            [file join $root lib/kilnsize/netlist.tcl] \
            [file join $here geometry.tcl] [file join $here units.tcl] \
            [file join $here roof.tcl] [file join $here floor.tcl]] {
        uplevel #0 [list source $file]
    }
    set sizes [netlist::read_sizes $sizes_path]

    # generated cells are saved here and read back for their shapes
    set magdir [file join $out mag]
    file delete -force $magdir
    file mkdir $magdir
    cd $magdir

    cellname create kiln_opamp
    load kiln_opamp
    units internal
    snap internal
    box values 0 0 0 0
    variable roof
    variable pins
    set groups [groups $sizes]
    set roofs [roof::options [roof::capacitors $sizes $roof]]
    floor::build $groups $topology::ports $pins $roofs [widest $groups]
    select clear
    save kiln_opamp
    gds write [file join $out kiln_opamp.gds]
    cd $root
}

if {[catch {kiln::main} message]} {
    puts stderr "kiln_opamp: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
