# ------------------------------------------------------------------
# sizing.test   reference sizing on the real tables
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {topology spec tables linear predict sizing netlist report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

# Error text of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# Tests that show a fault in lib/ run only with -constraints knownBug
set known_bugs {}
proc known_bug {name text} {
    lappend ::known_bugs $name $text
}

# Scratch folders outside the repository
proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch_dirs $path
    return $path
}
set scratch_dirs {}

proc seconds {start} {
    return [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ==================================================================
# Infeasible specification, in the background
# ==================================================================

# bin/kilnsize needs about 80 s to give up on this one, so it is started
# first and runs beside the reference sizing below. The 300 s limit only
# keeps a hung run from holding the suite, and its exit code 124 fails.
set infeasible_out [scratch]
set infeasible_views [scratch]
set infeasible_start [clock milliseconds]
set infeasible_pipe [open |[list timeout 300 [info nameofexecutable] bin/kilnsize size \
    -spec tests/cases/sizing/infeasible.tcl -out $infeasible_out -views $infeasible_views 2>@1] r]

proc infeasible_run {} {
    if {![info exists ::infeasible_result]} {
        set output [read $::infeasible_pipe]
        set code 0
        if {[catch {close $::infeasible_pipe} message options]} {
            set status [dict get $options -errorcode]
            if {[lindex $status 0] ne "CHILDSTATUS"} { error "kilnsize did not run: $message" }
            set code [lindex $status 2]
        }
        set ::infeasible_seconds [seconds $::infeasible_start]
        set ::infeasible_result [list $code [string trim $output]]
    }
    return $::infeasible_result
}

# ==================================================================
# Tables and the reference sizing, once
# ==================================================================

set spec [spec::read_spec specs/reference.tcl]
set limits [spec::read_limits [dict get $spec limits]]

set start [clock milliseconds]
if {[catch {report::load_tables $spec build/tables} loaded]} {
    set tables_error $loaded
} else {
    set loaded_tabs $loaded
    set tables_seconds [seconds $start]
}

# A missing table fails every test that needs it
proc tabs {} {
    if {[info exists ::tables_error]} { error "tables: $::tables_error" }
    return $::loaded_tabs
}

proc reference {} {
    if {![info exists ::reference_result]} {
        set start [clock milliseconds]
        if {[catch {sizing::size [tabs] $::spec $::limits} result]} {
            set ::reference_result [list error $result]
        } else {
            set ::reference_result [list ok $result]
        }
        set ::reference_seconds [seconds $start]
    }
    if {[lindex $::reference_result 0] ne "ok"} {
        error "reference sizing failed: [lindex $::reference_result 1]"
    }
    return [lindex $::reference_result 1]
}

# Binding rows and the figure that predicts each. The other binding
# rows compare the prediction or the two-load method with a simulation
# and have no predicted figure.
set predicted {
    dc_gain        gain_db
    gbw            gbw_mhz
    phase_margin   pm_deg
    supply_current idd_ua
    range_low      low_vs_mid_db
    range_high     high_vs_mid_db
    offset_sigma   vos_sigma_mv
}
set simulated {gbw_prediction pm_prediction two_load_rout two_load_aol}

# Rows missed by FIGURES (corner -> figures), as {row corner value}
proc misses {figures} {
    set result {}
    set names [lmap corner [spec::corners $::limits] { dict get $corner name }]
    if {[dict keys $figures] ne $names} {
        lappend result [list corners [dict keys $figures] $names]
    }
    foreach row [dict get $::limits spec] {
        if {[dict exists $row stretch] && [dict get $row stretch]} { continue }
        set name [dict get $row name]
        if {$name in $::simulated} { continue }
        if {![dict exists $::predicted $name]} {
            lappend result [list $name "no predicted figure"]
            continue
        }
        set key [dict get $::predicted $name]
        dict for {corner f} $figures {
            set v [dict get $f $key]
            if {([dict exists $row min] && $v < [dict get $row min]) ||
                ([dict exists $row max] && $v > [dict get $row max])} {
                lappend result [list $name $corner $v]
            }
        }
    }
    return $result
}

# Corners with V_F below 0.1 V, as {corner value}
proc low_battery {figures} {
    set result {}
    dict for {corner f} $figures {
        if {[dict get $f vf_v] < 0.1} { lappend result [list $corner [dict get $f vf_v]] }
    }
    return $result
}

# ==================================================================
# Reference sizing
# ==================================================================

test tables-present {the tables of the three corners are in build/tables} -body {
    dict keys [tabs]
} -result {tt ss_hot ff_cold}

test tables-missing {a folder without tables fails} -body {
    failure { report::load_tables $spec [scratch] }
} -match glob -result {no table for corner tt at *tt.csv (run kilnsize tables first)}

test size-rows {predicted figures meet every binding row at every corner} -body {
    misses [dict get [reference] figures]
} -result {}

test size-battery {V_F is 0.1 V or more at every corner} -body {
    low_battery [dict get [reference] figures]
} -result {}

test size-written {sizes as written to sizes.tcl predict the same pass} -body {
    set path [file join [scratch] sizes.tcl]
    report::write_file $path [report::sizes_text [dict get [reference] sizes] sizing.test]
    set sizes [netlist::read_sizes $path]
    set figures {}
    dict for {name tab} [tabs] {
        dict set figures $name [predict::figures $tab $sizes $spec]
    }
    list [misses $figures] [low_battery $figures]
} -result {{} {}}

# ==================================================================
# Picks of a worst and of the slow corner
# ==================================================================

test worst-min {the least value in both orders} -body {
    list [sizing::worst {a {pm_deg 60} b {pm_deg 70}} pm_deg] \
        [sizing::worst {b {pm_deg 70} a {pm_deg 60}} pm_deg] \
        [sizing::worst {a {v 0} b {v -2}} v] [sizing::worst {b {v -2} a {v 0}} v]
} -result {60 60 -2 -2}

test worst-max {the greatest value in both orders} -body {
    list [sizing::worst {a {pm_deg 60} b {pm_deg 70}} pm_deg max] \
        [sizing::worst {b {pm_deg 70} a {pm_deg 60}} pm_deg max] \
        [sizing::worst {a {v 0} b {v 2}} v max] [sizing::worst {b {v 2} a {v 0}} v max]
} -result {70 70 2 2}

test worst-three {the least of three, wherever it sits} -body {
    lmap order {{a b c} {b c a} {c a b}} {
        set figures {}
        foreach corner $order { dict set figures $corner v [dict get {a 3.5 b 1.25 c 2} $corner] }
        sizing::worst $figures v
    }
} -result {1.25 1.25 1.25}

test worst-missing {a corner without the figure fails} -body {
    expr {[failure { sizing::worst {a {pm_deg 60} b {gain_db 70}} pm_deg }] ne "no error"}
} -result 1

test slow-corner-orders {ss_hot is the slow corner in any order} -body {
    set t [tabs]
    lmap order {{tt ss_hot ff_cold} {ff_cold tt ss_hot} {ss_hot ff_cold tt}} {
        set ordered {}
        foreach name $order { dict set ordered $name [dict get $t $name] }
        sizing::slow_corner $ordered
    }
} -result {ss_hot ss_hot ss_hot}

test slow-corner-names {the pick follows the table, not the name} -body {
    set t [tabs]
    list [sizing::slow_corner [dict create x [dict get $t ss_hot] y [dict get $t tt]]] \
        [sizing::slow_corner [dict create x [dict get $t tt] y [dict get $t ss_hot]]] \
        [sizing::slow_corner [dict create x [dict get $t ff_cold] y [dict get $t tt]]] \
        [sizing::slow_corner [dict create x [dict get $t tt] y [dict get $t ff_cold]]]
} -result {x y y x}

# ==================================================================
# Row checks just past each limit
# ==================================================================

set at_limit {gain_db 60 gbw_mhz 5 pm_deg 60 idd_ua 400 low_vs_mid_db -6 high_vs_mid_db -6 vos_sigma_mv 2}
set past     {gain_db 59.99 gbw_mhz 4.99 pm_deg 59.99 idd_ua 400.01 low_vs_mid_db -6.01
              high_vs_mid_db -6.01 vos_sigma_mv 2.01}

test rows-at-limit {figures exactly at every limit pass} -body {
    failure { sizing::check_rows [dict create tt $at_limit ff_cold $at_limit] $limits }
} -result {no error}

test rows-past-limit {each figure just past its limit fails naming its row, either corner} -body {
    set result {}
    foreach key [dict keys $at_limit] {
        set bad [dict replace $at_limit $key [dict get $past $key]]
        foreach figures [list [dict create tt $at_limit ff_cold $bad] [dict create ff_cold $bad tt $at_limit]] {
            if {[catch {sizing::check_rows $figures $limits} message options]} {
                lappend result [lindex [dict get $options -errorcode] 2]
            } else {
                lappend result passed
            }
        }
    }
    set result
} -result {dc_gain dc_gain gbw gbw phase_margin phase_margin supply_current supply_current range_low range_low range_high range_high offset_sigma offset_sigma}

test rows-message {the message names the row and the corner} -body {
    failure { sizing::check_rows [dict create tt $at_limit ff_cold [dict replace $at_limit pm_deg 55]] $limits }
} -result {infeasible: row phase_margin cannot be met: predicted 55 at ff_cold, limit 60}

test rows-message-past {a value just past the limit is printed apart from the limit} -body {
    failure { sizing::check_rows [dict create tt $at_limit ff_cold [dict replace $at_limit gain_db 59.99]] $limits }
} -result {infeasible: row dc_gain cannot be met: predicted 59.99 at ff_cold, limit 60}

test rows-missing-figure {a corner without a figure fails} -body {
    expr {[failure { sizing::check_rows [dict create tt [dict remove $at_limit pm_deg]] $limits }] ne "no error"}
} -result 1

# ==================================================================
# Infeasible specification
# ==================================================================

# With C_L = 1 nF the output pole g_m2/(2 pi C_L) is near 0.5 MHz, so the
# 60 deg row cannot hold at the 5 MHz of the gbw row. Either row may be
# the one named.
test infeasible-exit {kilnsize size stops with exit code 1} -body {
    lindex [infeasible_run] 0
} -result 1

test infeasible-row {the message names the row that cannot be met} -body {
    set output [lindex [infeasible_run] 1]
    if {![regexp {^kilnsize: infeasible: row (\S+) cannot be met: } $output -> row]} {
        error "unexpected output: $output"
    }
    expr {$row in {phase_margin gbw}}
} -result 1

# Every entry of a folder, hidden ones included
proc entries {dir} {
    set result {}
    foreach path [glob -nocomplain -directory $dir -types {f d l hidden} *] {
        if {[file tail $path] ni {. ..}} { lappend result [file tail $path] }
    }
    foreach path [glob -nocomplain -directory $dir *] { lappend result [file tail $path] }
    return [lsort -unique $result]
}

test infeasible-no-files {no file is left in the output or views folder} -body {
    infeasible_run
    list [entries $infeasible_out] [entries $infeasible_views]
} -result {{} {}}

# ==================================================================
# Summary
# ==================================================================

infeasible_run
if {[info exists tables_seconds]} { puts "tables loaded in $tables_seconds s" }
if {[info exists reference_seconds]} { puts "reference sizing took $reference_seconds s" }
puts "infeasible kilnsize size took $infeasible_seconds s: [lindex $infeasible_result 1]"
foreach dir $scratch_dirs { file delete -force $dir }
foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
