# ------------------------------------------------------------------
# spec.tcl   specification and limits readers
# ------------------------------------------------------------------

namespace eval spec {}

# ==================================================================
# Limits tables (the TOML subset the locked files use)
# ==================================================================

proc spec::parse_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> inner]} {
        return $inner
    }
    if {$text eq "true" || $text eq "false"} {
        return $text
    }
    if {[regexp {^[-+]?[0-9_]+(\.[0-9_]+)?([eE][-+]?[0-9]+)?$} $text]} {
        return [expr {[string map {_ ""} $text] + 0}]
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        if {[string trim $inner] eq ""} { return $items }
        foreach item [split $inner ,] {
            if {[string trim $item] eq ""} { continue }
            lappend items [parse_value $item $where]
        }
        return $items
    }
    error "limits: $where: cannot read value '$text'"
}

proc spec::read_limits {path} {
    if {![file readable $path]} { error "limits: cannot read $path" }
    set fh [open $path]
    set lines [split [read $fh] \n]
    close $fh

    set top {}
    set arrays {}
    set current ""
    set entry {}
    set number 0
    foreach line $lines {
        incr number
        set where "$path:$number"
        # strip comments outside strings
        if {[regexp {^([^"#]*("[^"]*"[^"#]*)*)#} $line -> kept]} {
            set line $kept
        }
        set line [string trim $line]
        if {$line eq ""} { continue }

        if {[regexp {^\[\[([A-Za-z0-9_]+)\]\]$} $line -> name]} {
            if {$current ne ""} { dict lappend arrays $current $entry }
            set current $name
            set entry {}
            continue
        }
        if {[regexp {^\[} $line]} {
            error "limits: $where: only \[\[table\]\] arrays are read, not '$line'"
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "limits: $where: cannot read '$line'"
        }
        set value [parse_value $value $where]
        if {$current eq ""} {
            if {[dict exists $top $key]} { error "limits: $where: $key given twice" }
            dict set top $key $value
        } else {
            if {[dict exists $entry $key]} { error "limits: $where: $key given twice" }
            dict set entry $key $value
        }
    }
    if {$current ne ""} { dict lappend arrays $current $entry }
    foreach name [dict keys $arrays] {
        if {[dict exists $top $name]} { error "limits: $path: $name is both a key and a table array" }
    }
    return [dict merge $top $arrays]
}

# Corners with the defaults the kit uses for resistors and capacitors
proc spec::corners {limits} {
    if {![dict exists $limits corner]} { error "limits: no \[\[corner\]\] entries" }
    set result {}
    foreach corner [dict get $limits corner] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "limits: a corner has no $key" }
        }
        set full [dict merge {res nom cap nom} $corner]
        set name [dict get $full name]
        if {[dict get $full process] ni {tt ss ff sf fs}} {
            error "limits: corner $name: unknown process [dict get $full process]"
        }
        foreach key {res cap} {
            if {[dict get $full $key] ni {nom high low}} {
                error "limits: corner $name: unknown $key [dict get $full $key]"
            }
        }
        # the kit has resistor and capacitor sets together only
        if {[dict get $full res] ne [dict get $full cap]} {
            error "limits: corner $name: res [dict get $full res] with cap [dict get $full cap] has no model set"
        }
        lappend result $full
    }
    return $result
}

# The named crossings: the slow corner at the coldest temperature of the
# table, and the fast corner at the hottest one and the low end of the
# supply range. Each keeps its own resistor and capacitor set.
proc spec::crossings {corners spec} {
    set temps [lmap corner $corners { dict get $corner temp }]
    set cold [tcl::mathfunc::min {*}$temps]
    set hot [tcl::mathfunc::max {*}$temps]
    set low [expr {1.0 - [dict get $spec supply_range]}]
    set result {}
    foreach corner $corners {
        switch -- [dict get $corner process] {
            ss {
                lappend result [dict replace $corner name ss_cold temp $cold]
            }
            ff {
                set vdd [format %.4g [expr {[dict get $corner vdd] * $low}]]
                lappend result [dict replace $corner name ff_hot_low temp $hot vdd $vdd]
            }
        }
    }
    return $result
}

# A binding row by name, as {min .. max ..}
proc spec::row {limits name} {
    foreach row [dict get $limits spec] {
        if {[dict get $row name] eq $name} { return $row }
    }
    error "limits: no row $name"
}

# ==================================================================
# Load-and-feedback specification
# ==================================================================

# One variable of a Tcl file, evaluated in a safe interpreter; errors start
# with the word 'what'
proc spec::read_variable {path var what} {
    if {![file readable $path]} { error "$what: cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set interp [interp create -safe]
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "$what: $path: $message"
    }
    if {![$interp eval [list info exists $var]]} {
        interp delete $interp
        error "$what: $path sets no $var"
    }
    set value [$interp eval [list set $var]]
    interp delete $interp
    return $value
}

proc spec::read_spec {path} {
    set result [read_variable $path spec spec]
    foreach key {vdd rload vload cload beta ibias supply_range} {
        if {![dict exists $result $key]} { error "spec: $path has no $key" }
        if {![string is double -strict [dict get $result $key]]} {
            error "spec: $path: $key is not a number"
        }
    }
    if {![dict exists $result limits]} { error "spec: $path has no limits" }
    if {[dict get $result supply_range] < 0 || [dict get $result supply_range] >= 0.5} {
        error "spec: $path: supply_range [dict get $result supply_range] is not a fraction below 0.5"
    }
    return $result
}
