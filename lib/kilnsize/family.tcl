# ------------------------------------------------------------------
# family.tcl   outcomes of the specification family
# ------------------------------------------------------------------

namespace eval family {
    variable figures {gain_db gbw_mhz pm_deg low_vs_mid_db high_vs_mid_db}
    # binding rows that the simulated figures are held to
    variable rows {
        dc_gain      gain_db
        gbw          gbw_mhz
        phase_margin pm_deg
        range_low    low_vs_mid_db
        range_high   high_vs_mid_db
    }
    variable predicted {gbw_mhz pm_deg}
    variable bound_pct 20.0
    variable pending_key kilnsize:family:
    # the checks of signoff that judge a member's layout in CI
    variable layout_checks {drc lvs}
}

# ==================================================================
# Files of one member
# ==================================================================

proc family::read_text {path} {
    if {![file isfile $path] || [catch {
        set fh [open $path]
        set text [read $fh]
        close $fh
    }]} {
        error "cannot read $path"
    }
    return $text
}

proc family::read_status {path} {
    set text [string trim [read_text $path]]
    if {![string is integer -strict $text]} { error "$path holds '$text', not an exit code" }
    return $text
}

# The specification, its expectation and its locked corners and rows
proc family::read_member {path} {
    variable rows
    if {![file isfile $path]} { error "member file $path is missing" }
    if {[catch {
        set spec [spec::read_spec $path]
        set limits [spec::read_limits [dict get $spec limits]]
        set corners [lmap corner [spec::corners $limits] { dict get $corner name }]
        foreach {row figure} $rows { spec::row $limits $row }
    } message]} {
        error "member file $path is garbled: $message"
    }
    # read_spec took only sized or infeasible
    set expect sized
    if {[dict exists $spec expect]} { set expect [dict get $spec expect] }
    return [dict create spec $spec limits $limits corners $corners expect $expect]
}

# sized, or {infeasible ROW MESSAGE}; anything else is a problem. The exit
# status tells the outcomes apart (README, exit statuses): 0 sized, 2 a
# refused specification, 3 a specification that cannot be met, 1 an error.
proc family::size_result {dir} {
    set log [read_text [file join $dir size.log]]
    set status [read_status [file join $dir size.status]]
    set last [lindex [split [string trim $log] \n] end]
    switch -- $status {
        0 {
            if {![file isfile [file join $dir sizes.tcl]]} { error "sizing exited 0 and wrote no sizes.tcl" }
            return sized
        }
        2 { error "sizing refused the specification (exit 2): $last" }
        3 {
            if {![regexp {^kilnsize: infeasible: row (\S+) cannot be met: (.*)$} $last -> row message]} {
                error "sizing exited 3 and its last line names no row: $last"
            }
            return [list infeasible $row $message]
        }
    }
    error "sizing crashed (exit $status): $last"
}

# corner -> figure -> {predicted simulated verdict} from a check.txt
proc family::read_check {path} {
    set result {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] eq "" || [string match #* $line]} { continue }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*(.*)$} $line -> corner figure p s err verdict]} {
            error "$path is garbled: '$line'"
        }
        foreach value [list $p $s $err] {
            if {![spec::number $value]} { error "$path is garbled: '$line'" }
        }
        set verdict [string trim $verdict]
        if {$verdict ne "" && ![regsub {^FAIL } $verdict "" verdict]} {
            error "$path is garbled: '$line'"
        }
        if {[dict exists $result $corner $figure]} { error "$path gives $figure at $corner twice" }
        dict set result $corner $figure [list $p $s $verdict]
    }
    return $result
}

proc family::last_line {text} {
    return [lindex [split [string trim $text] \n] end]
}

# A signoff report.json as a dict, with the checks given, each passed or
# failed; anything else is garbled
proc family::read_report {path name checks} {
    package require json
    set text [read_text $path]
    if {![json::validate $text] || [catch {json::json2dict $text} report]
            || [catch {dict get $report name} found]} {
        error "$path is garbled"
    }
    if {$found ne $name} { error "$path is the report of $found, not of $name" }
    foreach check $checks {
        if {![dict exists $report checks $check status] || ![dict exists $report checks $check items]} {
            error "$path has no $check check"
        }
        set status [dict get $report checks $check status]
        if {$status ni {pass fail}} { error "$path gives $check as '$status', not pass or fail" }
        foreach item [dict get $report checks $check items] {
            if {[catch {dict get $item status} item_status] || $item_status ni {pass fail}
                    || ![dict exists $item name] || ![dict exists $item text]} {
                error "$path has a $check item that is neither passed nor failed"
            }
        }
    }
    return $report
}

# Layout of a sized member: drc, lvs, area and the reasons of a miss,
# from the drawing's status and the signoff run of its configuration
# family-NAME (drc and lvs only). A layout that cannot be drawn and a
# failing rule are misses; a configuration that kilnsize member could not
# write, a signoff run that stopped, or a report that is missing, garbled
# or disagrees with signoff's exit status, is a problem.
proc family::layout_result {name dir signoff} {
    variable layout_checks
    set result [dict create drc "" lvs "" area "" reasons {}]
    set status [read_status [file join $dir layout.status]]
    if {$status != 0} {
        set last [last_line [read_text [file join $dir layout.log]]]
        dict set result reasons [list "layout not drawn (exit $status): $last"]
        return $result
    }
    set status [read_status [file join $dir member.status]]
    if {$status != 0} {
        error "kilnsize member exited $status: [last_line [read_text [file join $dir member.log]]]"
    }
    set status [read_status [file join $dir signoff.status]]
    set last [last_line [read_text [file join $dir signoff.log]]]
    # 0 with nothing failed, 1 with a failed check (README, section 6)
    if {$status ni {0 1}} { error "signoff stopped (exit $status): $last" }
    set report [read_report [file join $signoff family-$name report.json] family-$name $layout_checks]
    set failed 0
    foreach check $layout_checks {
        set check_status [dict get $report checks $check status]
        dict set result $check $check_status
        set failing 0
        foreach item [dict get $report checks $check items] {
            if {[dict get $item status] eq "fail"} {
                set rule [lindex [split [dict get $item name] /] end]
                dict lappend result reasons "$check $rule: [dict get $item text]"
                incr failing
            }
        }
        if {($check_status eq "fail") != ($failing > 0)} {
            error "family-$name report gives $check as $check_status with $failing failing items"
        }
        incr failed $failing
    }
    if {($status == 0) != ($failed == 0)} {
        error "signoff exited $status with [count $failed "failing item" "failing items"] in its report"
    }
    if {[dict get $result lvs] eq "pass"} {
        if {![dict exists $report checks lvs figures kiln_opamp.area_um2 value]} {
            error "family-$name report gives no area of kiln_opamp"
        }
        set area [dict get $report checks lvs figures kiln_opamp.area_um2 value]
        if {![spec::number $area] || $area <= 0} { error "family-$name report gives the area as '$area'" }
        dict set result area $area
    }
    return $result
}

# ==================================================================
# Judgement
# ==================================================================

proc family::error_pct {predicted simulated} {
    if {$simulated == 0} { return "" }
    return [expr {100.0 * ($predicted - $simulated) / abs($simulated)}]
}

# Misses of one corner, each as {key size text}. The key groups a miss
# across corners and the size picks the worst corner of each key.
proc family::corner_misses {name figures limits} {
    variable rows
    variable predicted
    variable bound_pct
    set misses {}
    foreach figure [dict keys $figures] {
        lassign [dict get $figures $figure] p s verdict
        if {$figure in $predicted} {
            set err [error_pct $p $s]
            if {$err eq ""} {
                lappend misses [list "$figure zero" 1e9 "simulated $figure is zero at $name"]
                continue
            }
            if {abs($err) > $bound_pct} {
                lappend misses [list "$figure prediction" [expr {abs($err)}] \
                    [format "%s prediction off by %.1f %% at %s" $figure [expr {abs($err)}] $name]]
                continue
            }
        }
        # the check's own verdict counts where the figures above do not
        if {$verdict ne ""} {
            lappend misses [list "$figure check" 0 "check: $verdict at $name"]
        }
    }
    foreach {row figure} $rows {
        set s [lindex [dict get $figures $figure] 1]
        set limit [spec::row $limits $row]
        if {[dict exists $limit min] && $s < [dict get $limit min]} {
            lappend misses [list "$row min" [expr {[dict get $limit min] - $s}] \
                [format "simulated %s %.3f at %s, row %s min %s" $figure $s $name $row [dict get $limit min]]]
        }
        if {[dict exists $limit max] && $s > [dict get $limit max]} {
            lappend misses [list "$row max" [expr {$s - [dict get $limit max]}] \
                [format "simulated %s %.3f at %s, row %s max %s" $figure $s $name $row [dict get $limit max]]]
        }
    }
    return $misses
}

# The worst corner of each kind of miss, in order of first appearance
proc family::worst_misses {misses} {
    set worst {}
    foreach miss $misses {
        lassign $miss key size
        if {![dict exists $worst $key] || $size > [lindex [dict get $worst $key] 1]} {
            dict set worst $key $miss
        }
    }
    return [lmap miss [dict values $worst] { lindex $miss 2 }]
}

# Outcome of one member from its file and its run folder. Problems are
# what the pending list cannot excuse: a file that cannot be read, a
# crash, an intended-infeasible member that was sized.
proc family::member {name specs out {signoff build/signoff}} {
    variable figures
    set result [dict create name $name rload "" cload "" corners {} rows {} \
        outcome "" reasons {} problems {} drc "" lvs "" area ""]
    set dir [file join $out $name]

    if {[catch {read_member [file join $specs $name.tcl]} member]} {
        dict lappend result problems $member
        return $result
    }
    set spec [dict get $member spec]
    dict set result rload [dict get $spec rload]
    dict set result cload [dict get $spec cload]
    dict set result corners [dict get $member corners]

    if {[catch {size_result $dir} sized]} {
        dict lappend result problems "$name: $sized"
        return $result
    }
    if {[lindex $sized 0] eq "infeasible"} {
        lassign $sized -> row message
        if {[dict get $member expect] eq "infeasible"} {
            dict set result outcome "infeasible $row"
        } else {
            dict set result outcome miss
            dict set result reasons [list "infeasible at row $row: $message"]
        }
        return $result
    }
    if {[dict get $member expect] eq "infeasible"} {
        dict lappend result problems "$name: the member is meant to be infeasible and was sized"
        return $result
    }

    # netlist and self-check of a sized member
    if {[catch {
        set status [read_status [file join $dir netlist.status]]
        if {$status != 0} {
            error "netlist exited $status: [lindex [split [string trim [read_text [file join $dir netlist.log]]] \n] end]"
        }
        set log [read_text [file join $dir check.log]]
        set status [read_status [file join $dir check.status]]
        # 0: every figure holds, 3: some fail, anything else: the check broke
        if {$status ni {0 3}} {
            error "check stopped (exit $status): [lindex [split [string trim $log] \n] end]"
        }
        set check [read_check [file join $dir check check.txt]]
    } message]} {
        dict lappend result problems "$name: $message"
        return $result
    }
    set misses {}
    set failed 0
    foreach corner [dict get $member corners] {
        foreach figure $figures {
            if {![dict exists $check $corner $figure]} {
                dict lappend result problems "$name: check.txt has no $figure at $corner"
                continue
            }
            set row [dict get $check $corner $figure]
            dict set result rows $corner $figure $row
            if {[lindex $row 2] ne ""} { incr failed }
        }
        if {[llength [dict get $result problems]]} { continue }
        set found [corner_misses $corner [dict get $result rows $corner] [dict get $member limits]]
        dict set result corner_reasons $corner [lmap miss $found { lindex $miss 2 }]
        lappend misses {*}$found
    }
    if {[llength [dict get $result problems]]} { return $result }
    if {($status == 0) != ($failed == 0)} {
        dict lappend result problems "$name: check exited $status with [count $failed "failing row" "failing rows"] in check.txt"
        return $result
    }
    set reasons [worst_misses $misses]
    if {[catch {layout_result $name $dir $signoff} layout]} {
        dict lappend result problems "$name: $layout"
        return $result
    }
    foreach key {drc lvs area} { dict set result $key [dict get $layout $key] }
    dict set result layout_reasons [dict get $layout reasons]
    lappend reasons {*}[dict get $layout reasons]
    dict set result reasons $reasons
    dict set result outcome [expr {[llength $reasons] ? "miss" : "met"}]
    return $result
}

# ==================================================================
# Pending list and the whole family
# ==================================================================

# member -> text of the family rows of a pending list
proc family::pending {path} {
    variable pending_key
    set result {}
    foreach line [split [read_text $path] \n] {
        if {![string match $pending_key* $line]} { continue }
        set rest [string range $line [string length $pending_key] end]
        if {![regexp {^(\S+)\s+(\S.*)$} $rest -> name text]} {
            error "$path: row without a reason: '$line'"
        }
        if {[dict exists $result $name]} { error "$path: $pending_key$name stands twice" }
        dict set result $name $text
    }
    return $result
}

# Members are the specification files and the run folders together, so
# that a folder whose file has gone is reported rather than passed over.
proc family::names {specs out} {
    set names {}
    foreach path [glob -nocomplain -directory $specs -types f *.tcl] {
        lappend names [file rootname [file tail $path]]
    }
    foreach path [glob -nocomplain -directory $out -types d *] {
        lappend names [file tail $path]
    }
    return [lsort -unique $names]
}

proc family::summarize {specs out pending_path {signoff build/signoff}} {
    variable pending_key
    set members {}
    set problems {}
    foreach name [names $specs $out] {
        set result [member $name $specs $out $signoff]
        lappend members $result
        lappend problems {*}[dict get $result problems]
    }
    if {[llength $members] == 0} { lappend problems "no member in $specs" }

    # the run against the pending list, where the list can be read
    if {[catch {pending $pending_path} listed]} {
        lappend problems $listed
        return [dict create members $members problems $problems listed {}]
    }
    foreach result $members {
        set name [dict get $result name]
        if {[llength [dict get $result problems]]} { continue }
        set row $pending_key$name
        if {[dict get $result outcome] eq "miss" && ![dict exists $listed $name]} {
            lappend problems "$name misses ([join [dict get $result reasons] {; }]) and $pending_path has no row $row"
        }
        if {[dict get $result outcome] ne "miss" && [dict exists $listed $name]} {
            lappend problems "$row stands in $pending_path, but $name [dict get $result outcome]"
        }
    }
    set names [lmap result $members { dict get $result name }]
    foreach name [dict keys $listed] {
        if {$name ni $names} { lappend problems "$pending_key$name stands in $pending_path, but there is no member $name" }
    }
    return [dict create members $members problems $problems listed $listed]
}

# ==================================================================
# Outputs
# ==================================================================

proc family::csv_field {text} {
    if {[regexp {[,"\n]} $text]} { return "\"[string map {\" \"\"} $text]\"" }
    return $text
}

proc family::csv {summary generator} {
    variable figures
    set header {member rload_ohm cload_pf corner}
    foreach figure $figures { lappend header ${figure}_pred ${figure}_sim }
    lappend header gbw_err_pct pm_err_pct drc lvs area_um2 outcome
    set lines [list "# $generator: generated from the family's run folders, do not edit" [join $header ,]]
    foreach result [dict get $summary members] {
        set name [dict get $result name]
        set load {"" ""}
        if {[dict get $result rload] ne ""} {
            set load [list [format %.0f [dict get $result rload]] \
                [format %.4g [expr {[dict get $result cload] * 1e12}]]]
        }
        set corners [dict get $result corners]
        if {[llength $corners] == 0} { set corners {{}} }
        foreach corner $corners {
            set fields [list $name {*}$load $corner]
            foreach figure $figures {
                if {[dict exists $result rows $corner $figure]} {
                    lappend fields {*}[lrange [dict get $result rows $corner $figure] 0 1]
                } else {
                    lappend fields "" ""
                }
            }
            foreach figure {gbw_mhz pm_deg} {
                set err ""
                if {[dict exists $result rows $corner $figure]} {
                    set err [error_pct {*}[lrange [dict get $result rows $corner $figure] 0 1]]
                    if {$err ne ""} { set err [format %.1f $err] }
                }
                lappend fields $err
            }
            set area [dict get $result area]
            lappend fields [dict get $result drc] [dict get $result lvs] \
                [expr {$area eq "" ? "" : [format %.0f $area]}]
            lappend fields [csv_field [corner_outcome $result $corner]]
            lappend lines [join $fields ,]
        }
    }
    return [join $lines \n]\n
}

proc family::corner_outcome {result corner} {
    if {[llength [dict get $result problems]]} {
        return "error: [join [dict get $result problems] {; }]"
    }
    switch -- [dict get $result outcome] {
        met { return met }
        miss {
            if {[dict exists $result corner_reasons $corner]} {
                # a layout's miss stands at every corner
                set reasons [dict get $result corner_reasons $corner]
                if {[dict exists $result layout_reasons]} {
                    lappend reasons {*}[dict get $result layout_reasons]
                }
                if {[llength $reasons] == 0} { return met }
            } else {
                set reasons [dict get $result reasons]
            }
            return "miss: [join $reasons {; }]"
        }
    }
    return [dict get $result outcome]
}

proc family::count {n one many} {
    return "$n [expr {$n == 1 ? $one : $many}]"
}

# One line for each member, then the problems and the verdict
proc family::report {summary pending_path} {
    set lines {}
    set counts {met 0 miss 0 infeasible 0 error 0}
    foreach result [dict get $summary members] {
        set name [dict get $result name]
        if {[llength [dict get $result problems]]} {
            set kind error
            set text "error, see below"
        } else {
            set kind [lindex [dict get $result outcome] 0]
            set text [dict get $result outcome]
            if {$kind eq "miss"} {
                append text ": [join [dict get $result reasons] {; }]"
                if {[dict exists $summary listed $name]} { append text " (listed in $pending_path)" }
            }
        }
        dict incr counts $kind
        if {[dict get $result drc] ne ""} {
            append text " (drc [dict get $result drc], lvs [dict get $result lvs]"
            if {[dict get $result area] ne ""} { append text [format ", %.0f um2" [dict get $result area]] }
            append text ")"
        }
        lappend lines [format "family: %-14s %s" $name $text]
    }
    foreach problem [dict get $summary problems] {
        lappend lines "family: FAIL $problem"
    }
    set total [llength [dict get $summary members]]
    set problems [llength [dict get $summary problems]]
    if {$problems} {
        lappend lines "family: FAIL, [count $problems problem problems] in [count $total member members]"
    } else {
        lappend lines "family: [count $total member members], [dict get $counts met] met,\
            [count [dict get $counts miss] "listed miss" "listed misses"],\
            [dict get $counts infeasible] infeasible as meant"
    }
    return [join $lines \n]
}

# ==================================================================
# Full signoff runs of the members (make family-signoff)
# ==================================================================

# One line for each sized member with a full run: signoff's verdict, the
# checks that failed, and for every binding row of the member's limits
# the figure that signoff judged (its worst over the corners) with the
# corner it names, and the area. A member without a report is named.
proc family::signoff_table {specs signoff} {
    set rows {}
    set members {}
    foreach path [lsort [glob -nocomplain -directory $specs -types f *.tcl]] {
        set name [file rootname [file tail $path]]
        set member [read_member $path]
        if {[dict get $member expect] ne "sized"} { continue }
        set binding {}
        foreach row [dict get $member limits spec] {
            if {[dict exists $row stretch] && [dict get $row stretch]} { continue }
            set heading [dict get $row name]
            if {[dict exists $row unit]} { append heading " ([dict get $row unit])" }
            lappend binding $heading
        }
        if {$rows eq ""} { set rows $binding }
        if {$binding ne $rows} { error "$path has the binding rows $binding, not $rows" }
        lappend members $name
    }
    set lines [list "| Member | Verdict | Failed | [join $rows { | }] | Area (um2) |" \
        "|[string repeat ---| [expr {[llength $rows] + 4}]]"]
    foreach name $members {
        set path [file join $signoff family-$name report.json]
        if {![file isfile $path]} {
            lappend lines "| $name | no report |[string repeat { |} [expr {[llength $rows] + 2}]]"
            continue
        }
        set report [read_report $path family-$name {spec}]
        set failed [lsort [lmap {check value} [dict get $report checks] {
            expr {[dict get $value status] eq "fail" ? $check : [continue]}
        }]]
        set fields [list $name [dict get $report verdict] [expr {$failed eq "" ? "none" : [join $failed ", "]}]]
        set items {}
        foreach item [dict get $report checks spec items] { dict set items [dict get $item name] $item }
        foreach heading $rows {
            set row [lindex $heading 0]
            if {![dict exists $items $row] || ![dict exists $report figures spec.$row]} {
                lappend fields "not judged"
                continue
            }
            set text [format %.4g [dict get $report figures spec.$row]]
            if {[regexp {\) at ([A-Za-z0-9_]+)} [dict get $items $row text] -> corner]} { append text " $corner" }
            if {[dict get $items $row status] eq "fail"} { append text " (fails)" }
            lappend fields $text
        }
        set area ""
        if {[dict exists $report figures kiln_opamp.area_um2]} {
            set area [format %.0f [dict get $report figures kiln_opamp.area_um2]]
        }
        lappend fields $area
        lappend lines "| [join $fields { | }] |"
    }
    return [join $lines \n]
}
