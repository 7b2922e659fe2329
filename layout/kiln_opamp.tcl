# ------------------------------------------------------------------
# kiln_opamp.tcl   Magic generator of the kiln_opamp layout
# ------------------------------------------------------------------

namespace eval kiln {
    variable here [file dirname [file normalize [info script]]]

    # narrowest row limit for unmatched units, um
    variable row_limit 70

    # Rows from the top: named devices, matched groups as {a b dummy},
    # other units by kind in topology order. The output devices take the
    # first row, next to the pins, so that their supply current reaches
    # the pins on tracks and trunk lengths of their own. On shared tracks
    # it set the sources of the bias devices apart and, through the wire
    # resistance, fed the output back into the first stage (15 dB more DC
    # gain at tt on the rc netlist).
    variable floorplan {
        devices {MP MN}
        others  pfet
        matched {M3 M4 MDL}
        matched {M1 M2 MDP}
        others  {nfet res}
        others  mim
    }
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
        mim         { return [unit::mim $name $size $nets] }
    }
    error "layout: $device has unknown kind $kind"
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

# A matched row is one ringed unit and never wraps, so the widest of
# them sets the width at which rows of other units wrap.
proc kiln::rows {sizes} {
    variable floorplan
    variable row_limit
    set matched {}
    foreach {style spec} $floorplan {
        if {$style in {matched devices}} { lappend matched {*}$spec }
    }
    set groups {}
    set limit [geom::internal $row_limit]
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
            set limit [expr {max($limit, [floor::width $units])}]
        } elseif {$style eq "devices"} {
            foreach device $spec {
                set size [dict get $sizes $device]
                foreach name [unit_names $device $size] {
                    lappend units [make_unit $name $device $size]
                }
            }
        } else {
            foreach device [topology::names] {
                if {[topology::kind $device] ni $spec || $device in $matched} { continue }
                set size [dict get $sizes $device]
                foreach name [unit_names $device $size] {
                    lappend units [make_unit $name $device $size]
                }
            }
        }
        lappend groups $style $units
    }

    set rows {}
    foreach {style units} $groups {
        if {[llength $units] == 0} { continue }
        if {$style eq "matched"} {
            lappend rows $units
        } else {
            lappend rows {*}[floor::wrap $units $limit]
        }
    }
    return $rows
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
            [file join $here floor.tcl]] {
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
    floor::build [rows $sizes] $topology::ports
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
