# ------------------------------------------------------------------
# report.test   two-load method, sigma table and written outputs
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases report]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

proc case {name} {
    return [file join $::cases $name]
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

# Exit code and output of bin/kilnsize
proc kilnsize {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root bin kilnsize] {*}$args 2>@1
    } output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error "kilnsize did not run: $output" }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# The value of 'name = value' in text, or an error
proc value {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> v]} { error "no $name in: $text" }
    return $v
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

# Entries equal key by key, numbers to 1 part in 1e9
proc same_sizes {a b} {
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return "device lists differ" }
    dict for {name entry} $a {
        set other [dict get $b $name]
        if {[lsort [dict keys $entry]] ne [lsort [dict keys $other]]} { return "$name: keys differ" }
        dict for {key value} $entry {
            set read [dict get $other $key]
            if {[string is double -strict $value]} {
                if {abs($read - $value) > 1e-9 * abs($value)} { return "$name $key: wrote $value, read $read" }
            } elseif {$read ne $value} {
                return "$name $key: wrote $value, read $read"
            }
        }
    }
    return same
}

proc round_trip {sizes} {
    set path [file join [scratch] sizes.tcl]
    report::write_file $path [report::sizes_text $sizes "report.test"]
    return [netlist::read_sizes $path]
}

# ==================================================================
# Two-load method
# ==================================================================

# A1 = 10^(140/20) = 1.0e7 at 10 kOhm, A2 = 10^(132/20) = 3.981e6 at 2 kOhm.
# R_out = R1 R2 (A1 - A2) / (A2 R1 - A1 R2) = 2e7 x 6.019e6 / 1.981e10
# = 6.076 kOhm, A_OL = A1 (R1 + R_out)/R1 = 1.608e7, 144.1 dB.
test twoload-hand {140 dB at 10 kOhm and 132 dB at 2 kOhm} -body {
    lassign [kilnsize twoload 140 10e3 132 2e3] code output
    list $code [expr {abs([value $output rout_ohm] - 6076) < 10}] [value $output aol_db]
} -result {0 1 144.1}

test twoload-swapped {the loads in the other order give the same answer} -body {
    set first [kilnsize twoload 140 10e3 132 2e3]
    set second [kilnsize twoload 132 2e3 140 10e3]
    list [lindex $second 0] [expr {[lindex $first 1] eq [lindex $second 1]}]
} -result {0 1}

test twoload-equal-loads {equal loads fail} -body {
    kilnsize twoload 140 10e3 132 10e3
} -result {1 {kilnsize: twoload: the two loads must differ}}

test twoload-equal-spelled {loads equal in value but not in text fail} -body {
    failure { report::twoload 140 10e3 132 10000.0 }
} -result {twoload: the two loads must differ}

test twoload-not-number {a gain that is not a number fails} -body {
    kilnsize twoload 140 10e3 132dB 2e3
} -result {1 {kilnsize: twoload: '132dB' is not a number}}

test twoload-nan {a NaN gain fails} -body {
    expr {[failure { report::twoload NaN 10e3 132 2e3 }] ne "no error"}
} -result 1

test twoload-zero-load {a load of zero fails} -body {
    failure { report::twoload 140 10e3 132 0 }
} -result {twoload: loads must be positive}

test twoload-negative {a higher gain at the lower load gives a negative R_out and fails} -body {
    kilnsize twoload 132 10e3 140 2e3
} -result {1 {kilnsize: twoload: the gains give a negative output resistance}}

# Equal gains give R_out = 0, just past the limit. 0.01 dB less at 2 kOhm
# gives R1 R2 (1 - 10^-0.0005) / (R1 10^-0.0005 - R2) = 23013/7988.5 = 2.881 Ohm.
test twoload-zero-rout {equal gains at two loads fail} -body {
    failure { report::twoload 140 10e3 140 2e3 }
} -result {twoload: the gains give a negative output resistance}

test twoload-small-rout {0.01 dB apart gives 2.881 Ohm} -body {
    value [report::twoload 140 10e3 139.99 2e3] rout_ohm
} -result 2.881

test twoload-arguments {three arguments print the usage} -body {
    lindex [kilnsize twoload 140 10e3 132] 0
} -result 2

# ==================================================================
# Sigma table
# ==================================================================

test sigma-table {phase margin for sigma = 0.5, 1, 2, 3 and 5} -body {
    lassign [kilnsize sigma] code output
    set rows {}
    foreach line [split $output \n] {
        if {![regexp {^sigma = (\S+)\s+pm_deg = (\S+)$} $line -> sigma pm]} {
            error "unread line '$line'"
        }
        lappend rows $sigma $pm
    }
    list $code $rows
} -result {0 {0.5 26.6 1 45.0 2 63.4 3 71.6 5 78.7}}

test sigma-atan {every row of the table is atan(sigma) in degrees} -body {
    lassign [kilnsize sigma] code output
    set bad {}
    foreach line [split $output \n] {
        regexp {^sigma = (\S+)\s+pm_deg = (\S+)$} $line -> sigma pm
        set exact [expr {atan($sigma) * 180 / acos(-1)}]
        if {abs($pm - $exact) > 0.05} { lappend bad $sigma $pm $exact }
    }
    list $code [llength [split $output \n]] $bad
} -result {0 5 {}}

# ==================================================================
# Corners and their tables
# ==================================================================

test corners-command {kilnsize corners names the locked corners, then the crossings} -body {
    kilnsize corners
} -result {0 {tt ss_hot ff_cold ss_cold ff_hot_low}}

test corners-family {a member with its own limits file has the same five corners} -body {
    kilnsize corners -spec tests/cases/specs/mid_8m.tcl
} -result {0 {tt ss_hot ff_cold ss_cold ff_hot_low}}

test load-crossings-missing {a folder without the crossing tables fails naming the first} -body {
    set spec [spec::read_spec specs/reference.tcl]
    failure { report::load_tables $spec [scratch] crossings }
} -match glob -result {no table for corner ss_cold at *ss_cold.csv (run kilnsize tables first)}

# ==================================================================
# predict.csv
# ==================================================================

test predict-csv {header, corner order, six digits, words left out} -body {
    report::predict_csv {
        tt     {gain_db 68.156709802 pm_deg 77.1 headroom_worst_device M5 idd_ua 138.5}
        ss_hot {gain_db 65.5 itail_ua 30 vos_sys_mv -1.8405105 tiny 1.23456789e-7}
    }
} -result {corner,figure,value
tt,gain_db,68.1567
tt,pm_deg,77.1
tt,idd_ua,138.5
ss_hot,gain_db,65.5
ss_hot,itail_ua,30
ss_hot,vos_sys_mv,-1.84051
ss_hot,tiny,1.23457e-07
}

test predict-csv-empty {no figures give the header alone} -body {
    report::predict_csv {}
} -result "corner,figure,value\n"

# ==================================================================
# sizes.tcl
# ==================================================================

set sizes [netlist::read_sizes [file join $root tests cases netlist good.tcl]]

test sizes-first-line {the written file names its generator first} -body {
    lindex [split [report::sizes_text $sizes "kilnsize size specs/reference.tcl"] \n] 0
} -result {# kilnsize size specs/reference.tcl: generated from the specification, do not edit}

test sizes-order {one line per device in topology order} -body {
    set names {}
    foreach line [lrange [split [report::sizes_text $sizes x] \n] 2 end-2] {
        lappend names [lindex $line 0]
    }
    expr {$names eq [topology::names]}
} -result 1

test sizes-round-trip {sizes written and read back are the same} -body {
    same_sizes $sizes [round_trip $sizes]
} -result same

test sizes-round-trip-floats {widths from sizing::fet with float noise read back equal} -body {
    set noisy $sizes
    dict set noisy MD5 [sizing::fet 12.5 1]
    dict set noisy M3 [sizing::fet 39 2 1 2]
    dict set noisy MN [sizing::fet 134.5 0.5 10 1 10.0]
    same_sizes $noisy [round_trip $noisy]
} -result same

test sizes-round-trip-wide {a 1004.3 um MP reads back as 1004.3 um} -body {
    set wide $sizes
    dict set wide MP [sizing::fet 1004 0.5 10 1 10.0]
    same_sizes $wide [round_trip $wide]
} -result same

test sizes-missing-device {sizes without a device cannot be written} -body {
    set short [dict remove $sizes RZ]
    failure { report::sizes_text $short x }
} -match glob -result {*RZ*}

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
