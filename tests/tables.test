# ------------------------------------------------------------------
# tables.test   gm/ID table sweep, checks and lookups
# ------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases tables]
source [file join $here .. lib kilnsize tables.tcl]

# ==================================================================
# Helpers
# ==================================================================

proc case {name} {
    return [file join $::cases $name]
}

proc near {value expected {tolerance 1e-9}} {
    return [expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}]
}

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

# The tt sweep runs once and is shared by every test that needs it
proc tt_table {} {
    if {![info exists ::tt_result]} {
        set ::tt_result [list error "not run"]
        set corner {name tt process tt vdd 1.8 temp 27 res nom cap nom}
        set start [clock milliseconds]
        if {[catch {tables::sweep $corner [scratch]} path]} {
            set ::tt_result [list error $path]
        } else {
            set ::tt_seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            set ::tt_result [list ok $path [tables::read $path]]
        }
    }
    if {[lindex $::tt_result 0] ne "ok"} {
        error "tt sweep failed: [lindex $::tt_result 1]"
    }
    return [lindex $::tt_result 2]
}

set good [tables::read [case good.csv]]

# ==================================================================
# Table checks
# ==================================================================

test read-good {complete case reads with its axes} -body {
    list [dict get $good lengths] [dict get $good vsb] [dict get $good vds] \
        [dict get $good vgs]
} -result {{0.5 1.0} {0.0 0.2} {0.1 0.9} {0.3 0.5 0.7 0.9}}

test read-missing {missing file fails} -body {
    failure { tables::read [case no_such_table.csv] }
} -match glob -result {*no_such_table.csv: no such file}

test read-no-header {rows without a header fail} -body {
    failure { tables::read [case no_header.csv] }
} -match glob -result {*no header*}

test read-swapped {swapped V_DS and V_GS columns fail} -body {
    failure { tables::read [case swapped.csv] }
} -match glob -result {*header is 'type,l,vsb,vgs,vds,*expected 'type,l,vsb,vds,vgs,*}

test read-vds-zero {a V_DS = 0 row fails} -body {
    failure { tables::read [case vds_zero.csv] }
} -match glob -result {*line 3: V_DS is 0,*}

test read-truncated {rows missing at the end fail} -body {
    failure { tables::read [case truncated.csv] }
} -match glob -result {*incomplete grid, 59 of 64 points, first missing pfet L 1.0 V_SB 0.2 V_DS 0.1 V_GS 0.9}

test read-truncated-line {a row cut short fails} -body {
    failure { tables::read [case truncated_line.csv] }
} -match glob -result {*line 61: 6 fields, expected 13}

test read-no-pfet {a table without PFET rows fails} -body {
    failure { tables::read [case no_pfet.csv] }
} -match glob -result {*incomplete grid, no pfet rows}

test read-duplicate {a repeated row fails} -body {
    failure { tables::read [case duplicate.csv] }
} -match glob -result {*line 14: second row for nfet L 0.5 V_SB 0.2 V_DS 0.1 V_GS 0.7}

test read-garbled {a garbled number fails} -body {
    failure { tables::read [case garbled.csv] }
} -match glob -result {*line 24: gm_per_um '1.2e-0x5' is not a number}

test read-falling-above {I_D falling from 1.01 nA/um fails} -body {
    failure { tables::read [case falling_above.csv] }
} -match glob -result {*nfet L 0.5 V_SB 0.0 V_DS 0.9 falls from 1.01e-09 to 1.00e-09*not monotonic*}

test read-falling-below {I_D falling from 0.99 nA/um passes} -body {
    dict get [tables::read [case falling_below.csv]] lengths
} -result {0.5 1.0}

test read-no-current {a curve that never reaches 1 nA/um fails} -body {
    failure { tables::read [case no_current.csv] }
} -match glob -result {*pfet L 1.0 V_SB 0.2 V_DS 0.1 never exceeds*}

# Variants of good.csv with one edit each, written to a scratch folder
proc variant {name edits} {
    set fh [open [case good.csv]]
    set text [read $fh]
    close $fh
    set edited [string map $edits $text]
    if {$edited eq $text} { error "variant $name: the edit does not apply to good.csv" }
    set path [file join [scratch] $name.csv]
    set fh [open $path w]
    puts -nonewline $fh $edited
    close $fh
    return $path
}

# the row on line 10 of good.csv
set row10 "nfet,0.5,0,0.9,0.9,4e-06,2.4e-05,2e-07,0.6,0.25,2e-15,2.5e-16,6e-16"

test read-no-cm-column {a table of twelve columns without cm fails on its header} -body {
    set fh [open [case good.csv]]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    set path [file join [scratch] no_cm.csv]
    set fh [open $path w]
    puts $fh [lindex $lines 0]
    foreach line [lrange $lines 1 end] { puts $fh [join [lrange [split $line ,] 0 end-1] ,] }
    close $fh
    failure { tables::read $path }
} -match glob -result {*line 2: header is 'type,l,vsb,vds,vgs,id_per_um,gm_per_um,gds_per_um,vth,vdsat,cgg_per_um,cgd_per_um', expected 'type,l,vsb,vds,vgs,id_per_um,gm_per_um,gds_per_um,vth,vdsat,cgg_per_um,cgd_per_um,cm_per_um'}

test read-cm-missing {a row without its cm field fails} -body {
    failure { tables::read [variant cm_missing [list $row10 [string range $row10 0 end-6]]] }
} -match glob -result {*line 10: 12 fields, expected 13}

test read-cm-garbled {a garbled cm fails} -body {
    failure { tables::read [variant cm_garbled [list $row10 ${row10}q]] }
} -match glob -result {*line 10: cm_per_um '6e-16q' is not a number}

test read-cm-empty {an empty cm fails} -body {
    failure { tables::read [variant cm_empty [list $row10 [string range $row10 0 end-5]]] }
} -match glob -result {*line 10: cm_per_um '' is not a number}

test read-cm-nan {a cm of nan fails} -body {
    failure { tables::read [variant cm_nan [list $row10 [string range $row10 0 end-5]nan]] }
} -match glob -result {*line 10: cm_per_um 'nan' is not a number}

test read-type-extra {an extra row of type nmos fails naming its line} -body {
    set path [variant nmos [list $row10 "$row10\nnmos,0.5,0,0.9,0.9,4e-06,2.4e-05,2e-07,0.6,0.25,2e-15,2.5e-16,6e-16"]]
    failure { tables::read $path }
} -match glob -result {*line 11: type 'nmos' is not nfet or pfet}

test read-type-short {a row of type nfe fails naming its line} -body {
    failure { tables::read [variant nfe [list $row10 "nfe[string range $row10 4 end]"]] }
} -match glob -result {*line 10: type 'nfe' is not nfet or pfet}

# ==================================================================
# Lookups on the hand-made case
# ==================================================================

test lookup-grid {value on a grid point} -body {
    tables::lookup $good nfet 0.5 id 0.7 0.9 0
} -result 1e-6

test lookup-trilinear {value between points on every axis} -body {
    # id at V_GS 0.9 scales by 0.75 at V_DS 0.5 and by 0.9 at V_SB 0.1
    near [tables::lookup $good nfet 0.5 id 0.9 0.5 0.1] 2.7e-6
} -result 1

test lookup-vgs {value between V_GS points} -body {
    near [tables::lookup $good nfet 0.5 gm 0.8 0.9 0] 1.8e-5
} -result 1

test lookup-pfet {PFET values are its own} -body {
    list [near [tables::lookup $good pfet 0.5 id 0.9 0.9 0] 1.6e-6] \
        [tables::lookup $good pfet 1 vth 0.5 0.9 0.2]
} -result {1 1.0}

test lookup-length {L must be a table length} -body {
    list [tables::lookup $good nfet 1 cgg 0.9 0.9 0] \
        [failure { tables::lookup $good nfet 0.15 id 0.5 0.9 0 }]
} -result {4e-15 {tables: L 0.15 um is not in the table (0.5, 1.0 um)}}

test lookup-edges {grid edges pass, points just outside fail} -body {
    list [tables::lookup $good nfet 0.5 id 0.9 0.9 0.2] \
        [tables::lookup $good nfet 0.5 id 0.3 0.1 0] \
        [failure { tables::lookup $good nfet 0.5 id 0.901 0.9 0 }] \
        [failure { tables::lookup $good nfet 0.5 id 0.299 0.9 0 }] \
        [failure { tables::lookup $good nfet 0.5 id 0.5 0.099 0 }] \
        [failure { tables::lookup $good nfet 0.5 id 0.5 0.9 0.201 }] \
        [failure { tables::lookup $good nfet 0.5 id 0.5 0.9 -0.001 }]
} -result {3.2e-6 1e-9\
    {tables: V_GS 0.901 is outside the table (0.3 to 0.9)}\
    {tables: V_GS 0.299 is outside the table (0.3 to 0.9)}\
    {tables: V_DS 0.099 is outside the table (0.1 to 0.9)}\
    {tables: V_SB 0.201 is outside the table (0.0 to 0.2)}\
    {tables: V_SB -0.001 is outside the table (0.0 to 0.2)}}

test lookup-names {unknown type and quantity fail} -body {
    list [failure { tables::lookup $good nmos 0.5 id 0.5 0.9 0 }] \
        [failure { tables::lookup $good nfet 0.5 ro 0.5 0.9 0 }]
} -result {{tables: type 'nmos' is not nfet or pfet}\
    {tables: unknown quantity 'ro', expected one of id gm gds vth vdsat cgg cgd cm}}

test at-id {V_GS at a current density} -body {
    set point [tables::at_id $good nfet 0.5 2.5e-6 0.9 0]
    list [near [dict get $point vgs] 0.8] [near [dict get $point id] 2.5e-6] \
        [near [dict get $point gm] 1.8e-5] [lsort [dict keys $point]]
} -result {1 1 1 {cgd cgg cm gds gm id vdsat vgs vth}}

test at-id-pfet {V_GS at a current density of a PFET} -body {
    near [dict get [tables::at_id $good pfet 1 1.05e-7 0.9 0] vgs] 0.6
} -result 1

test at-id-range {current densities just outside the curve fail} -body {
    list [near [dict get [tables::at_id $good nfet 0.5 4e-6 0.9 0] vgs] 0.9] \
        [failure { tables::at_id $good nfet 0.5 4.01e-6 0.9 0 }] \
        [failure { tables::at_id $good nfet 0.5 1.99e-9 0.9 0 }]
} -match glob -result {1 {*I_D 4.01e-6 A/um*outside*} {*I_D 1.99e-9 A/um*outside*}}

# V_GS of a current density by a scan down the V_GS grid from the top,
# where I_D is monotonic, or "outside"
proc scan_vgs {table type l id vds vsb} {
    set axis [dict get $table vgs]
    set values [lmap vgs $axis { tables::lookup $table $type $l id $vgs $vds $vsb }]
    for {set k [expr {[llength $axis] - 1}]} {$k > 0} {incr k -1} {
        set high [lindex $values $k]
        set low [lindex $values $k-1]
        if {$high <= $tables::id_floor} { break }
        if {$low <= $id && $id <= $high} {
            set t [expr {$high > $low ? ($id - $low) / ($high - $low) : 0.0}]
            set a [lindex $axis $k-1]
            return [expr {$a + $t * ([lindex $axis $k] - $a)}]
        }
    }
    return outside
}

# Points where vgs_at_id and the scan differ by more than 1 uV, as
# {type l density vds vsb bisection scan}
proc scan_misses {table densities planes} {
    set result {}
    foreach type {nfet pfet} {
        foreach l [dict get $table lengths] {
            foreach {vds vsb} $planes {
                foreach density $densities {
                    set scanned [scan_vgs $table $type $l $density $vds $vsb]
                    if {[catch {tables::vgs_at_id $table $type $l $density $vds $vsb} found]} {
                        set found outside
                    }
                    if {($found eq "outside") != ($scanned eq "outside")
                            || ($found ne "outside" && abs($found - $scanned) > 1e-6)} {
                        lappend result [list $type $l $density $vds $vsb $found $scanned]
                    }
                }
            }
        }
    }
    return $result
}

test vgs-at-id-scan {bisection agrees with a scan of the grid on the hand-made case} -body {
    scan_misses $good {3e-10 5e-10 1e-9 1.5e-9 2e-9 1e-8 5e-8 3e-7 1e-6 2.5e-6 3.2e-6 4e-6 4.5e-6} \
        {0.9 0 0.1 0.2 0.5 0.1 0.3 0.05}
} -result {}

test vgs-at-id-outside {densities past either end fail with the range of the curve} -body {
    list [failure { tables::vgs_at_id $good nfet 0.5 4.01e-6 0.9 0 }] \
        [failure { tables::vgs_at_id $good nfet 0.5 1.99e-9 0.9 0 }] \
        [failure { tables::vgs_at_id $good nfet 1 3e-10 0.1 0.2 }]
} -result {{tables: I_D 4.01e-6 A/um of nfet L 0.5 is outside the table at V_DS 0.9 V_SB 0 (2e-09 to 4e-06 A/um)} {tables: I_D 1.99e-9 A/um of nfet L 0.5 is outside the table at V_DS 0.9 V_SB 0 (2e-09 to 4e-06 A/um)} {tables: I_D 3e-10 A/um of nfet L 1 is outside the table at V_DS 0.1 V_SB 0.2 (4e-10 to 8e-07 A/um)}}

test vgs-at-id-bad {a density that is not a positive number fails} -body {
    list [failure { tables::vgs_at_id $good nfet 0.5 0 0.9 0 }] [failure { tables::vgs_at_id $good nfet 0.5 1e-6x 0.9 0 }]
} -result {{tables: I_D '0' A/um must be a positive number} {tables: I_D '1e-6x' A/um must be a positive number}}

test at-gmid {V_GS at a gm/ID between grid points} -body {
    # gm and I_D are linear in V_GS between 0.5 and 0.7 V
    set point [tables::at_gmid $good nfet 0.5 16 0.9 0]
    list [near [dict get $point vgs] [expr {0.5 + 0.2 / 21.0}]] \
        [near [expr {[dict get $point gm] / [dict get $point id]}] 16]
} -result {1 1}

test at-gmid-range {gm/ID just inside and just outside 6 to 25 /V} -body {
    list [near [dict get [tables::at_gmid $good nfet 0.5 6.01 0.9 0] vgs] 0.9 1e-2] \
        [near [dict get [tables::at_gmid $good nfet 0.5 24.99 0.9 0] vgs] 0.3 1e-2] \
        [failure { tables::at_gmid $good nfet 0.5 5.99 0.9 0 }] \
        [failure { tables::at_gmid $good nfet 0.5 25.01 0.9 0 }]
} -match glob -result {1 1 {*gm/ID 5.99 /V*outside*(6 to 25 /V)} {*gm/ID 25.01 /V*outside*(6 to 25 /V)}}

# ==================================================================
# Deck
# ==================================================================

test deck-text {deck loads the corner's model sets once and sweeps V_DS from 50 mV} -body {
    set text [tables::deck {name ss_hot process ss vdd 1.8 temp 125 res high cap high}]
    list [regexp -all -line {^\.include .*/continuous/parameters_fet_ss\.spice$} $text] \
        [regexp -all -line {^\.include .*/continuous/parameters_res_high\.spice$} $text] \
        [regexp -all -line {^\.include .*/continuous/parameters_cap_high\.spice$} $text] \
        [regexp -all -line {^\.include .*/continuous/models_fet\.spice$} $text] \
        [regexp -all -line {^\.include .*/rescap/res_high__cap_high\.spice$} $text] \
        [regexp -line {^\.temp 125$} $text] \
        [regexp -all -line {^Xn\d d  g  0  bn sky130_fd_pr__nfet_01v8 W=5 L=[0-9.]+ nf=1$} $text] \
        [regexp -all -line {^Xp\d dp gp sp bp sky130_fd_pr__pfet_01v8 W=5 L=[0-9.]+ nf=1$} $text] \
        [regexp -line {^  dc vgs 0 1\.8 0\.025 vds 0\.05 1\.8 0\.05$} $text] \
        [regexp -line {^foreach vsb 0 0\.1 0\.2 0\.3 0\.4$} $text]
} -result [list 1 1 1 1 1 1 [llength $tables::lengths] [llength $tables::lengths] 1 1]

test deck-nominal {a corner without res and cap takes the typical sets} -body {
    set text [tables::deck {name tt process tt vdd 1.8 temp 27}]
    list [regexp -all -line {parameters_res_nom\.spice$} $text] \
        [regexp -all -line {/rescap/res_typical__cap_typical\.spice$} $text]
} -result {1 1}

test deck-no-pdk {deck without PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure { tables::deck {name tt process tt vdd 1.8 temp 27} }]
    set ::env(PDK_ROOT) $saved
    set message
} -match glob -result {*PDK_ROOT is not set*}

test deck-no-temp {corner without a temperature fails} -body {
    failure { tables::deck {name tt process tt vdd 1.8} }
} -result {tables: corner tt has no temp}

# ==================================================================
# ngspice runs
# ==================================================================

test sweep-nokit {unknown process fails and names the corner} -body {
    failure { tables::sweep {name bad process nokit vdd 1.8 temp 27} [scratch] }
} -result {tables: corner bad: the kit has no parameters_fet_nokit.spice}

test sweep-error-line {an ngspice error line fails though the exit is 0} -body {
    set dir [scratch]
    file copy [case control_error.sp] $dir
    failure { tables::run_ngspice probe $dir control_error.sp run.log }
} -match glob -result {tables: corner probe: ngspice reported 'Error: no such vector nowhere'*}

test sweep-tt-file {tt sweep writes the full grid} -body {
    tt_table
    set fh [open [lindex $::tt_result 1]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set table [tt_table]
    list [string match "# kilnsize tables::sweep: corner tt,*" [lindex $lines 0]] \
        [lindex $lines 2] [expr {[llength $lines] - 3}] \
        [dict get $table lengths] [llength [dict get $table vgs]] \
        [lindex [dict get $table vds] 0] [llength [dict get $table vds]] \
        [dict get $table vsb]
} -result [list 1 type,l,vsb,vds,vgs,id_per_um,gm_per_um,gds_per_um,vth,vdsat,cgg_per_um,cgd_per_um,cm_per_um \
    [expr {2 * [llength $tables::lengths] * 5 * 36 * 73}] [lmap l $tables::lengths { expr {double($l)} }] \
    73 0.05 36 {0.0 0.1 0.2 0.3 0.4}]

test sweep-tt-nfet {tt NFET L = 0.5 um is plausible} -body {
    set table [tt_table]
    set point [tables::at_id $table nfet 0.5 1e-8 0.9 0]
    set gmid [expr {[dict get $point gm] / [dict get $point id]}]
    set vth [dict get $point vth]
    set body [tables::lookup $table nfet 0.5 vth 0.6 0.9 0.4]
    list [expr {$gmid > 20 && $gmid < 35}] [expr {$vth > 0.3 && $vth < 0.8}] \
        [expr {$body > $vth}]
} -result {1 1 1}

test sweep-tt-pfet {tt PFET L = 0.5 um is plausible and positive} -body {
    set table [tt_table]
    set point [tables::at_id $table pfet 0.5 1e-8 0.9 0]
    set gmid [expr {[dict get $point gm] / [dict get $point id]}]
    set vth [dict get $point vth]
    set on [tables::lookup $table pfet 0.5 id 1.8 1.8 0]
    list [expr {$gmid > 10 && $gmid < 35}] [expr {$vth > 0.6 && $vth < 1.2}] \
        [expr {$on > 1e-5 && $on < 1e-3}]
} -result {1 1 1}

test sweep-tt-caps {tt capacitances include overlap and C_gd < C_gg} -body {
    set table [tt_table]
    set result {}
    foreach type {nfet pfet} {
        set cgg [tables::lookup $table $type 0.5 cgg 1.2 0.9 0]
        set cgd [tables::lookup $table $type 0.5 cgd 1.2 0.9 0]
        set gds [tables::lookup $table $type 0.5 gds 1.2 0.9 0]
        lappend result [expr {$cgd > 1e-17 && $cgd < $cgg && $cgg < 1e-14 && $gds > 0}]
    }
    set result
} -result {1 1}

# In saturation the drain charge takes about a third of the intrinsic
# gate charge, so cm lies between a tenth and a half of C_gg.
test sweep-tt-transcapacitance {tt cm is positive and a fraction of C_gg in saturation} -body {
    set table [tt_table]
    set result {}
    foreach type {nfet pfet} {
        set point [tables::at_id $table $type 2 1e-6 0.9 0]
        set ratio [expr {[dict get $point cm] / [dict get $point cgg]}]
        lappend result [expr {$ratio > 0.1 && $ratio < 0.5}]
    }
    set result
} -result {1 1}

# Below 1 nA/um ngspice leaves noise of either sign, and the planes
# between grid points mix it with the curve above.
test vgs-at-id-scan-tt {bisection agrees with a scan of the grid on the tt sweep} -body {
    set densities {}
    foreach decade {-11 -10 -9 -8 -7 -6 -5 -4 -3} {
        foreach step {1 2 5} { lappend densities [expr {$step * pow(10, $decade)}] }
    }
    scan_misses [tt_table] $densities {0.05 0 0.9 0 0.375 0.15 1.8 0.4 0.07 0.33}
} -result {}

# ==================================================================
# Passives
# ==================================================================

# Hand figures: xhigh_po is 2000 ohm per square, so 0.35 um drawn width
# gives 5.7 kohm per um before the kit's width loss; MIM is 2 fF per um2.
test passives-tt "tt resistors and MIM near their sheet values" -body {
    tt_table
    set path [file join [file dirname [lindex $::tt_result 1]] tt.passives.csv]
    set p [tables::read_passives $path]
    lassign [dict get $p sky130_fd_pr__res_xhigh_po_0p35] r35
    lassign [dict get $p sky130_fd_pr__res_xhigh_po_1p41] r141
    lassign [dict get $p mim] area
    list [expr {$r35 > 5.7e3 && $r35 < 1.0e4}] [expr {$r141 > 1.3e3 && $r141 < 1.8e3}] \
        [expr {$area > 1.8e-15 && $area < 2.2e-15}]
} -result {1 1 1}

test passives-missing "a missing passives file fails" -body {
    failure { tables::read_passives [file join [scratch] none.passives.csv] }
} -match glob -result {*no such file}

test passives-garbled "a garbled passives row fails" -body {
    set path [file join [scratch] bad.passives.csv]
    set fh [open $path w]
    puts $fh "part,slope,offset\nmim,2e-15x,1e-16"
    close $fh
    failure { tables::read_passives $path }
} -match glob -result {*cannot read 'mim,2e-15x,1e-16'}

test passives-short "a passives file without the MIM row fails" -body {
    set path [file join [scratch] short.passives.csv]
    set fh [open $path w]
    puts $fh "part,slope,offset"
    foreach model {0p35 0p69 1p41 2p85 5p73} { puts $fh "sky130_fd_pr__res_xhigh_po_$model,7e3,0" }
    close $fh
    failure { tables::read_passives $path }
} -match glob -result {*no entry for mim}

# ==================================================================
# Drain noise
# ==================================================================

set noise_header "type,l,vgs,id_per_um,gm_per_um,thermal_per_um,flicker_per_um"
set first_length [lindex $tables::lengths 0]
set last_length [lindex $tables::lengths end]

proc noise_lines {} {
    set fh [open [case good.noise.csv]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return $lines
}

proc noise_write {name lines} {
    set path [file join [scratch] $name.noise.csv]
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
    return $path
}

# Index in lines of the row of type and L at V_GS
proc noise_row {lines type l vgs} {
    set k 0
    foreach line $lines {
        lassign [split $line ,] row_type row_l row_vgs
        if {$row_type eq $type && [string is double -strict $row_l] && $row_l == $l
                && $row_vgs == $vgs} {
            return $k
        }
        incr k
    }
    error "good.noise.csv has no $type row at L $l V_GS $vgs"
}

# good.noise.csv with one row replaced, or removed when replacement is
# empty, and the line number of that row
proc noise_variant {name type l vgs replacement} {
    set lines [noise_lines]
    set k [noise_row $lines $type $l $vgs]
    if {$replacement eq ""} {
        set lines [lreplace $lines $k $k]
    } else {
        lset lines $k $replacement
    }
    return [list [noise_write $name $lines] [expr {$k + 1}]]
}

# Message of read_noise on a variant, with the row's line as LINE
proc noise_failure {name type l vgs replacement} {
    lassign [noise_variant $name $type $l $vgs $replacement] path line
    return [string map [list "line $line:" "line LINE:"] [failure { tables::read_noise $path }]]
}

set noise_good [tables::read_noise [case good.noise.csv]]

# Reader

test noise-read-good {every type and table length holds its three rows by current} -body {
    set misses {}
    foreach type {nfet pfet} {
        foreach l $tables::lengths {
            set rows [dict get $noise_good [list $type [expr {double($l)}]]]
            set currents [lmap row $rows { lindex $row 0 }]
            if {[llength $rows] != 3 || $currents ne [lsort -real $currents]} {
                lappend misses "$type $l"
            }
        }
    }
    list $misses [dict get $noise_good [list pfet [expr {double($last_length)}]]]
} -result {{} {{5e-10 1.5e-08 5e-29 1e-30} {5e-08 1.2e-06 4e-27 5e-28} {5e-06 6e-05 2e-25 2.5e-24}}}

test noise-read-missing {a missing noise file fails} -body {
    failure { tables::read_noise [file join [scratch] none.noise.csv] }
} -match glob -result {*none.noise.csv: no such file}

test noise-read-header {a wrong or absent header fails} -body {
    set lines [noise_lines]
    set k [lsearch -exact $lines $noise_header]
    set swapped [lreplace $lines $k $k "type,l,vgs,id_per_um,gm_per_um,flicker_per_um,thermal_per_um"]
    set headless [lreplace $lines 0 $k]
    list [failure { tables::read_noise [noise_write swapped $swapped] }] \
        [failure { tables::read_noise [noise_write headless $headless] }] \
        [failure { tables::read_noise [noise_write empty {}] }]
} -match glob -result {{*line 3: wrong header 'type,l,vgs,id_per_um,gm_per_um,flicker_per_um,thermal_per_um'}\
    {*line 1: wrong header 'nfet,*'} {*empty.noise.csv: no header}}

test noise-read-short {a row of six fields fails} -body {
    noise_failure short nfet $first_length 0.6 "nfet,$first_length,0.6,1e-07,2e-06,8e-27"
} -match glob -result "*line LINE: cannot read 'nfet,$first_length,0.6,1e-07,2e-06,8e-27'"

test noise-read-garbled {a letter, an empty field, nan and inf fail} -body {
    lmap field {2.5e-0x8 {} nan NaN inf -Inf} {
        noise_failure garbled nfet $first_length 0.4 "nfet,$first_length,0.4,1e-09,$field,1e-28,4e-30"
    }
} -match glob -result {{*line LINE: '2.5e-0x8' is not a number} {*line LINE: '' is not a number}\
    {*line LINE: 'nan' is not a number} {*line LINE: 'NaN' is not a number}\
    {*line LINE: 'inf' is not a number} {*line LINE: '-Inf' is not a number}}

# tables::read rejects every letter but the exponent's
test noise-read-hex {a hexadecimal field fails} -body {
    noise_failure hex pfet $last_length 0.6 "pfet,$last_length,0.6,5e-08,0x10,4e-27,5e-28"
} -match glob -result {*line LINE: '0x10' is not a number}

test noise-read-type {a type that is not nfet or pfet fails} -body {
    noise_failure nmos nfet $last_length 0.8 "nmos,$last_length,0.8,1e-05,0.0001,4e-25,1e-23"
} -match glob -result {*line LINE: type 'nmos' is not nfet or pfet}

test noise-read-not-positive {a zero or negative current, g_m or thermal noise fails} -body {
    set fields {1e-07 2e-06 8e-27 2e-27}
    set result {}
    foreach position {0 1 2} {
        foreach value {0 -1e-30} {
            set row [join [concat pfet $first_length 0.6 [lreplace $fields $position $position $value]] ,]
            lappend result [noise_failure not_positive pfet $first_length 0.6 $row]
        }
    }
    lsort -unique $result
} -match glob -result {{*line LINE: current, g_m and thermal noise must be above 0}}

test noise-read-small {a thermal noise of 1e-40 and a flicker of zero pass} -body {
    lassign [noise_variant small nfet $last_length 0.6 "nfet,$last_length,0.6,1e-07,2e-06,1e-40,0"] path
    lindex [dict get [tables::read_noise $path] [list nfet [expr {double($last_length)}]]] 1
} -result {1e-07 2e-06 1e-40 0}

test noise-read-flicker {a negative flicker noise fails} -body {
    noise_failure flicker nfet $last_length 0.6 "nfet,$last_length,0.6,1e-07,2e-06,8e-27,-1e-30"
} -match glob -result {*line LINE: *}

test noise-read-rows {one row of a length fails, two pass} -body {
    set lines [noise_lines]
    foreach vgs {0.4 0.6} {
        set k [noise_row $lines pfet $last_length $vgs]
        set lines [lreplace $lines $k $k]
    }
    lassign [noise_variant two pfet $last_length 0.4 ""] two
    list [failure { tables::read_noise [noise_write one $lines] }] \
        [llength [dict get [tables::read_noise $two] [list pfet [expr {double($last_length)}]]]]
} -match glob -result "{*one.noise.csv: fewer than two rows for pfet L $last_length} 2"

test noise-read-one-current {two rows at one current fail, a current 1 ppm above passes} -body {
    lassign [noise_variant same nfet $first_length 0.6 "nfet,$first_length,0.6,1e-09,2e-06,8e-27,2e-27"] same
    lassign [noise_variant above nfet $first_length 0.6 "nfet,$first_length,0.6,1.000001e-09,2e-06,8e-27,2e-27"] above
    list [failure { tables::read_noise $same }] \
        [lindex [dict get [tables::read_noise $above] [list nfet [expr {double($first_length)}]]] 1 0]
} -match glob -result "{*: two rows of nfet L $first_length at one current} 1.000001e-09"

# Interpolation

# Between the rows at 0.1 and 10 uA/um of the NFET, 1 uA/um is the log
# midpoint, so both noises are the geometric means of the rows:
#
#   thermal = sqrt(8e-27 x 4e-25) = 5.656854e-26 A^2/Hz per um
#   flicker = sqrt(2e-27 x 1e-23) = 1.414214e-25 A^2/Hz per um
#
# and for the PFET at 0.5 uA/um, between 0.05 and 5 uA/um:
#
#   thermal = sqrt(4e-27 x 2e-25)   = 2.828427e-26 A^2/Hz per um
#   flicker = sqrt(5e-28 x 2.5e-24) = 3.535534e-26 A^2/Hz per um
test noise-at-midpoint {noise at the log midpoint of two rows is their geometric mean} -body {
    set n [tables::noise_at $noise_good nfet $first_length 1e-6]
    set p [tables::noise_at $noise_good pfet $last_length 5e-7]
    list [near [dict get $n thermal] 5.656854e-26 1e-6] [near [dict get $n flicker] 1.414214e-25 1e-6] \
        [near [dict get $p thermal] 2.828427e-26 1e-6] [near [dict get $p flicker] 3.535534e-26 1e-6]
} -result {1 1 1 1}

test noise-at-edges {the lowest and highest rows pass, densities just past them fail} -body {
    set low [tables::noise_at $noise_good nfet $last_length 1e-9]
    set high [tables::noise_at $noise_good nfet $last_length 1e-5]
    list [near [dict get $low thermal] 1e-28] [near [dict get $low flicker] 4e-30] \
        [near [dict get $high thermal] 4e-25] [near [dict get $high flicker] 1e-23] \
        [failure { tables::noise_at $noise_good nfet $last_length 0.999e-9 }] \
        [failure { tables::noise_at $noise_good nfet $last_length 1.001e-5 }]
} -match glob -result {1 1 1 1\
    {tables: nfet L * at 9.99e-10 A/um lies outside the noise rows (1e-09 to 1e-05)}\
    {tables: nfet L * at 1e-05 A/um lies outside the noise rows (1e-09 to 1e-05)}}

test noise-at-order {rows in falling or mixed order give the same noise} -body {
    set lines [noise_lines]
    set low [noise_row $lines nfet $first_length 0.4]
    set high [noise_row $lines nfet $first_length 0.8]
    set falling [lreplace $lines $low $high {*}[lreverse [lrange $lines $low $high]]]
    set middle [noise_row $lines pfet $first_length 0.6]
    set mixed [lreplace $lines $middle-1 $middle [lindex $lines $middle] [lindex $lines $middle-1]]
    set falling [tables::read_noise [noise_write falling $falling]]
    set mixed [tables::read_noise [noise_write mixed $mixed]]
    set misses {}
    foreach {type density} {nfet 3e-9 nfet 1e-6 pfet 1e-9 pfet 5e-7} {
        set expected [tables::noise_at $noise_good $type $first_length $density]
        foreach noise [list $falling $mixed] {
            if {[tables::noise_at $noise $type $first_length $density] ne $expected} {
                lappend misses "$type $density"
            }
        }
    }
    set misses
} -result {}

# A zero flicker row is interpolated linearly in log I_D, so half way to
# the row of 2e-27 at 0.1 uA/um it is 1e-27.
test noise-at-flicker-zero {a flicker of zero in one row} -body {
    lassign [noise_variant flicker_zero nfet $first_length 0.4 "nfet,$first_length,0.4,1e-09,2.5e-08,1e-28,0"] path
    set noise [tables::read_noise $path]
    set n [tables::noise_at $noise nfet $first_length 1e-8]
    list [dict get [tables::noise_at $noise nfet $first_length 1e-9] flicker] \
        [near [dict get $n flicker] 1e-27 1e-9] [near [dict get $n thermal] 8.944272e-28 1e-6]
} -result {0.0 1 1}

test noise-at-bad {a garbled or missing density, type or length fails} -body {
    set result {}
    foreach density {0 -1e-6 abc {} nan} {
        lappend result [expr {[failure { tables::noise_at $noise_good nfet $first_length $density }] ne "no error"}]
    }
    set longest [expr {2 * [tcl::mathfunc::max 8 {*}$tables::lengths]}]
    lappend result [failure { tables::noise_at $noise_good nmos $first_length 1e-6 }] \
        [failure { tables::noise_at $noise_good pfet $longest 1e-6 }]
} -match glob -result {1 1 1 1 1 {tables: no noise rows for nmos L *} {tables: no noise rows for pfet L *}}

# Writer

# Made-up wrdata dumps of the noise runs: a names line and a values line,
# the frequency first, as ngspice writes them with wr_singlescale. Every
# value grows with the V_GS point k and the length i, and the PFET
# currents are negative.
proc noise_dumps {} {
    set dir [scratch]
    set k 0
    foreach vgs [tables::axis {*}$tables::noise_vgs] {
        incr k
        set names frequency
        set values [format %.10e $tables::noise_frequency]
        foreach type {nfet pfet} {
            set model [dict get $tables::models $type]
            set sign [expr {$type eq "nfet" ? 1 : -1}]
            for {set i 1} {$i <= [llength $tables::lengths]} {incr i} {
                set tag [string index $type 0]$i
                lappend names id_$tag gm_$tag onoise.m.x$tag.m$model.id onoise.m.x$tag.m$model.1overf
                foreach value [list [expr {$sign * $k * $i * 1e-6}] [expr {$k * $i * 1e-5}] \
                        [expr {$k * $i * 1e-12}] [expr {$k * $i * 2e-12}]] {
                    lappend values [format %.10e $value]
                }
            }
        }
        set fh [open [file join $dir noise_$vgs] w]
        puts $fh " [join $names]"
        puts $fh " [join $values]"
        close $fh
    }
    return $dir
}

# The dump of the V_GS point at index k, as its path and lines
proc noise_dump {dir k} {
    set path [file join $dir noise_[lindex [tables::axis {*}$tables::noise_vgs] $k]]
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    return [list $path $lines]
}

proc noise_dump_write {path lines} {
    set fh [open $path w]
    puts $fh [join $lines \n]
    close $fh
}

# Rows of the written file that differ from the dumps, as
# {type l vgs row}: currents and g_m as magnitudes over the width,
# densities squared over the width
proc noise_written_misses {path} {
    set fh [open $path]
    set lines [lrange [split [string trim [read $fh]] \n] 2 end]
    close $fh
    set misses {}
    set expected {}
    set k 0
    foreach vgs [tables::axis {*}$tables::noise_vgs] {
        incr k
        foreach type {nfet pfet} {
            set i 0
            foreach l $tables::lengths {
                incr i
                set w $tables::width
                lappend expected [list $type $l [format %.4g $vgs] [expr {$k * $i * 1e-6 / $w}] \
                    [expr {$k * $i * 1e-5 / $w}] [expr {pow($k * $i * 1e-12, 2) / $w}] \
                    [expr {pow($k * $i * 2e-12, 2) / $w}]]
            }
        }
    }
    if {[llength $lines] != [llength $expected]} {
        return "[llength $lines] rows, expected [llength $expected]"
    }
    foreach line $lines row $expected {
        set fields [split $line ,]
        set same [expr {[lrange $fields 0 2] eq [lrange $row 0 2]}]
        foreach field [lrange $fields 3 end] value [lrange $row 3 end] {
            if {![near $field $value 1e-6]} { set same 0 }
        }
        if {!$same} { lappend misses [concat [lrange $row 0 2] [list $line]] }
    }
    return $misses
}

test noise-write-good {densities are written squared over the width, currents as magnitudes} -body {
    set dir [noise_dumps]
    tables::write_noise probe $dir
    set path [file join $dir probe.noise.csv]
    set fh [open $path]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    set noise [tables::read_noise $path]
    list [string match "# kilnsize tables::sweep: drain noise of corner probe at 1e+06 Hz*" [lindex $lines 0]] \
        [lindex $lines 1] [noise_written_misses $path] \
        [llength [dict get $noise [list pfet [expr {double($last_length)}]]]] \
        [lsort [glob -tails -directory $dir *]]
} -result [list 1 $noise_header {} [llength [tables::axis {*}$tables::noise_vgs]] probe.noise.csv]

test noise-write-missing {a missing dump fails} -body {
    set dir [noise_dumps]
    lassign [noise_dump $dir 3] path
    file delete $path
    failure { tables::write_noise probe $dir }
} -result "tables: corner probe: ngspice wrote no noise_[lindex [tables::axis {*}$tables::noise_vgs] 3]"

test noise-write-three-lines {a dump of three lines fails} -body {
    set dir [noise_dumps]
    lassign [noise_dump $dir end] path lines
    noise_dump_write $path [linsert $lines end [lindex $lines end]]
    failure { tables::write_noise probe $dir }
} -match glob -result {tables: corner probe: noise_* has 3 lines, expected 2}

test noise-write-no-vector {a dump without the flicker noise of one PFET fails} -body {
    set dir [noise_dumps]
    lassign [noise_dump $dir 0] path lines
    set vector onoise.m.xp[llength $tables::lengths].m[dict get $tables::models pfet].1overf
    lset lines 0 [string map [list " $vector" " onoise_total"] [lindex $lines 0]]
    noise_dump_write $path $lines
    failure { tables::write_noise probe $dir }
} -match glob -result "tables: corner probe: no onoise.m.xp[llength $tables::lengths].msky130_fd_pr__pfet_01v8.1overf in noise_*"

test noise-write-not-number {a thermal noise value of abc fails} -body {
    set dir [noise_dumps]
    lassign [noise_dump $dir 1] path lines
    set names [lindex $lines 0]
    set values [lindex $lines 1]
    set position [lsearch -exact $names onoise.m.xn1.m[dict get $tables::models nfet].id]
    lset values $position abc
    noise_dump_write $path [list " [join $names]" " [join $values]"]
    failure { tables::write_noise probe $dir }
} -match glob -result {tables: corner probe: onoise.m.xn1.msky130_fd_pr__nfet_01v8.id is 'abc' in noise_*}

# string is double takes nan and inf as numbers
test noise-write-not-finite {a thermal noise of nan or inf fails} -body {
    lmap value {nan inf} {
        set dir [noise_dumps]
        lassign [noise_dump $dir 1] path lines
        set names [lindex $lines 0]
        set values [lindex $lines 1]
        lset values [lsearch -exact $names onoise.m.xn1.m[dict get $tables::models nfet].id] $value
        noise_dump_write $path [list " [join $names]" " [join $values]"]
        expr {[failure { tables::write_noise probe $dir }] ne "no error"}
    }
} -result {1 1}

# Sweep

# The kit's models use tnoimod = 1. In build/tables/tt.noise.csv the
# thermal noise at the first row above 1 uA/um lay between 0.9 and 2.3
# times 4kT g_m for every type and length, so a band of 0.5 to 3 catches
# a lost square or a lost width.
test noise-tt-sweep {tt sweep writes noise rows at every length, thermal noise near 4kT g_m} -body {
    tt_table
    set noise [tables::read_noise [file join [file dirname [lindex $::tt_result 1]] tt.noise.csv]]
    set count [llength [tables::axis {*}$tables::noise_vgs]]
    set four_kt [expr {4 * 1.380649e-23 * 300.15}]
    set misses {}
    foreach type {nfet pfet} {
        foreach l $tables::lengths {
            set rows [dict get $noise [list $type [expr {double($l)}]]]
            foreach row $rows {
                if {[lindex $row 0] >= 1e-6} break
            }
            lassign $row id gm thermal flicker
            set gamma [expr {$thermal / ($four_kt * $gm)}]
            if {[llength $rows] != $count || $id < 1e-6 || $gamma < 0.5 || $gamma > 3 || $flicker <= 0} {
                lappend misses [list $type $l [llength $rows] $gamma $flicker]
            }
        }
    }
    set misses
} -result {}

if {[info exists tt_seconds]} {
    puts "tt sweep took $tt_seconds s"
}

# ==================================================================
# Summary
# ==================================================================

foreach dir $scratch_dirs { file delete -force $dir }
foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
