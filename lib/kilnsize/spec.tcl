# ------------------------------------------------------------------
# spec.tcl   specification and limits readers
# ------------------------------------------------------------------

# Keys of a specification (shared/architecture.md section 3.5), in the
# order that a refusal names them, each with its accepted range in words.
# vdd is held to the corners of the limits file, vload to vdd.
namespace eval spec {
    variable keys {
        vdd          "equal to the supply of every corner of the limits file"
        rload        "above 0"
        vload        "above 0 and below vdd"
        cload        "above 0"
        beta         "above 0, at most 1"
        ibias        "above 0"
        supply_range "0 or above, below 0.5"
        limits       "a readable limits file"
        expect       "sized or infeasible"
    }
    variable optional {expect}
}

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

# One variable of a Tcl file, evaluated in a safe interpreter that holds
# only set, list and dict, none of which can loop without end, and that
# stops after 10000 commands; errors start with the word 'what'
proc spec::read_variable {path var what} {
    if {![file readable $path]} { error "$what: cannot read $path" }
    set fh [open $path]
    set text [read $fh]
    close $fh
    set interp [interp create -safe]
    foreach command [$interp eval {info commands}] {
        if {$command ni {set list dict}} { $interp hide $command }
    }
    interp limit $interp command -value 10000
    if {[catch {$interp eval $text} message]} {
        interp delete $interp
        error "$what: $path: $message"
    }
    if {[catch {$interp eval [list set $var]} value]} {
        interp delete $interp
        error "$what: $path sets no $var"
    }
    interp delete $interp
    return $value
}

# A decimal number, so nan, inf, hexadecimal and a value with a unit are
# refused
proc spec::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# A number of a specification: decimal, finite, and without a leading zero
# before another digit, which Tcl's expr would read as octal (010 is 8)
proc spec::spec_number {text} {
    return [expr {[number $text] && ![regexp {^[-+]?0[0-9]} $text] && abs($text) != Inf}]
}

# A refused specification: one line with the file, the key, the value and
# the accepted range, under the error code that bin/kilnsize turns into
# its exit status
proc spec::refuse {path key value accepted} {
    return -code error -errorcode {KILNSIZE SPEC} \
        "spec: $path: $key [list $value] is refused; accepted: $accepted"
}

# Whether a value lies in the range of its key; vdd and limits are judged
# by read_spec, which has the limits file
proc spec::in_range {key value vdd} {
    switch -- $key {
        rload - cload - ibias { return [expr {$value > 0}] }
        vload        { return [expr {$value > 0 && $value < $vdd}] }
        beta         { return [expr {$value > 0 && $value <= 1}] }
        supply_range { return [expr {$value >= 0 && $value < 0.5}] }
    }
    return 1
}

# The specification dict of a file, checked key by key before anything
# else is read or written. Errors carry the code KILNSIZE SPEC.
proc spec::read_spec {path} {
    variable keys
    variable optional
    if {[catch {read_variable $path spec spec} result]} {
        return -code error -errorcode {KILNSIZE SPEC} $result
    }
    if {[catch {llength $result} count] || $count % 2} {
        return -code error -errorcode {KILNSIZE SPEC} \
            "spec: $path: spec is not a list of keys and values"
    }
    set seen {}
    foreach {key value} $result {
        if {![dict exists $keys $key]} {
            refuse $path $key $value "one of the keys [join [dict keys $keys] {, }]"
        }
        if {$key in $seen} {
            return -code error -errorcode {KILNSIZE SPEC} "spec: $path: $key is given twice"
        }
        lappend seen $key
    }
    foreach key [dict keys $keys] {
        if {$key ni $seen && $key ni $optional} {
            return -code error -errorcode {KILNSIZE SPEC} \
                "spec: $path has no $key; accepted: [dict get $keys $key]"
        }
    }

    # numbers, in the order of the table of keys
    foreach key [dict keys $keys] {
        if {$key in {limits expect} || $key ni $seen} { continue }
        set value [dict get $result $key]
        if {![spec_number $value]} {
            refuse $path $key $value "a decimal number without a leading zero, [dict get $keys $key]"
        }
        if {![in_range $key $value [dict get $result vdd]]} {
            set accepted [dict get $keys $key]
            if {$key eq "vload"} { append accepted " ([dict get $result vdd])" }
            refuse $path $key $value $accepted
        }
    }
    if {[dict exists $result expect] && [dict get $result expect] ni {sized infeasible}} {
        refuse $path expect [dict get $result expect] [dict get $keys expect]
    }

    # the limits file and the supply of its corners
    set file [dict get $result limits]
    if {[catch {corners [read_limits $file]} corners]} {
        refuse $path limits $file "[dict get $keys limits] ($corners)"
    }
    set vdd [dict get $result vdd]
    set supplies [lsort -unique -real [lmap corner $corners { dict get $corner vdd }]]
    if {[llength $supplies] != 1} {
        refuse $path vdd $vdd "one supply at every corner, and $file has [join $supplies { and }] V"
    }
    if {$vdd != [lindex $supplies 0]} {
        refuse $path vdd $vdd "[lindex $supplies 0], the supply of every corner of $file"
    }
    return $result
}
