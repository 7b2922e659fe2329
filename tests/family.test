# ------------------------------------------------------------------
# family.test   family members and the summary of their runs
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases family]
foreach file {spec family} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

proc case {name} {
    return [file join $::cases $name]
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

proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc text {path} {
    set fh [open $path]
    set result [read $fh]
    close $fh
    return $result
}

# A made-up run folder with specs/ and out/
proc run_folder {} {
    set dir [scratch]
    file mkdir [file join $dir specs] [file join $dir out]
    return $dir
}

# A signoff report of signoff's own making (tests/fixtures/family), or
# one written here (tests/cases/family), as the report of member NAME
proc report {dir name file} {
    set source [file join $::root tests fixtures family $file]
    if {![file exists $source]} { set source [case $file] }
    set text [text $source]
    regsub {"name": "[^"]*"} $text "\"name\": \"family-$name\"" text
    put [file join $dir signoff family-$name report.json] $text
}

# One member of a made-up run. -spec names a case file, or is empty for
# none. -size is sized, infeasible, refused, crash or none, with the exit
# status of kilnsize size for each (README, exit statuses). -check names a
# check_NAME.txt case, or none. -status is the check's exit status, which
# otherwise follows the FAIL rows of the case: 3 with one, 0 without.
# -layout is the exit status of the drawing, -member that of kilnsize
# member, -signoff that of signoff run (drc and lvs), and -report the
# report file, or none.
proc member {dir name args} {
    set o [dict merge {-spec met.tcl -size sized -check met -status "" -layout 0 -member 0 -signoff ""
        -report report_pass.json} $args]
    if {[dict get $o -spec] ne ""} {
        file copy [case [dict get $o -spec]] [file join $dir specs $name.tcl]
    }
    set out [file join $dir out $name]
    file mkdir $out
    switch -- [dict get $o -size] {
        sized {
            put $out/size.log [text [case size_sized.log]]
            put $out/size.status "0\n"
            put $out/sizes.tcl "set sizes {}\n"
            put $out/netlist.log ""
            put $out/netlist.status "0\n"
        }
        infeasible {
            put $out/size.log [text [case size_infeasible.log]]
            put $out/size.status "3\n"
        }
        refused {
            put $out/size.log [text [case size_refused.log]]
            put $out/size.status "2\n"
        }
        crash {
            put $out/size.log [text [case size_crash.log]]
            put $out/size.status "1\n"
        }
    }
    if {[dict get $o -size] eq "sized" && [dict get $o -check] ne "none"} {
        set check [text [case check_[dict get $o -check].txt]]
        put $out/check/check.txt $check
        put $out/check.log [text [case check.log]]
        set status [dict get $o -status]
        if {$status eq ""} { set status [expr {[regexp {FAIL} $check] ? 3 : 0}] }
        put $out/check.status "$status\n"
    }
    if {[dict get $o -size] eq "sized" && [dict get $o -layout] ne "none"} {
        put $out/layout.status "[dict get $o -layout]\n"
        put $out/layout.log "layout: MN is too short for its bulk tie below the gate jumper\n"
        if {[dict get $o -layout] == 0} {
            put $out/member.status "[dict get $o -member]\n"
            put $out/member.log "member: signoff/opamp.toml, \[\[corner\]\]: no rule for the block \[\[corner\]\]\n"
        }
        if {[dict get $o -layout] == 0 && [dict get $o -member] == 0} {
            set report [dict get $o -report]
            set status [dict get $o -signoff]
            if {$status eq ""} { set status [expr {[string match *fail* $report] ? 1 : 0}] }
            put $out/signoff.status "$status\n"
            put $out/signoff.log "SIGNOFF PARTIAL family-$name (not signed off)\n"
            if {$report ne "none"} { report $dir $name $report }
        }
    }
    return $out
}

# The summary of a made-up run with the family rows given, beside a row
# of another kind that the summary leaves alone
proc summary {dir {rows ""}} {
    put $dir/pending "# pending of a made-up run\nkilnsize:stretch:area    not met\n$rows"
    return [family::summarize $dir/specs $dir/out $dir/pending $dir/signoff]
}

# name and outcome of each member, with the reasons of a miss
proc outcomes {summary} {
    lmap result [dict get $summary members] {
        set text [dict get $result outcome]
        if {[llength [dict get $result reasons]]} { append text ": [join [dict get $result reasons] {; }]" }
        list [dict get $result name] $text
    }
}

proc problems {summary} {
    return [dict get $summary problems]
}

# Exit code and output of bin/family
proc family {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root bin family] {*}$args 2>@1
    } output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error "family did not run: $output" }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# ==================================================================
# Outcomes of a sized member
# ==================================================================

test member-met {a member that meets every row and prediction} -body {
    set dir [run_folder]
    member $dir alpha
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -result {{{alpha met}} {}}

test member-gbw-past {GBW predicted 20.1 % off is a miss, and fails without its pending row} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -match glob -result {{{alpha {miss: gbw_mhz prediction off by 20.1 % at tt}}} {{alpha misses (gbw_mhz prediction off by 20.1 % at tt) and */pending has no row kilnsize:family:alpha}}}

test member-gbw-past-listed {the same miss with its pending row passes} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    problems [summary $dir "kilnsize:family:alpha   GBW prediction 20.1 % off at tt\n"]
} -result {}

test member-gbw-limit {GBW predicted exactly 20 % high and 20 % low is met} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_limit
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -result {{{alpha met}} {}}

test member-pm-worst-tt {the worse phase-margin error is named, tt first} -body {
    set dir [run_folder]
    member $dir alpha -check pm_worst_tt
    outcomes [summary $dir]
} -result {{alpha {miss: pm_deg prediction off by 25.0 % at tt}}}

test member-pm-worst-ss-hot {the worse phase-margin error is named, ss_hot second} -body {
    set dir [run_folder]
    member $dir alpha -check pm_worst_ss_hot
    outcomes [summary $dir]
} -result {{alpha {miss: pm_deg prediction off by 25.0 % at ss_hot}}}

test member-row-worst-tt {the lowest simulated GBW under its row is named, tt first} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_low_tt
    outcomes [summary $dir]
} -result {{alpha {miss: simulated gbw_mhz 4.500 at tt, row gbw min 5}}}

test member-row-worst-ss-hot {the lowest simulated GBW under its row is named, ss_hot second} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_low_ss_hot
    outcomes [summary $dir]
} -result {{alpha {miss: simulated gbw_mhz 4.500 at ss_hot, row gbw min 5}}}

test member-range-sign {a range figure of the wrong sign is a miss through the check's verdict} -body {
    set dir [run_folder]
    member $dir alpha -check range_sign
    outcomes [summary $dir]
} -result {{alpha {miss: check: high_vs_mid_db has the wrong sign at ff_cold}}}

test member-no-expect {a member without the expect key is meant to be sized} -body {
    set dir [run_folder]
    member $dir alpha -spec no_expect.tcl
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -result {{{alpha met}} {}}

# ==================================================================
# Infeasible members
# ==================================================================

test infeasible-meant {an intended-infeasible member that stops passes without a pending row} -body {
    set dir [run_folder]
    member $dir omega -spec infeasible.tcl -size infeasible
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -result {{{omega {infeasible dc_gain}}} {}}

test infeasible-sized {an intended-infeasible member that was sized fails} -body {
    set dir [run_folder]
    member $dir omega -spec infeasible.tcl
    problems [summary $dir]
} -result {{omega: the member is meant to be infeasible and was sized}}

test infeasible-unmeant-listed {a member that stops as infeasible is a miss, passed with its pending row} -body {
    set dir [run_folder]
    member $dir alpha -size infeasible
    set s [summary $dir "kilnsize:family:alpha   stops at dc_gain\n"]
    list [outcomes $s] [problems $s]
} -result {{{alpha {miss: infeasible at row dc_gain: predicted 59.019 at ss_hot, limit 60}}} {}}

test infeasible-unmeant-unlisted {the same member without its pending row fails} -body {
    set dir [run_folder]
    member $dir alpha -size infeasible
    problems [summary $dir]
} -match glob -result {{alpha misses (infeasible at row dc_gain: *) and */pending has no row kilnsize:family:alpha}}

test size-crash {a sizing that stops on anything but infeasible fails, listed or not} -body {
    set dir [run_folder]
    member $dir alpha -size crash
    problems [summary $dir "kilnsize:family:alpha   crashes\n"]
} -result {{alpha: sizing crashed (exit 1): kilnsize: no table for corner tt at build/tables/tt.csv (run kilnsize tables first)}}

# The status, not the message, tells the outcomes apart
test size-status-1-infeasible-text {an infeasible message under exit 1 is a crash} -body {
    set dir [run_folder]
    set out [member $dir alpha -size infeasible]
    put $out/size.status "1\n"
    problems [summary $dir "kilnsize:family:alpha   stops at dc_gain\n"]
} -result {{alpha: sizing crashed (exit 1): kilnsize: infeasible: row dc_gain cannot be met: predicted 59.019 at ss_hot, limit 60}}

test size-status-3-no-row {exit 3 with a last line that names no row fails} -body {
    set dir [run_folder]
    set out [member $dir alpha -size crash]
    put $out/size.status "3\n"
    problems [summary $dir "kilnsize:family:alpha   stops\n"]
} -result {{alpha: sizing exited 3 and its last line names no row: kilnsize: no table for corner tt at build/tables/tt.csv (run kilnsize tables first)}}

test size-refused {a specification that kilnsize size refused fails, listed or not} -body {
    set dir [run_folder]
    member $dir alpha -size refused
    problems [summary $dir "kilnsize:family:alpha   refused\n"]
} -result {{alpha: sizing refused the specification (exit 2): kilnsize: spec: tests/cases/specs/alpha.tcl: cload 0 is refused; accepted: above 0}}

# ==================================================================
# Missing and garbled files
# ==================================================================

test file-missing {a run folder without its member file fails} -body {
    set dir [run_folder]
    member $dir alpha -spec ""
    problems [summary $dir]
} -match glob -result {{member file */specs/alpha.tcl is missing}}

test file-garbled {a member file that cannot be read fails} -body {
    set dir [run_folder]
    member $dir alpha -spec garbled.tcl
    problems [summary $dir]
} -match glob -result {{member file */specs/alpha.tcl is garbled: spec: *}}

test file-expect {an expect value other than sized or infeasible fails} -body {
    set dir [run_folder]
    member $dir alpha -spec bad_expect.tcl
    problems [summary $dir]
} -match glob -result {{member file */alpha.tcl is garbled: spec: */alpha.tcl: expect maybe is refused; accepted: sized or infeasible}}

test file-limits {a member whose limits file is missing fails} -body {
    set dir [run_folder]
    member $dir alpha -spec no_limits.tcl
    problems [summary $dir]
} -match glob -result {{member file */alpha.tcl is garbled: spec: */alpha.tcl: limits tests/cases/family/no_such.limits.toml is refused; accepted: a readable limits file (limits: cannot read tests/cases/family/no_such.limits.toml)}}

test size-log-missing {a member file without a run folder fails} -body {
    set dir [run_folder]
    member $dir alpha -size none
    problems [summary $dir]
} -match glob -result {{alpha: cannot read */out/alpha/size.log}}

test check-missing {a sized member without any output of its check fails} -body {
    set dir [run_folder]
    member $dir alpha -check none
    problems [summary $dir]
} -match glob -result {{alpha: cannot read */out/alpha/check.log}}

test check-txt-missing {a check.log without check.txt fails} -body {
    set dir [run_folder]
    set out [member $dir alpha]
    file delete $out/check/check.txt
    problems [summary $dir]
} -match glob -result {{alpha: cannot read */out/alpha/check/check.txt}}

test check-log-missing {a check.txt without check.log fails} -body {
    set dir [run_folder]
    set out [member $dir alpha]
    file delete $out/check.log
    problems [summary $dir]
} -match glob -result {{alpha: cannot read */out/alpha/check.log}}

test check-garbled {a check.txt with a value that is not a number fails} -body {
    set dir [run_folder]
    member $dir alpha -check garbled
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -match glob -result {{alpha: */check.txt is garbled: 'ss_hot     gbw_mhz               5.382         nan      2.9 '}}

test check-short {a check.txt without the rows of a corner fails, naming each} -body {
    set dir [run_folder]
    member $dir alpha -check short -status 3
    problems [summary $dir]
} -result {{alpha: check.txt has no gain_db at ff_cold} {alpha: check.txt has no gbw_mhz at ff_cold} {alpha: check.txt has no pm_deg at ff_cold}}

test check-status-failed {a check that exited 3 without a failing row fails} -body {
    set dir [run_folder]
    member $dir alpha -status 3
    problems [summary $dir]
} -result {{alpha: check exited 3 with 0 failing rows in check.txt}}

test check-status-error {a check that exited 1 stopped, whatever its check.txt holds} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past -status 1
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -result {{alpha: check stopped (exit 1): tt         pm_deg               73.247     73.068      0.2}}

test check-status-passed {a check that exited 0 beside a failing row fails} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past -status 0
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -result {{alpha: check exited 0 with 1 failing row in check.txt}}

test check-status-garbled {a status file that holds no exit code fails} -body {
    set dir [run_folder]
    set out [member $dir alpha]
    put $out/check.status "\n"
    problems [summary $dir]
} -match glob -result {{alpha: */check.status holds '', not an exit code}}

test netlist-failed {a netlist that did not write fails} -body {
    set dir [run_folder]
    set out [member $dir alpha]
    put $out/netlist.log "kilnsize: netlist: no device MN\n"
    put $out/netlist.status "1\n"
    problems [summary $dir]
} -result {{alpha: netlist exited 1: kilnsize: netlist: no device MN}}

# ==================================================================
# Pending list
# ==================================================================

test pending-met {a pending row whose member met everything fails} -body {
    set dir [run_folder]
    member $dir alpha
    problems [summary $dir "kilnsize:family:alpha   GBW prediction off\n"]
} -match glob -result {{kilnsize:family:alpha stands in */pending, but alpha met}}

test pending-infeasible-meant {a pending row of a member that stopped as meant fails} -body {
    set dir [run_folder]
    member $dir omega -spec infeasible.tcl -size infeasible
    problems [summary $dir "kilnsize:family:omega   infeasible\n"]
} -match glob -result {{kilnsize:family:omega stands in */pending, but omega infeasible dc_gain}}

test pending-no-member {a pending row that names no member fails} -body {
    set dir [run_folder]
    member $dir alpha
    problems [summary $dir "kilnsize:family:beta   no longer sized\n"]
} -match glob -result {{kilnsize:family:beta stands in */pending, but there is no member beta}}

test pending-twice {a member listed twice fails} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    problems [summary $dir "kilnsize:family:alpha   one\nkilnsize:family:alpha   two\n"]
} -match glob -result {{*/pending: kilnsize:family:alpha stands twice}}

test pending-no-reason {a pending row without a reason fails} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    problems [summary $dir "kilnsize:family:alpha\n"]
} -match glob -result {{*/pending: row without a reason: 'kilnsize:family:alpha'}}

test pending-missing {a missing pending list fails} -body {
    set dir [run_folder]
    member $dir alpha
    problems [family::summarize $dir/specs $dir/out $dir/no_such_pending $dir/signoff]
} -match glob -result {{cannot read */no_such_pending}}

test no-member {a run without any member fails} -body {
    set dir [run_folder]
    problems [summary $dir]
} -match glob -result {{no member in */specs}}

test two-members {members are judged one by one, in name order} -body {
    set dir [run_folder]
    member $dir beta -check gbw_past
    member $dir alpha
    member $dir omega -spec infeasible.tcl -size infeasible
    set s [summary $dir "kilnsize:family:beta   GBW prediction off\n"]
    list [outcomes $s] [problems $s]
} -result {{{alpha met} {beta {miss: gbw_mhz prediction off by 20.1 % at tt}} {omega {infeasible dc_gain}}} {}}

# ==================================================================
# Layouts of sized members (drc and lvs of signoff)
# ==================================================================

# report_drc_fail.json is signoff's report of rl_5k with RZ at l 0.5 um
# (the planted case of family_layout.test): Magic's P+ poly.1a fails.
test layout-pass {a member whose layout passes drc and lvs is met, with its area} -body {
    set dir [run_folder]
    member $dir alpha
    set s [summary $dir]
    set result [lindex [dict get $s members] 0]
    list [outcomes $s] [dict get $result drc] [dict get $result lvs] [format %.0f [dict get $result area]]
} -result {{{alpha met}} pass pass 27229}

test layout-drc-fail {a failing DRC rule is a miss that names the rule, and fails without its row} -body {
    set dir [run_folder]
    member $dir alpha -report report_drc_fail.json
    set s [summary $dir]
    list [outcomes $s] [problems $s]
} -result {{{alpha {miss: drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)' at (288.215, -49.495)}}} {{alpha misses (drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)' at (288.215, -49.495)) and */pending has no row kilnsize:family:alpha}}} -match glob

test layout-drc-fail-listed {the same miss with its pending row passes, and every corner line names it} -body {
    set dir [run_folder]
    member $dir alpha -report report_drc_fail.json
    set s [summary $dir "kilnsize:family:alpha   RZ too short\n"]
    list [problems $s] [lmap line [lrange [split [family::csv $s bin/family] \n] 2 end-1] {
        regexp -inline {pass,27229,.*$|fail,pass,27229,.*$} $line
    }]
} -result {{} {{{fail,pass,27229,"miss: drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)' at (288.215, -49.495)"}} {{fail,pass,27229,"miss: drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)' at (288.215, -49.495)"}} {{fail,pass,27229,"miss: drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)' at (288.215, -49.495)"}}}}

test layout-lvs-fail {a failing LVS is a miss that names what differs} -body {
    set dir [run_folder]
    member $dir alpha -report report_lvs_fail.json
    set s [summary $dir "kilnsize:family:alpha   nets differ\n"]
    list [outcomes $s] [problems $s]
} -result {{{alpha {miss: lvs kiln_opamp: nets nc and OUT are one net in the layout}}} {}}

test layout-not-drawn {a layout that the generator refuses is a miss with its last line} -body {
    set dir [run_folder]
    member $dir alpha -layout 1
    set s [summary $dir "kilnsize:family:alpha   not drawn\n"]
    list [outcomes $s] [problems $s] [dict get [lindex [dict get $s members] 0] drc]
} -result {{{alpha {miss: layout not drawn (exit 1): layout: MN is too short for its bulk tie below the gate jumper}}} {} {}}

test layout-and-check-miss {a check's miss and a layout's miss are both named} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past -report report_drc_fail.json
    set s [summary $dir "kilnsize:family:alpha   two misses\n"]
    list [llength [dict get [lindex [dict get $s members] 0] reasons]] [problems $s]
} -result {2 {}}

test layout-member-failed {a configuration that kilnsize member could not write fails, listed or not} -body {
    set dir [run_folder]
    member $dir alpha -member 1
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -result {{alpha: kilnsize member exited 1: member: signoff/opamp.toml, [[corner]]: no rule for the block [[corner]]}}

test layout-status-missing {a sized member without the drawing's status fails} -body {
    set dir [run_folder]
    member $dir alpha -layout none
    problems [summary $dir]
} -match glob -result {{alpha: cannot read */out/alpha/layout.status}}

test layout-report-missing {a signoff run that left no report fails, listed or not} -body {
    set dir [run_folder]
    member $dir alpha -report none
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -match glob -result {{alpha: cannot read */signoff/family-alpha/report.json}}

test layout-report-garbled {a report cut short fails} -body {
    set dir [run_folder]
    member $dir alpha -report report_truncated.json
    problems [summary $dir]
} -match glob -result {{alpha: */signoff/family-alpha/report.json is garbled}}

test layout-report-no-lvs {a report without the lvs check fails} -body {
    set dir [run_folder]
    member $dir alpha -report report_no_lvs.json
    problems [summary $dir]
} -match glob -result {{alpha: */signoff/family-alpha/report.json has no lvs check}}

test layout-report-other {the report of another member fails} -body {
    set dir [run_folder]
    member $dir alpha
    put $dir/signoff/family-alpha/report.json [string map {family-alpha family-beta} \
        [text $dir/signoff/family-alpha/report.json]]
    problems [summary $dir]
} -match glob -result {{alpha: */report.json is the report of family-beta, not of family-alpha}}

test layout-signoff-stopped {signoff exit 2 (a configuration it cannot read) fails} -body {
    set dir [run_folder]
    member $dir alpha -signoff 2
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -result {{alpha: signoff stopped (exit 2): SIGNOFF PARTIAL family-alpha (not signed off)}}

test layout-signoff-0-with-fail {signoff exit 0 beside a failing report fails} -body {
    set dir [run_folder]
    member $dir alpha -report report_drc_fail.json -signoff 0
    problems [summary $dir "kilnsize:family:alpha   listed\n"]
} -result {{alpha: signoff exited 0 with 1 failing item in its report}}

test layout-signoff-1-with-pass {signoff exit 1 beside a passing report fails} -body {
    set dir [run_folder]
    member $dir alpha -signoff 1
    problems [summary $dir]
} -result {{alpha: signoff exited 1 with 0 failing items in its report}}

test layout-infeasible {an infeasible member has no layout columns} -body {
    set dir [run_folder]
    member $dir omega -spec infeasible.tcl -size infeasible
    set result [lindex [dict get [summary $dir] members] 0]
    list [dict get $result drc] [dict get $result lvs] [dict get $result area]
} -result {{} {} {}}

test layout-report-line {the summary line of a member gives drc, lvs and area} -body {
    set dir [run_folder]
    member $dir alpha
    set s [summary $dir]
    lindex [split [family::report $s $dir/pending] \n] 0
} -result {family: alpha          met (drc pass, lvs pass, 27229 um2)}

# ==================================================================
# Table of the members' full signoff runs
# ==================================================================

# signoff_open.json holds dc_gain, gbw failing at ss_hot, phase_margin
# passing at ff_cold, and offset_sigma whose corner is followed by the
# sample count; the table gives the figure and corner that signoff judged
test signoff-table {one line for each sized member, with signoff's figure and corner of each binding row} -body {
    set dir [run_folder]
    file copy [case met.tcl] $dir/specs/alpha.tcl
    file copy [case met.tcl] $dir/specs/beta.tcl
    file copy [case infeasible.tcl] $dir/specs/omega.tcl
    report $dir alpha signoff_open.json
    set lines [split [family::signoff_table $dir/specs $dir/signoff] \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3] [lrange [split [lindex $lines 0] |] 4 5]
} -result {4 {| alpha | FAIL | spec | 61.5 ss_hot | 4.8 ss_hot (fails) | 78.96 ff_cold | not judged | not judged | not judged | 1.63 ss_hot | not judged | not judged | not judged | not judged | 13014 |} {| beta | no report | | | | | | | | | | | | | |} {{ dc_gain (dB) } { gbw (MHz) }}}

test signoff-table-garbled {a garbled full report fails the table} -body {
    set dir [run_folder]
    file copy [case met.tcl] $dir/specs/alpha.tcl
    report $dir alpha report_truncated.json
    catch {family::signoff_table $dir/specs $dir/signoff} message
    set message
} -match glob -result {*/signoff/family-alpha/report.json is garbled}

# ==================================================================
# Summary file and entry script
# ==================================================================

test csv-rows {one line for each member and corner, figures as the check wrote them} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    member $dir omega -spec infeasible.tcl -size infeasible
    set s [summary $dir "kilnsize:family:alpha   listed\n"]
    lrange [split [family::csv $s bin/family] \n] 0 end-1
} -result {{# bin/family: generated from the family's run folders, do not edit} member,rload_ohm,cload_pf,corner,gain_db_pred,gain_db_sim,gbw_mhz_pred,gbw_mhz_sim,pm_deg_pred,pm_deg_sim,low_vs_mid_db_pred,low_vs_mid_db_sim,high_vs_mid_db_pred,high_vs_mid_db_sim,gbw_err_pct,pm_err_pct,drc,lvs,area_um2,outcome {alpha,10000,10,tt,68.294,68.398,12.010,10.000,73.247,73.068,-0.542,-0.553,-1.191,-1.077,20.1,0.2,pass,pass,27229,miss: gbw_mhz prediction off by 20.1 % at tt} alpha,10000,10,ss_hot,64.495,64.785,5.382,5.230,78.040,78.232,-0.562,-0.645,-1.988,-1.853,2.9,-0.2,pass,pass,27229,met alpha,10000,10,ff_cold,69.948,69.950,9.534,8.827,67.314,67.251,-0.754,-0.641,-0.761,-0.712,8.0,0.1,pass,pass,27229,met {omega,10000,1000,tt,,,,,,,,,,,,,,,,infeasible dc_gain} {omega,10000,1000,ss_hot,,,,,,,,,,,,,,,,infeasible dc_gain} {omega,10000,1000,ff_cold,,,,,,,,,,,,,,,,infeasible dc_gain}}

test csv-quoted {an outcome with a comma is quoted} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_low_tt
    set s [summary $dir "kilnsize:family:alpha   listed\n"]
    lindex [split [family::csv $s bin/family] \n] 2
} -result {alpha,10000,10,tt,68.294,68.398,4.300,4.500,73.247,73.068,-0.542,-0.553,-1.191,-1.077,-4.4,0.2,pass,pass,27229,"miss: simulated gbw_mhz 4.500 at tt, row gbw min 5"}

test entry-agrees {bin/family exits 0 where the run and the pending list agree} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    summary $dir "kilnsize:family:alpha   listed\n"
    lassign [family -specs $dir/specs -out $dir/out -pending $dir/pending -signoff $dir/signoff] code output
    list $code [lindex [split $output \n] end] [lindex [split [text $dir/out/summary.csv] \n] 0]
} -result {0 {family: 1 member, 0 met, 1 listed miss, 0 infeasible as meant} {# bin/family: generated from the family's run folders, do not edit}}

test entry-disagrees {bin/family exits 1 where they disagree, and still writes the summary} -body {
    set dir [run_folder]
    member $dir alpha -check gbw_past
    summary $dir
    lassign [family -specs $dir/specs -out $dir/out -pending $dir/pending -signoff $dir/signoff] code output
    list $code [lindex [split $output \n] end] [file exists $dir/out/summary.csv]
} -result {1 {family: FAIL, 1 problem in 1 member} 1}

# ==================================================================
# Members in tests/cases/specs
# ==================================================================

set members {}
foreach path [lsort [glob -nocomplain tests/cases/specs/*.tcl]] {
    dict set members [file rootname [file tail $path]] [family::read_member $path]
}

proc each {key {expect ""}} {
    set result {}
    dict for {name member} $::members {
        if {$expect ne "" && [dict get $member expect] ne $expect} { continue }
        lappend result [dict get $member spec $key]
    }
    return $result
}

proc span {values} {
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

test members-count {six members or more, one of them meant to be infeasible} -body {
    list [expr {[dict size $members] >= 6}] [expr {[llength [each rload infeasible]] >= 1}]
} -result {1 1}

test members-reference-keys {every member has the keys and fixed values of the reference} -body {
    set reference [spec::read_spec specs/reference.tcl]
    set odd {}
    dict for {name member} $members {
        set spec [dict get $member spec]
        foreach key {vdd vload beta ibias supply_range} {
            if {[dict get $spec $key] != [dict get $reference $key]} { lappend odd "$name $key" }
        }
        if {[dict get $spec limits] ne "tests/cases/specs/$name.limits.toml"} { lappend odd "$name limits" }
    }
    set odd
} -result {}

test members-span {the members meant to be sized span the load, GBW and phase-margin ranges} -body {
    set gbw {}
    set pm {}
    dict for {name member} $members {
        if {[dict get $member expect] ne "sized"} { continue }
        lappend gbw [dict get [spec::row [dict get $member limits] gbw] min]
        lappend pm [dict get [spec::row [dict get $member limits] phase_margin] min]
    }
    list [span [each rload sized]] [span [lmap c [each cload sized] { expr {round($c * 1e12)} }]] \
        [span $gbw] [span $pm]
} -result {{2e3 50e3} {2 30} {2 12} {60 75}}

test members-issue {R_L of 5 and 2 kOhm with the reference's other values} -body {
    set reference [spec::read_spec specs/reference.tcl]
    set reference_limits [spec::read_limits signoff/opamp.limits.toml]
    lmap name {rl_5k rl_2k} {
        set member [dict get $members $name]
        list [dict get $member spec rload] [expr {[dict get $member spec cload] == [dict get $reference cload]}] \
            [expr {[spec::row [dict get $member limits] gbw] eq [spec::row $reference_limits gbw]}] \
            [expr {[spec::row [dict get $member limits] phase_margin] eq [spec::row $reference_limits phase_margin]}]
    }
} -result {{5e3 1 1 1} {2e3 1 1 1}}

# Only the minimum of gbw and phase_margin and the about text of dc_gain
# may differ from the locked table, and that text names the member's load.
test members-limits {each limits file holds the locked corners and rows with the member's values} -body {
    set locked [spec::read_limits signoff/opamp.limits.toml]
    set odd {}
    dict for {name member} $members {
        set limits [dict get $member limits]
        if {[dict remove $limits spec] ne [dict remove $locked spec]} { lappend odd "$name corners" }
        if {[llength [dict get $limits spec]] != [llength [dict get $locked spec]]} { lappend odd "$name rows" }
        foreach row [dict get $limits spec] locked_row [dict get $locked spec] {
            set row_name [dict get $locked_row name]
            set free {}
            if {$row_name in {gbw phase_margin}} { lappend free min }
            if {$row_name eq "dc_gain"} { lappend free about }
            if {[dict remove $row {*}$free] ne [dict remove $locked_row {*}$free]} { lappend odd "$name $row_name" }
        }
        set load [format "R_L = %g kOhm to 0.9 V, C_L = %g pF" \
            [expr {[dict get $member spec rload] / 1e3}] [expr {round([dict get $member spec cload] * 1e12)}]]
        if {![string match "*$load" [dict get [spec::row $limits dc_gain] about]]} { lappend odd "$name about" }
    }
    set odd
} -result {}

test members-reader {kilnsize reads a member with its expect key} -body {
    set code [catch {exec [info nameofexecutable] bin/kilnsize corners -spec tests/cases/specs/rl_5k.tcl 2>@1} output]
    list $code $output
} -result {0 {tt ss_hot ff_cold ss_cold ff_hot_low}}

test members-pending {every family row of signoff/pending names a member} -body {
    set odd {}
    foreach name [dict keys [family::pending signoff/pending]] {
        if {![dict exists $members $name]} { lappend odd $name }
    }
    set odd
} -result {}

# ==================================================================
# Summary
# ==================================================================

foreach dir $scratch_dirs { file delete -force $dir }
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
