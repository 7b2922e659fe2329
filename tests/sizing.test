# ------------------------------------------------------------------
# sizing.test   reference sizing on the real tables
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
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

# bin/kilnsize needs about 30 s to give up on this one, so it is started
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
if {[catch {
    list [report::load_tables $spec build/tables] [report::load_tables $spec build/tables crossings]
} loaded]} {
    set tables_error $loaded
} else {
    lassign $loaded loaded_tabs loaded_crossings
    set tables_seconds [seconds $start]
}

# A missing table fails every test that needs it
proc tabs {} {
    if {[info exists ::tables_error]} { error "tables: $::tables_error" }
    return $::loaded_tabs
}

proc crossings {} {
    tabs
    return $::loaded_crossings
}

set locked_names   {tt ss_hot ff_cold}
set crossing_names {ss_cold ff_hot_low}

proc reference {} {
    if {![info exists ::reference_result]} {
        set start [clock milliseconds]
        if {[catch {sizing::size [tabs] $::spec $::limits {} [crossings]} result]} {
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

# Rows missed by FIGURES (corner -> figures) at the locked corners, as
# {row corner value}. The corners must be NAMES in that order, and the
# rows do not apply at the named crossings.
proc misses {figures names} {
    set result {}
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
            if {$corner ni $::locked_names} { continue }
            set v [dict get $f $key]
            if {([dict exists $row min] && $v < [dict get $row min]) ||
                ([dict exists $row max] && $v > [dict get $row max])} {
                lappend result [list $name $corner $v]
            }
        }
    }
    return $result
}

# Locked corners with V_F below 0.1 V, as {corner value}
proc low_battery {figures} {
    set result {}
    dict for {corner f} $figures {
        if {$corner in $::locked_names && [dict get $f vf_v] < 0.1} {
            lappend result [list $corner [dict get $f vf_v]]
        }
    }
    return $result
}

# ==================================================================
# Reference sizing
# ==================================================================

test tables-present {the tables of the three corners and two crossings are in build/tables} -body {
    list [dict keys [tabs]] [dict keys [crossings]]
} -result {{tt ss_hot ff_cold} {ss_cold ff_hot_low}}

test tables-missing {a folder without tables fails} -body {
    failure { report::load_tables $spec [scratch] }
} -match glob -result {no table for corner tt at *tt.csv (run kilnsize tables first)}

test size-rows {predicted figures meet every binding row at every locked corner} -body {
    misses [dict get [reference] figures] [concat $locked_names $crossing_names]
} -result {}

test size-battery {V_F is 0.1 V or more at every locked corner} -body {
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
    list [misses $figures $locked_names] [low_battery $figures]
} -result {{} {}}

test size-crossing-battery {V_F stays above zero at both named crossings} -body {
    set figures [dict get [reference] figures]
    lmap name $crossing_names { expr {[dict get $figures $name vf_v] > 0} }
} -result {1 1}

test size-crossing-figures {every corner has the pole, square-law and drive figures, the crossings no range rows} -body {
    set figures [dict get [reference] figures]
    set missing {}
    foreach corner [dict keys $figures] {
        foreach key {f2_mhz sigma iq_square_ua iq_table_ua vgsp_v vgsn_v iop_max_ua ion_max_ua} {
            if {![dict exists $figures $corner $key]} { lappend missing $corner $key }
        }
    }
    set range [lmap corner [dict keys $figures] {
        llength [lmap key {low_vs_mid_db high_vs_mid_db mp_half_high_vs_mid_db} {
            if {[dict exists $figures $corner $key]} { set key } else continue
        }]
    }]
    list $missing $range
} -result {{} {3 3 3 0 0}}

# The square law holds V_GSp + V_GSn = V_DD - V_F, and ff_hot_low runs
# at 1.8 V x 0.9 = 1.62 V.
test size-square-law-supply {V_GSp, V_GSn and V_F add up to the supply of each corner} -body {
    set figures [dict get [reference] figures]
    lmap corner [dict keys $figures] {
        set f [dict get $figures $corner]
        format %.4f [expr {[dict get $f vgsp_v] + [dict get $f vgsn_v] + [dict get $f vf_v]}]
    }
} -result {1.8000 1.8000 1.8000 1.8000 1.6200}

# Each copy carries the table's current at its own V_GS and V_DS, within
# the settling of the operating point
test op-copies {the tail and bias copies carry the table current at their own drain voltages} -body {
    set sizes [dict get [reference] sizes]
    set off {}
    dict for {name tab} [tabs] {
        set op [predict::op $tab $sizes $spec]
        set v [dict get $op nodes]
        set vdd [predict::supply $tab $spec]
        foreach {device vgs vds} [list \
                M5   [dict get $v nt]                [expr {max([dict get $v tail], 0.05)}] \
                MBN  [dict get $v IBIAS]             [dict get $v nbp] \
                MPD5 [expr {$vdd - [dict get $v nbp]}] [expr {$vdd - [dict get $v nt]}]] {
            set table [predict::current $tab $device $sizes $vgs $vds]
            set used [dict get $op devices $device id]
            if {abs($used / $table - 1) > 1e-5} { lappend off $name $device $used $table }
        }
    }
    set off
} -result {}

# ==================================================================
# Sigma and the sizing loop
# ==================================================================

# Single non-dominant pole case of the notes: phase margin = atan(sigma),
# so the 60 deg row plus the 5 deg margin starts at tan(65 deg) = 2.1445,
# and the stretch row of 70 deg plus its 3 deg at tan(73 deg) = 3.2709.
test sigma-start-60 {a 60 deg row starts sigma at tan(65 deg), its 70 deg stretch row at tan(73 deg)} -body {
    set state [dict get [reference] state]
    list [dict get $state pm_target] [format %.4f [dict get $state sigma_start]] \
        [dict exists [dict get $state stretch] phase_margin_70]
} -result {73 3.2709 1}

test sigma-raised-only {sigma is the start or above and is reported at every corner} -body {
    set result [reference]
    set sigma [dict get $result state sigma]
    list [expr {$sigma >= [dict get $result state sigma_start]}] \
        [lsort -unique [lmap {corner f} [dict get $result figures] { expr {[dict get $f sigma_chosen] == $sigma} }]]
} -result {1 1}

test loop-passes {the reference settles within the pass limit and reports its passes} -body {
    set result [reference]
    set passes [dict get $result state passes]
    list [expr {$passes >= 1 && $passes <= [dict get $result choices passes]}] \
        [lsort -unique [lmap {corner f} [dict get $result figures] { expr {[dict get $f sizing_passes] == $passes} }]]
} -result {1 1}

test loop-no-converge {a pass limit of one stops the reference with the loop's message} -body {
    failure { sizing::size [tabs] $spec $limits {passes 1} [crossings] }
} -match glob -result {sizing: the loop did not converge in 1 passes (sigma *, worst phase margin * deg against 65)}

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
# Made-up tables
# ==================================================================

# A table from rows of the CSV columns, read back by tables::read
proc table_of {rows {corner {}}} {
    set path [file join [scratch] made.csv]
    set fh [open $path w]
    puts $fh [join $tables::columns ,]
    foreach row $rows {
        puts $fh [join [lmap v $row { expr {[string is double -strict $v] ? [format %.10g $v] : $v} }] ,]
    }
    close $fh
    set table [tables::read $path]
    if {$corner ne ""} { dict set table corner $corner }
    return $table
}

# Square-law devices at L = 0.5 um, I_D = beta/2 (V_GS - V_t)^2 per um
# with beta = 2e-4 A/V^2, V_tn = 0.5 V and V_tp = 0.6 V, none below V_t
# and none of it dependent on V_DS. The V_GS grid holds every gate
# voltage that the cases below reach, so each fit lands on a grid point
# and gives V_t and beta back exactly.
proc square_table {{corner {}}} {
    set rows {}
    foreach type {nfet pfet} vt {0.5 0.6} {
        foreach vds {0.1 0.9} {
            foreach vgs {0.3 0.5 0.505 0.54 0.55 0.56 0.6 0.605 0.64 0.65 0.66 0.7 0.9} {
                set ov [expr {max($vgs - $vt, 0.0)}]
                lappend rows [list $type 0.5 0 $vds $vgs [expr {1e-4 * $ov * $ov}] [expr {2e-4 * $ov}] \
                    [expr {1e-5 * $ov}] $vt 0.05 1e-15 2.5e-16 3e-16]
            }
        }
    }
    return [table_of $rows $corner]
}

# Both types at L = 0.5, 1 and 2 um with I_D = f(V_GS) (1 + lambda V_DS)
# and g_ds = lambda f(V_GS). g_m/I_D falls through 10 /V at V_GS = 0.6 V,
# where f = 200 nA/um.
proc copy_table {lambdas} {
    set rows {}
    foreach type {nfet pfet} {
        foreach l {0.5 1 2} lambda $lambdas {
            foreach vsb {0 0.2} {
                foreach vds {0.05 0.9} {
                    foreach vgs {0.3 0.45 0.6 0.75 0.9} f {2e-9 3e-8 2e-7 8e-7 2e-6} gmid {25 18 10 5 3} {
                        set k [expr {1 + $lambda * $vds}]
                        lappend rows [list $type $l $vsb $vds $vgs [expr {$f * $k}] [expr {$gmid * $f * $k}] \
                            [expr {$f * $lambda}] 0.5 0.1 1e-15 2.5e-16 3e-16]
                    }
                }
            }
        }
    }
    return [table_of $rows]
}

# Both types at L = 0.5 and 2 um with g_m/I_D of gmid_out at 0.5 um and
# 20 /V at 2 um everywhere, and no capacitance
proc ratio_table {gmid_out corner} {
    set rows {}
    foreach type {nfet pfet} {
        foreach l {0.5 2} gmid [list $gmid_out 20] {
            foreach vsb {0 0.2} {
                foreach vds {0.1 0.9} {
                    foreach vgs {0.3 0.6 0.9} id {1e-9 1e-7 1e-5} {
                        lappend rows [list $type $l $vsb $vds $vgs $id [expr {$gmid * $id}] \
                            [expr {1e-2 * $id}] 0.5 0.1 0 0 0]
                    }
                }
            }
        }
    }
    return [table_of $rows $corner]
}

# Procedures replaced for the length of a script, as {name args body ...}
proc with_stubs {stubs script} {
    foreach {name arguments body} $stubs {
        rename $name ${name}_saved
        proc $name $arguments $body
    }
    set code [catch {uplevel 1 $script} result options]
    foreach {name arguments body} $stubs {
        rename $name {}
        rename ${name}_saved $name
    }
    return -options $options $result
}

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set square [square_table]

# ==================================================================
# Output-stage density
# ==================================================================

# V_DD - V_tn - V_tp = 1.8 - 0.5 - 0.6 = 0.7 V. A 0.69 V battery leaves
# 10 mV, split evenly at equal beta: I = 1e-4 x 0.005^2 = 2.5 nA/um.
# A 0.71 V battery leaves -10 mV.
test density-fits {a battery 10 mV short of V_DD - V_tn - V_tp gives 2.5 nA/um} -body {
    near [sizing::stage_density $square 1.8 0.69 1.0 0.5] 2.5e-9
} -result 1

test density-no-headroom {a battery 10 mV past V_DD - V_tn - V_tp fails} -body {
    failure { sizing::stage_density $square 1.8 0.71 1.0 0.5 }
} -result {predict: V_tn + V_tp leave -0.010 V for the battery's 0.710 V}

# At the 0.6 V floor the overdrives are half of 1.8 - 0.6 - 1.1 = 0.1 V,
# 250 nA/um, and at 1.78 V half of 0.08 V, 1e-4 x 0.04^2 = 160 nA/um.
test battery-density-orders {the least density over the corners, in both orders} -body {
    set c [dict merge $sizing::choices {vf_min 0.6 vf_cross_min 0.58}]
    set a [dict replace $square corner {name a vdd 1.8}]
    set b [dict replace $square corner {name b vdd 1.78}]
    list [near [sizing::battery_density [list a $a b $b] {} {vdd 1.8} $c 0.5 1.0] 1.6e-7] \
        [near [sizing::battery_density [list b $b a $a] {} {vdd 1.8} $c 0.5 1.0] 1.6e-7]
} -result {1 1}

# A crossing at its own floor of 0.58 V gets 1e-4 x 0.06^2 = 360 nA/um,
# so the 250 nA/um of the locked corner stands. At 0.62 V the crossing
# gets 160 nA/um and sets the density.
test battery-density-crossing {a crossing is held at vf_cross_min} -body {
    set c [dict merge $sizing::choices {vf_min 0.6 vf_cross_min 0.58}]
    set a [dict replace $square corner {name a vdd 1.8}]
    list [near [sizing::battery_density [list a $a] [list x $a] {vdd 1.8} $c 0.5 1.0] 2.5e-7] \
        [near [sizing::battery_density [list a $a] [list x $a] {vdd 1.8} [dict replace $c vf_cross_min 0.62] 0.5 1.0] 1.6e-7]
} -result {1 1}

test battery-density-infeasible {a crossing without headroom stops the range_low row} -body {
    set c [dict merge $sizing::choices {vf_min 0.6 vf_cross_min 0.71}]
    set a [dict replace $square corner {name a vdd 1.8}]
    catch {sizing::battery_density [list a $a] [list x $a] {vdd 1.8} $c 0.5 1.0} message options
    list [dict get $options -errorcode] $message
} -result {{KILNSIZE INFEASIBLE range_low} {infeasible: row range_low cannot be met: the output stage cannot hold the battery floor at x: predict: V_tn + V_tp leave -0.010 V for the battery's 0.710 V}}

# ==================================================================
# Lengths
# ==================================================================

# The diode sits at V_GS = V_DS = 0.6 V, the copy at the same V_GS and
# V_DS = 0.1 V, so it carries 1 - (1 + 0.1 lambda)/(1 + 0.6 lambda) less:
#
#   L = 0.5 um, lambda 0.2    0.1/1.12   = 8.93 %
#   L = 1 um,   lambda 0.1    0.05/1.06  = 4.72 %
#   L = 2 um,   lambda 0.05   0.025/1.03 = 2.43 %
#
# At a 50 mV tail, 0.55 lambda/(1 + 0.6 lambda) is 5.19 % at 1 um.
test copy-length {the 5 % bound falls between 0.5 and 1 um, or 1 and 2 um at a 50 mV tail} -body {
    set table [copy_table {0.2 0.1 0.05}]
    list [sizing::copy_length [list a $table] $sizing::choices 0.1] \
        [sizing::copy_length [list a $table] $sizing::choices 0.05]
} -result {1.0 2.0}

test copy-length-bound {a bound of 4.72 % keeps 1 um and 4.71 % moves to 2 um} -body {
    set table [copy_table {0.2 0.1 0.05}]
    list [sizing::copy_length [list a $table] [dict replace $sizing::choices copy_error 0.0472] 0.1] \
        [sizing::copy_length [list a $table] [dict replace $sizing::choices copy_error 0.0471] 0.1]
} -result {1.0 2.0}

# lambda doubled at every length gives 8.93 % at 1 um and 4.72 % at 2 um
test copy-length-orders {the corner that needs the longer copy sets it, in both orders} -body {
    set short [copy_table {0.2 0.1 0.05}]
    set long [copy_table {0.4 0.2 0.1}]
    list [sizing::copy_length [list a $short b $long] $sizing::choices 0.1] \
        [sizing::copy_length [list b $long a $short] $sizing::choices 0.1]
} -result {2.0 2.0}

# A source at the density of g_m/I_D = 10 /V has g_ds/I_D = lambda/(1 + lambda V_DS),
# so it loads the node by I_F lambda/(1 + lambda V_DS). M2 at 0.6 V and M4
# at 0.9 V, both at L = 0.5 um, load X by
#
#   I_1 (0.2/1.12 + 0.2/1.18) = 0.34806 I_1
#
# and each battery source may take half of load_fraction (0.5) of that,
# 0.087016 I_1. A PFET source at 0.9 V takes 0.1/1.09 = 0.091743 I_F at
# 1 um, so 1 um holds up to I_F = 0.94847 I_1. An NFET source at 0.6 V
# takes 0.1/1.06 = 0.094340 I_F at 1 um, up to I_F = 0.92237 I_1.
test battery-length-pfet {I_F of 0.948 I_1 keeps 1 um, 0.949 I_1 moves to 2 um} -body {
    set table [copy_table {0.2 0.1 0.05}]
    lmap ratio {0.9 0.948 0.949} {
        sizing::battery_length [list a $table] $sizing::choices pfet [expr {$ratio * 2e-6}] 2e-6 0.5 10 0.5 10
    }
} -result {1.0 1.0 2.0}

test battery-length-nfet {I_F of 0.922 I_1 keeps 1 um, 0.923 I_1 moves to 2 um} -body {
    set table [copy_table {0.2 0.1 0.05}]
    lmap ratio {0.9 0.922 0.923} {
        sizing::battery_length [list a $table] $sizing::choices nfet [expr {$ratio * 2e-6}] 2e-6 0.5 10 0.5 10
    }
} -result {1.0 1.0 2.0}

test next-length {the next table length, or none past the last} -body {
    list [sizing::next_length {0.5 1.0 2.0} 0.5] [sizing::next_length {0.5 1.0 2.0} 0.7] \
        [sizing::next_length {0.5 1.0 2.0} 2.0]
} -result {1.0 1.0 {}}

# ==================================================================
# Quiescent current and internal poles
# ==================================================================

# No device capacitance, so C_1 is the 50 fF of wiring and C_2 = C_L:
#
#   g_m2 = 2 pi sigma f0 (C_1 C_2 + C_C (C_1 + C_2)) / C_C
#        = 2 pi x 12 MHz x (5e-25 + 2e-12 x 10.05e-12) / 2e-12 = 776.60 uS
#
# The pair has 20 /V at 2 um in both tables, so f0 is the same. With MP
# and MN at 20 /V each g_m2/I_Q is 40 /V and I_Q = 19.415 uA; at 10 /V
# each it is 20 /V and 38.830 uA.
test quiescent-orders {the greatest need over the corners, in both orders} -body {
    set a [ratio_table 20 {name a temp 27 vdd 1.8}]
    set b [ratio_table 10 {name b temp 125 vdd 1.8}]
    set state {f0 6e6 sigma 2 cc 2e-12 iq_floor 0 l_pair 2 slow a wn_scale 1.0 wp_scale 1.0 supply_max 400}
    set load {vdd 1.8 cload 10e-12}
    set floor [dict replace $state iq_floor 50e-6]
    list [near [lindex [sizing::quiescent [list a $a] $load $sizing::choices $state 1e-6 1.0 0.5] 0] 19.415e-6 1e-4] \
        [near [lindex [sizing::quiescent [list a $a b $b] $load $sizing::choices $state 1e-6 1.0 0.5] 0] 38.830e-6 1e-4] \
        [near [lindex [sizing::quiescent [list b $b a $a] $load $sizing::choices $state 1e-6 1.0 0.5] 0] 38.830e-6 1e-4] \
        [near [lindex [sizing::quiescent [list a $a b $b] $load $sizing::choices $floor 1e-6 1.0 0.5] 0] 50e-6] \
        [near [lindex [sizing::quiescent [list a $a b $b] $load $sizing::choices $floor 1e-6 1.0 0.5] 1] 38.830e-6 1e-4]
} -result {1 1 1 1 1}

# f_T = g_m1/(2 pi C_gg1) and f_m = g_m3/(2 pi (C_gg3 + C_gg4 + C_gd1)).
# A doubled length puts both at a quarter; the added lag, at each corner's
# GBW f, is atan(f/(3 f_T/4)) - atan(f/(3 f_T)) for the pair and the
# change of atan(f/f_m) - atan(f/(2 f_m)) for the mirror:
#
#   corner a  f 5 MHz  f_T 100 MHz  f_m 60 MHz   room 75 - 65 = 10 deg
#             pair 2.86 deg  mirror 6.59 deg      both fit
#   corner b  f 8 MHz  f_T 120 MHz  f_m 128 MHz  room 70 - 65 = 5 deg
#             pair 3.81 deg  mirror 5.13 deg      the mirror does not
test longer-costs-orders {a longer mirror that does not fit one corner's room is refused, in both orders} -body {
    set pi [expr {acos(-1)}]
    set a [dict create op [dict create devices [dict create \
        M1 [dict create gm [expr {2 * $pi * 1e-4}] cgg 1e-12 cgd 0.2e-12] \
        M3 [dict create gm [expr {2 * $pi * 6e-5}] cgg 0.4e-12] M4 {cgg 0.4e-12}]]]
    set b [dict create op [dict create devices [dict create \
        M1 [dict create gm [expr {2 * $pi * 1.2e-4}] cgg 1e-12 cgd 0.2e-12] \
        M3 [dict create gm [expr {2 * $pi * 1.28e-4}] cgg 0.4e-12] M4 {cgg 0.4e-12}]]]
    set figures {a {gbw_mhz 5 pm_deg 75} b {gbw_mhz 8 pm_deg 70}}
    with_stubs {predict::op {tab sizes spec {vo {}}} { dict get $tab op }} {
        lmap tabs [list [list a $a b $b] [list b $b a $a] [list a $a]] {
            sizing::longer_costs $tabs {} {} $figures 65
        }
    }
} -result {{1 0} {1 0} {1 1}}

# ==================================================================
# Start of sigma from the phase-margin row
# ==================================================================

# One pass with the steps replaced, stopped at the first correction. The
# mid_8m member's row of 70 deg plus the 5 deg margin gives
# tan(75 deg) = 2 + sqrt(3) = 3.7321, above its stretch row's 73 deg. The
# reference's stretch row of 70 deg plus 3 deg gives tan(73 deg) = 3.2709.
test sigma-start-70 {a 70 deg row starts sigma at tan(75 deg), a 60 deg row at tan(65 deg)} -body {
    set a [ratio_table 20 {name a temp 27 vdd 1.8}]
    set stubs {
        sizing::output_densities {args} { return {1e-6 1.0} }
        sizing::build {args} { return {{} {}} }
        sizing::all_corners {args} { return {} }
        sizing::correct {tabs s spec c state figures currents} {
            return -code error -errorcode [list STATE $state] "stopped at the first correction"
        }
    }
    with_stubs $stubs {
        lmap path {tests/cases/specs/mid_8m.limits.toml signoff/opamp.limits.toml} {
            catch {sizing::size [list a $a] $spec [spec::read_limits $path]} message options
            set state [lindex [dict get $options -errorcode] 1]
            list [dict get $state pm_target] [format %.4f [dict get $state sigma_start]] \
                [format %.4f [dict get $state sigma]]
        }
    }
} -result {{75 3.7321 3.7321} {73 3.2709 3.2709}}

# ==================================================================
# Stretch rows
# ==================================================================

set stretch_limits [spec::read_limits signoff/opamp.limits.toml]
set stretch_rows {phase_margin_70 psrr_1k cmrr_1k noise_1m slew_rise slew_fall area}

# Rows plus pm_stretch (3 deg) or reject_margin (2 dB), the noise row
# times noise_margin (0.9) and the slew rows times slew_margin (1.2)
test stretch-targets {each stretch row of the table has its target, area none} -body {
    set targets [sizing::stretch_targets $stretch_limits $sizing::choices]
    list [dict keys $targets] [lmap {row target} $targets { expr {$target == [dict get {
        phase_margin_70 73 psrr_1k 62 cmrr_1k 62 noise_1m 18 slew_rise 6 slew_fall 6} $row]} }] \
        [dict exists $targets area]
} -result {{phase_margin_70 psrr_1k cmrr_1k noise_1m slew_rise slew_fall} {1 1 1 1 1 1} 0}

test stretch-targets-choices {the targets follow the choices} -body {
    set c [dict merge $sizing::choices {pm_stretch 5 reject_margin 1 noise_margin 0.5 slew_margin 2}]
    sizing::stretch_targets $stretch_limits $c
} -result {phase_margin_70 75 psrr_1k 61 cmrr_1k 61 noise_1m 10.0 slew_rise 10 slew_fall 10}

test stretch-targets-binding {binding rows have no target} -body {
    set binding [dict create spec [lmap row [dict get $stretch_limits spec] {
        if {[dict exists $row stretch]} continue
        set row
    }]]
    sizing::stretch_targets $binding $sizing::choices
} -result {}

test stretch-targets-missing {a choice that a target needs, when missing, fails} -body {
    expr {[failure { sizing::stretch_targets $stretch_limits [dict remove $sizing::choices pm_stretch] }] ne "no error"}
} -result 1

test stretch-order {the costliest targets first, then the others as given, in both orders} -body {
    set keys {slew_fall psrr_1k area noise_1m slew_rise other cmrr_1k phase_margin_70}
    lmap order [list $keys [lreverse $keys]] {
        set active {}
        foreach name $order { dict set active $name 1 }
        sizing::stretch_order $active
    }
} -result {{noise_1m phase_margin_70 cmrr_1k psrr_1k slew_rise slew_fall area other} {noise_1m phase_margin_70 cmrr_1k psrr_1k slew_rise slew_fall other area}}

test stretch-order-part {only the names given, the costliest first} -body {
    list [sizing::stretch_order {slew_rise 6 cmrr_1k 62}] [sizing::stretch_order {}]
} -result {{cmrr_1k slew_rise} {}}

# Figures well inside every binding row, with one figure replaced. The
# figures are written as reals, as the predictions give them; see
# binding-short-integer.
set inside {gain_db 80.0 gbw_mhz 10.0 pm_deg 75.0 idd_ua 200.0 low_vs_mid_db -2.0 high_vs_mid_db -2.0
            vos_sigma_mv 1.0}
proc short_with {key value {corners {tt}}} {
    set figures [dict create tt $::inside ss_hot [dict replace $::inside $key $value]]
    sizing::binding_short $figures $::stretch_limits $sizing::choices $corners
}

# 5 % of margin is 63 dB against the 60 dB row, 380 uA against the
# 400 uA row and -5.7 dB against the -6 dB rows
test binding-short-inside {figures well inside every row leave room} -body {
    sizing::binding_short [dict create tt $inside ss_hot $inside] $stretch_limits $sizing::choices {tt ss_hot}
} -result {}

test binding-short-gain {63.01 dB leaves room, 62.99 dB does not} -body {
    list [short_with gain_db 63.01 {tt ss_hot}] [short_with gain_db 62.99 {tt ss_hot}]
} -match glob -result {{} {dc_gain at ss_hot with * % of margin (62.99 against 60)}}

test binding-short-supply {379.9 uA leaves room, 380.1 uA does not} -body {
    list [short_with idd_ua 379.9 {tt ss_hot}] [short_with idd_ua 380.1 {tt ss_hot}]
} -match glob -result {{} {supply_current at ss_hot with * % of margin (380.1 against 400)}}

test binding-short-negative {against the -6 dB row, -5.69 dB leaves room and -5.71 dB does not} -body {
    list [short_with high_vs_mid_db -5.69 {tt ss_hot}] [short_with high_vs_mid_db -5.71 {tt ss_hot}]
} -match glob -result {{} {range_high at ss_hot with * % of margin (-5.71 against -6)}}

test binding-short-message {the words name the row, the corner, the margin and the limit} -body {
    short_with pm_deg 62.0 {tt ss_hot}
} -result {phase_margin at ss_hot with 3.33 % of margin (62 against 60)}

test binding-short-crossing {a corner not listed is ignored, even past its limit} -body {
    list [short_with gain_db 50 {tt}] [short_with idd_ua 500 {tt}]
} -result {{} {}}

test binding-short-orders {the short corner is named in both orders} -body {
    set short [dict replace $inside gain_db 62.0]
    list [sizing::binding_short [dict create tt $inside ss_hot $short] $stretch_limits $sizing::choices {tt ss_hot}] \
        [sizing::binding_short [dict create ss_hot $short tt $inside] $stretch_limits $sizing::choices {tt ss_hot}]
} -result {{dc_gain at ss_hot with 3.33 % of margin (62 against 60)} {dc_gain at ss_hot with 3.33 % of margin (62 against 60)}}

# With both corners short the first of the figures is named, not the worse
test binding-short-both {with both corners short the row is named in both orders} -body {
    set a [dict replace $inside gain_db 62.0]
    set b [dict replace $inside gain_db 61.0]
    list [sizing::binding_short [dict create tt $a ss_hot $b] $stretch_limits $sizing::choices {tt ss_hot}] \
        [sizing::binding_short [dict create ss_hot $b tt $a] $stretch_limits $sizing::choices {tt ss_hot}]
} -result {{dc_gain at tt with 3.33 % of margin (62 against 60)} {dc_gain at ss_hot with 1.67 % of margin (61 against 60)}}

# An integer figure over an integer limit must not truncate the margin
test binding-short-integer {figures written as integers leave the same room as reals} -body {
    set integers {gain_db 80 gbw_mhz 10 pm_deg 75 idd_ua 200 low_vs_mid_db -2 high_vs_mid_db -2 vos_sigma_mv 1}
    sizing::binding_short [dict create tt $integers] $stretch_limits $sizing::choices {tt}
} -result {}

test binding-short-garbled {a garbled figure fails} -body {
    expr {[failure { short_with gain_db 8O {tt ss_hot} }] ne "no error"}
} -result 1

# as sizing::worst and sizing::check_rows do
test binding-short-missing {a listed corner without a figure fails} -body {
    set figures [dict create tt $inside ss_hot [dict remove $inside gain_db]]
    expr {[failure { sizing::binding_short $figures $stretch_limits $sizing::choices {tt ss_hot} }] ne "no error"}
} -result 1

# Two locked corners and a crossing, ss_cold, whose figures are worse
# than both and must not count. Each row's two values are given to tt
# and ss_hot in both orders.
set stretch_values {
    pm_deg    {75 74}   psrr_db   {63 59}  cmrr_db   {61 63}
    en_nv     {19 21}   rise_v_us {4 6}    fall_v_us {5.5 5.2}
}
set stretch_cold {pm_deg 50 psrr_db 40 cmrr_db 40 en_nv 40 rise_v_us 1 fall_v_us 1}
set stretch_active {phase_margin_70 73 psrr_1k 62 cmrr_1k 62 noise_1m 18}
set stretch_dropped {slew_rise {it leaves dc_gain short} slew_fall {the sizing stops with it}}

proc stretch_result {first second} {
    set figures {}
    foreach corner [list $first $second] index {0 1} {
        dict for {key pair} $::stretch_values { dict set figures $corner $key [lindex $pair $index] }
    }
    dict set figures ss_cold $::stretch_cold
    return [dict create figures $figures \
        state [dict create corners [dict create $first {} $second {}] stuck {psrr_1k {the mirror is at its width bound}}]]
}

proc outcomes {report} {
    lmap {row entry} $report {
        list $row [expr {[dict exists $entry predicted] ? [dict get $entry predicted] : "-"}] [dict get $entry outcome]
    }
}

test stretch-report {each outcome, worst over the locked corners, in both orders} -body {
    lmap order {{tt ss_hot} {ss_hot tt}} {
        outcomes [sizing::stretch_report [stretch_result {*}$order] $stretch_limits $stretch_active $stretch_dropped]
    }
} -result [lrepeat 2 [list \
    {phase_margin_70 74 met} \
    {psrr_1k 59 {missed: the mirror is at its width bound}} \
    {cmrr_1k 61 {met, short of its target}} \
    {noise_1m 21 {missed: the loop ended short of it}} \
    {slew_rise 4 {missed, not sized for: it leaves dc_gain short}} \
    {slew_fall 5.2 {met, not sized for: the sizing stops with it}} \
    {area - {not predicted}}]]

test stretch-report-entry {an active row carries its limit, sense and target} -body {
    set report [sizing::stretch_report [stretch_result tt ss_hot] $stretch_limits $stretch_active $stretch_dropped]
    list [dict get $report noise_1m] [dict get $report slew_rise] [dict get $report area]
} -result {{limit 20 sense max predicted 21 target 18 outcome {missed: the loop ended short of it}} {limit 5 sense min predicted 4 outcome {missed, not sized for: it leaves dc_gain short}} {limit 15000 sense max outcome {not predicted}}}

# Against the 73 deg target of the 70 deg row and the 18 nV/rtHz target
# of the 20 nV/rtHz row
test stretch-report-limits {just past the target and just past the row, both senses} -body {
    set result {}
    foreach {key row values} {pm_deg phase_margin_70 {73 72.99 70 69.99} en_nv noise_1m {18 18.01 20 20.01}} {
        foreach value $values {
            set figures [dict create tt [dict create $key $value]]
            set report [sizing::stretch_report [dict create figures $figures state {corners {tt {}} stuck {}}] \
                $stretch_limits $stretch_active {}]
            lappend result [dict get $report $row outcome]
        }
    }
    set result
} -result {met {met, short of its target} {met, short of its target} {missed: the loop ended short of it} met {met, short of its target} {met, short of its target} {missed: the loop ended short of it}}

test stretch-report-inactive {a row neither active nor dropped is met or missed against its row} -body {
    set report [sizing::stretch_report [stretch_result tt ss_hot] $stretch_limits {} {}]
    lmap row {phase_margin_70 psrr_1k cmrr_1k noise_1m} { dict get $report $row outcome }
} -result {met missed met missed}

test stretch-report-garbled {a garbled figure fails} -body {
    set result [stretch_result tt ss_hot]
    dict set result figures tt pm_deg 7O
    expr {[failure { sizing::stretch_report $result $stretch_limits $stretch_active {} }] ne "no error"}
} -result 1

test stretch-report-no-state {a result without its locked corners fails} -body {
    set result [stretch_result tt ss_hot]
    dict unset result state
    expr {[failure { sizing::stretch_report $result $stretch_limits $stretch_active {} }] ne "no error"}
} -result 1

test stretch-reference {the reference reports an outcome for each of the seven stretch rows} -body {
    set stretch [dict get [reference] stretch]
    list [dict keys $stretch] [lmap {row entry} $stretch { dict exists $entry outcome }]
} -result [list $stretch_rows {1 1 1 1 1 1 1}]

# ==================================================================
# Infeasible specification
# ==================================================================

# With C_L = 1 nF the output pole g_m2/(2 pi C_L) is near 0.5 MHz, so the
# 60 deg row cannot hold at the 5 MHz of the gbw row. The current that puts
# f2 at sigma f0 passes the supply row in the first pass, and the sizing
# stops there, naming the phase-margin row.
test infeasible-exit {kilnsize size stops with exit status 3, a specification that cannot be met} -body {
    lindex [infeasible_run] 0
} -result 3

test infeasible-row {the supply row stops the first pass and the phase-margin row is named} -body {
    set output [lindex [infeasible_run] 1]
    if {![regexp {^kilnsize: infeasible: row phase_margin cannot be met: f2 at sigma (\S+) times the GBW needs more than the supply row's 400 uA in the output stage$} \
            $output -> sigma]} {
        error "unexpected output: $output"
    }
    format %.2f $sigma
} -result 2.14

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
# R_Z and the shortest resistor
# ==================================================================

# Made-up passives: R = per_um * l + ends. 1p41 reaches 0.51 um at
# 1500 * 0.51 + 10 = 775 Ohm, 2p85 at 700 * 0.51 + 30 = 387 Ohm.
set rz_tab [dict create passives [dict create \
    sky130_fd_pr__res_xhigh_po_0p35 {7000 -250} \
    sky130_fd_pr__res_xhigh_po_1p41 {1500 10} \
    sky130_fd_pr__res_xhigh_po_2p85 {700 30} \
    sky130_fd_pr__res_xhigh_po_5p73 {350 25}]]

proc rz_pick {r} {
    set size [sizing::rz $::rz_tab $r]
    list [string range [dict get $size model] end-3 end] [dict get $size l]
}

test rz-narrow {775 Ohm keeps 1p41, its length rounded up to 0.55 um} -body {
    rz_pick 775
} -result {1p41 0.55}

test rz-past-narrow {774.9 Ohm would want 0.5099 um of 1p41 and takes 2p85} -body {
    rz_pick 774.9
} -result {2p85 1.1}

test rz-middle {387 Ohm keeps 2p85} -body {
    rz_pick 387
} -result {2p85 0.55}

test rz-past-middle {386.9 Ohm takes 5p73} -body {
    rz_pick 386.9
} -result {5p73 1.05}

test rz-below-widest {100 Ohm takes 5p73 at the shortest drawable length} -body {
    rz_pick 100
} -result {5p73 0.51}

test resistor-shortest {a length that rounds to the kit generator's 0.50 um is drawn at 0.51 um} -body {
    list [dict get [sizing::resistor $rz_tab sky130_fd_pr__res_xhigh_po_1p41 760] l] \
        [dict get [sizing::resistor $rz_tab sky130_fd_pr__res_xhigh_po_0p35 1000] l]
} -result {0.51 0.51}

test rz-missing-width {passives without one of R_Z's widths fail} -body {
    set tab $rz_tab
    dict unset tab passives sky130_fd_pr__res_xhigh_po_2p85
    failure { sizing::rz $tab 500 }
} -result {key "sky130_fd_pr__res_xhigh_po_2p85" not known in dictionary}

test rz-reference {the reference's R_Z is drawable: an xhigh_po of R_Z's widths, at least 0.51 um long} -body {
    set size [dict get [netlist::read_sizes views/kiln_opamp.sizes.tcl] RZ]
    list [expr {[dict get $size model] in $sizing::rz_models}] [expr {[dict get $size l] >= 0.51}]
} -result {1 1}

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
