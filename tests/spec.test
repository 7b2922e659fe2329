# ------------------------------------------------------------------
# spec.test   limits and specification readers
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases spec]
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

set limits [spec::read_limits signoff/opamp.limits.toml]

# ==================================================================
# Locked limits file
# ==================================================================

test limits-top {top-level keys of the locked file} -body {
    list [dict get $limits kind] [dict get $limits kit]
} -result {analog sky130}

test limits-corners {three corners with their process, supply and temperature} -body {
    lmap corner [dict get $limits corner] {
        dict values [dict filter $corner key name process vdd temp]
    }
} -result {{tt tt 1.8 27} {ss_hot ss 1.8 125} {ff_cold ff 1.8 -40}}

test limits-corner-defaults {corners get nom resistors and capacitors unless given} -body {
    lmap corner [spec::corners $limits] {
        list [dict get $corner name] [dict get $corner res] [dict get $corner cap]
    }
} -result {{tt nom nom} {ss_hot high high} {ff_cold low low}}

test limits-rows {every row in file order} -body {
    lmap row [dict get $limits spec] { dict get $row name }
} -result {dc_gain gbw phase_margin supply_current range_low range_high offset_sigma gbw_prediction pm_prediction two_load_rout two_load_aol phase_margin_70 psrr_1k cmrr_1k noise_1m slew_rise slew_fall area}

test limits-stretch {only the last seven rows are stretch rows} -body {
    lmap row [dict get $limits spec] {
        expr {[dict exists $row stretch] ? [dict get $row stretch] : "-"}
    }
} -result {- - - - - - - - - - - true true true true true true true}

test limits-row-values {limits, units and an array value} -body {
    set gain [spec::row $limits dc_gain]
    set offset [spec::row $limits offset_sigma]
    list [dict get $gain min] [dict get $gain unit] [dict get $offset max] \
        [dict get $offset samples] [dict get $offset corners] \
        [dict get [spec::row $limits supply_current] max]
} -result {60 dB 2 40 {tt ss_hot ff_cold} 400}

test limits-string-comma {a string with commas and an equals sign is one value} -body {
    dict get [spec::row $limits dc_gain] about
} -result {open-loop DC gain at mid-rail output, R_L = 10 kOhm to 0.9 V, C_L = 10 pF}

test limits-row-missing {a row that is not in the file fails} -body {
    failure { spec::row $limits no_such_row }
} -result {limits: no row no_such_row}

# ==================================================================
# Value forms
# ==================================================================

test values-forms {numbers, booleans, arrays and comments} -body {
    set v [spec::read_limits [case values.toml]]
    list [dict get $v kind] [dict get $v count] [dict get $v small] [dict get $v minus] \
        [dict get $v plus] [dict get $v flag] [dict get $v off] [dict get $v names] \
        [llength [dict get $v empty]] [dict get $v about]
} -result {analog 1000 0.0015 -40 5 true false {tt ss_hot} 0 {a # inside a string, and a comma}}

test values-corners {two corners of a small file} -body {
    lmap corner [spec::corners [spec::read_limits [case values.toml]]] {
        list [dict get $corner name] [dict get $corner temp] [dict get $corner res]
    }
} -result {{tt 27 nom} {ff_cold -40 low}}

# ==================================================================
# Limits files that must fail
# ==================================================================

test limits-missing {missing file fails} -body {
    failure { spec::read_limits [case no_such.toml] }
} -match glob -result {limits: cannot read *no_such.toml}

test limits-garbled {a line without an equals sign fails with its line number} -body {
    failure { spec::read_limits [case garbled.toml] }
} -match glob -result {limits: *garbled.toml:4: cannot read 'process   "tt"'}

test limits-value-form {a number with a unit fails} -body {
    failure { spec::read_limits [case value_form.toml] }
} -match glob -result {limits: *value_form.toml:6: cannot read value '27C'}

test limits-single-quotes {a literal string fails} -body {
    failure { spec::read_limits [case single_quotes.toml] }
} -match glob -result {limits: *single_quotes.toml:3: cannot read value ''tt''}

test limits-open-string {a string with no closing quote fails} -body {
    failure { spec::read_limits [case open_string.toml] }
} -match glob -result {limits: *open_string.toml:3: cannot read value '"tt'}

test limits-twice {a key given twice in one table fails} -body {
    failure { spec::read_limits [case twice.toml] }
} -match glob -result {limits: *twice.toml:7: temp given twice}

test limits-twice-top {a key given twice before the first table fails} -body {
    failure { spec::read_limits [case twice_top.toml] }
} -match glob -result {limits: *twice_top.toml:4: kit given twice}

test limits-twice-array {a key that is also an array of tables fails} -body {
    failure { spec::read_limits [case twice_array.toml] }
} -match glob -result {limits: *corner*}

test limits-table-header {a plain [table] header fails} -body {
    failure { spec::read_limits [case table_header.toml] }
} -match glob -result {limits: *table_header.toml:2: only \[\[table\]\] arrays are read, not '\[corner\]'}

test limits-broken-header {an array header with one closing bracket fails} -body {
    failure { spec::read_limits [case broken_header.toml] }
} -match glob -result {limits: *broken_header.toml:2: only *}

# ==================================================================
# Corners
# ==================================================================

test corners-nokit {a corner of process nokit fails naming it} -body {
    failure { spec::corners [spec::read_limits [case nokit.toml]] }
} -result {limits: corner odd: unknown process nokit}

test corners-kit-processes {every process of the kit is taken} -body {
    lmap process {tt ss ff sf fs} {
        dict get [lindex [spec::corners [dict create corner [list \
            [dict create name c process $process vdd 1.8 temp 27]]]] 0] process
    }
} -result {tt ss ff sf fs}

test corners-res-nokit {a resistor corner that is not in the kit fails} -body {
    failure { spec::corners [spec::read_limits [case res_nokit.toml]] }
} -match glob -result {limits: corner odd: *nokit*}

test corners-none {a file with no corners fails} -body {
    failure { spec::corners [spec::read_limits [case no_corner.toml]] }
} -result {limits: no [[corner]] entries}

test corners-no-temp {a corner without temp fails} -body {
    failure { spec::corners [spec::read_limits [case no_temp.toml]] }
} -result {limits: a corner has no temp}

# ==================================================================
# Load-and-feedback specification
# ==================================================================

test spec-reference {the reference specification} -body {
    set spec [spec::read_spec specs/reference.tcl]
    lmap key {vdd rload vload cload beta ibias limits} { dict get $spec $key }
} -result {1.8 10e3 0.9 10e-12 1 10e-6 signoff/opamp.limits.toml}

test spec-missing-key {a specification without cload fails} -body {
    failure { spec::read_spec [case no_cload.tcl] }
} -match glob -result {spec: *no_cload.tcl has no cload; accepted: above 0}

test spec-not-number {cload written with a unit fails} -body {
    failure { spec::read_spec [case text_cload.tcl] }
} -match glob -result {spec: *text_cload.tcl: cload 10pF is refused; accepted: a decimal number without a leading zero, above 0}

test spec-missing-file {missing file fails} -body {
    failure { spec::read_spec [case no_such.tcl] }
} -match glob -result {spec: cannot read *no_such.tcl}

test spec-no-spec {a file that sets no spec fails} -body {
    failure { spec::read_spec [case no_spec.tcl] }
} -match glob -result {spec: *no_spec.tcl sets no spec}

test spec-broken {a file that is not valid Tcl fails} -body {
    failure { spec::read_spec [case broken.tcl] }
} -match glob -result {spec: *broken.tcl: missing close-brace}

test spec-exec {a file that runs a program fails} -body {
    failure { spec::read_spec [case exec.tcl] }
} -match glob -result {spec: *exec.tcl: invalid command name "exec"}

test spec-no-limits {a specification without limits fails} -body {
    failure { spec::read_spec [case no_limits.tcl] }
} -match glob -result {spec: *no_limits.tcl has no limits; accepted: a readable limits file}

test spec-no-supply-range {a specification without supply_range fails} -body {
    failure { spec::read_spec [case no_supply_range.tcl] }
} -match glob -result {spec: *no_supply_range.tcl has no supply_range; accepted: 0 or above, below 0.5}

test spec-supply-half {a supply range of 0.5 fails} -body {
    failure { spec::read_spec [case supply_half.tcl] }
} -match glob -result {spec: *supply_half.tcl: supply_range 0.5 is refused; accepted: 0 or above, below 0.5}

test spec-supply-negative {a supply range below zero fails} -body {
    failure { spec::read_spec [case supply_negative.tcl] }
} -match glob -result {spec: *supply_negative.tcl: supply_range -0.01 is refused; accepted: 0 or above, below 0.5}

test spec-supply-inside {a supply range of 0.49 reads} -body {
    dict get [spec::read_spec [case supply_049.tcl]] supply_range
} -result 0.49

test spec-endless {a file with a loop fails, as the reader holds no loop command} -body {
    failure { spec::read_spec [case endless.tcl] }
} -match glob -result {spec: *endless.tcl: invalid command name "while"}

test spec-procs {a file that defines a procedure fails} -body {
    failure { spec::read_spec [case procs.tcl] }
} -match glob -result {spec: *procs.tcl: invalid command name "proc"}

test spec-empty {an empty file fails} -body {
    failure { spec::read_spec [case empty.tcl] }
} -match glob -result {spec: *empty.tcl sets no spec}

# ==================================================================
# Keys and ranges (shared/architecture.md section 3.5)
# ==================================================================

# The reference specification with one key set to a value, or added when
# the reference has no such key, written to a scratch file named after
# the case
set scratch [file join $root build tests spec]
file delete -force $scratch
file mkdir $scratch
proc variant {key value} {
    set fh [open specs/reference.tcl]
    set text [read $fh]
    close $fh
    set line [format "    %-12s %s" $key [list $value]]
    if {![regsub "\n    $key +\[^\n\]+" $text "\n$line" text]} {
        regsub "\n\}" $text "\n$line\n\}" text
    }
    set path [file join $::scratch [string map {/ _ " " _} "$key=$value"].tcl]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# "read" with the value read back, or the refusal after the file's name
proc verdict {key value} {
    set path [variant $key $value]
    if {[catch {spec::read_spec $path} result options]} {
        if {[dict get $options -errorcode] ne {KILNSIZE SPEC}} {
            return "wrong error code [dict get $options -errorcode]: $result"
        }
        return [string range $result [string length "spec: $path: "] end]
    }
    return "read [dict get $result $key]"
}

# Each bound, just inside and just past
test range-rload {rload 1e-3 reads, 0 and below are refused} -body {
    lmap value {1e-3 0 -1e-3} { verdict rload $value }
} -result {{read 1e-3} {rload 0 is refused; accepted: above 0} {rload -1e-3 is refused; accepted: above 0}}

test range-cload {cload 1e-18 reads, 0 is refused} -body {
    lmap value {1e-18 0} { verdict cload $value }
} -result {{read 1e-18} {cload 0 is refused; accepted: above 0}}

test range-ibias {ibias 1e-12 reads, 0 is refused} -body {
    lmap value {1e-12 0} { verdict ibias $value }
} -result {{read 1e-12} {ibias 0 is refused; accepted: above 0}}

test range-beta {beta 1 and 1e-3 read, 1.0001 and 0 are refused} -body {
    lmap value {1 1.0001 1e-3 0} { verdict beta $value }
} -result {{read 1} {beta 1.0001 is refused; accepted: above 0, at most 1} {read 1e-3} {beta 0 is refused; accepted: above 0, at most 1}}

test range-vload {vload reads above 0 and below vdd, and is refused at either end} -body {
    lmap value {1e-3 0 1.799 1.8} { verdict vload $value }
} -result {{read 1e-3} {vload 0 is refused; accepted: above 0 and below vdd (1.8)} {read 1.799} {vload 1.8 is refused; accepted: above 0 and below vdd (1.8)}}

test range-supply-range {supply_range reads from 0 and below 0.5} -body {
    lmap value {0 -1e-3 0.4999 0.5} { verdict supply_range $value }
} -result {{read 0} {supply_range -1e-3 is refused; accepted: 0 or above, below 0.5} {read 0.4999} {supply_range 0.5 is refused; accepted: 0 or above, below 0.5}}

test range-vdd {vdd reads only at the supply of the locked corners, in any spelling} -body {
    lmap value {1.80 1.8001 1.7999 18e-1} { verdict vdd $value }
} -result {{read 1.80} {vdd 1.8001 is refused; accepted: 1.8, the supply of every corner of signoff/opamp.limits.toml} {vdd 1.7999 is refused; accepted: 1.8, the supply of every corner of signoff/opamp.limits.toml} {read 18e-1}}

test range-vdd-corners-differ {a limits file whose corners differ in supply takes no vdd} -body {
    verdict limits tests/cases/spec/two_supplies.toml
} -result {vdd 1.8 is refused; accepted: one supply at every corner, and tests/cases/spec/two_supplies.toml has 1.62 and 1.8 V}

test range-expect {expect reads sized and infeasible only} -body {
    lmap value {sized infeasible maybe} { verdict expect $value }
} -result {{read sized} {read infeasible} {expect maybe is refused; accepted: sized or infeasible}}

test range-limits {a missing or garbled limits file is refused, naming why} -body {
    lmap value {tests/cases/spec/no_such.toml tests/cases/spec/garbled.toml tests/cases/spec/no_corner.toml} {
        verdict limits $value
    }
} -result {{limits tests/cases/spec/no_such.toml is refused; accepted: a readable limits file (limits: cannot read tests/cases/spec/no_such.toml)} {limits tests/cases/spec/garbled.toml is refused; accepted: a readable limits file (limits: tests/cases/spec/garbled.toml:4: cannot read 'process   "tt"')} {limits tests/cases/spec/no_corner.toml is refused; accepted: a readable limits file (limits: no [[corner]] entries)}}

# Forms that are not decimal numbers
test form-numbers {nan, inf, hexadecimal, a unit, an overflow, an empty value and a leading zero are refused} -body {
    lmap value {nan Inf 0x10 10k 1e400 {} {10 3} 010} { verdict rload $value }
} -result {{rload nan is refused; accepted: a decimal number without a leading zero, above 0} {rload Inf is refused; accepted: a decimal number without a leading zero, above 0} {rload 0x10 is refused; accepted: a decimal number without a leading zero, above 0} {rload 10k is refused; accepted: a decimal number without a leading zero, above 0} {rload 1e400 is refused; accepted: a decimal number without a leading zero, above 0} {rload {} is refused; accepted: a decimal number without a leading zero, above 0} {rload {10 3} is refused; accepted: a decimal number without a leading zero, above 0} {rload 010 is refused; accepted: a decimal number without a leading zero, above 0}}

test form-decimal {signs, a leading point, a zero before the point and an exponent read} -body {
    lmap value {+10e3 .5e4 10000. 1E4 0.5e4} { verdict rload $value }
} -result {{read +10e3} {read .5e4} {read 10000.} {read 1E4} {read 0.5e4}}

test form-unknown-key {a key of its own is refused, naming the accepted keys} -body {
    verdict gain_min 80
} -result {gain_min 80 is refused; accepted: one of the keys vdd, rload, vload, cload, beta, ibias, supply_range, limits, expect}

test form-twice {a key given twice is refused} -body {
    set path [file join $scratch twice.tcl]
    set fh [open $path w]
    puts $fh "set spec {vdd 1.8 rload 10e3 rload 5e3 vload 0.9 cload 10e-12 beta 1 ibias 10e-6 supply_range 0.1 limits signoff/opamp.limits.toml}"
    close $fh
    failure { spec::read_spec $path }
} -match glob -result {spec: */twice.tcl: rload is given twice}

test form-odd {a spec that is not a list of pairs is refused} -body {
    set path [file join $scratch odd.tcl]
    set fh [open $path w]
    puts $fh "set spec {vdd 1.8 rload}"
    close $fh
    failure { spec::read_spec $path }
} -match glob -result {spec: */odd.tcl: spec is not a list of keys and values}

test form-codes {every refusal carries the error code KILNSIZE SPEC} -body {
    lmap path [list [case no_such.tcl] [case empty.tcl] [case broken.tcl] [case no_cload.tcl] \
        [case text_cload.tcl] [variant gain_min 80]] {
        catch {spec::read_spec $path} message options
        dict get $options -errorcode
    }
} -result {{KILNSIZE SPEC} {KILNSIZE SPEC} {KILNSIZE SPEC} {KILNSIZE SPEC} {KILNSIZE SPEC} {KILNSIZE SPEC}}

# ==================================================================
# Exit statuses of bin/kilnsize (README, exit statuses)
# ==================================================================

# Exit status and last line of output of bin/kilnsize
proc kilnsize {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root bin kilnsize] {*}$args 2>@1
    } output options]
    set status 0
    if {$code} {
        set error [dict get $options -errorcode]
        if {[lindex $error 0] ne "CHILDSTATUS"} { error "kilnsize did not run: $output" }
        regsub {\nchild process exited abnormally$} $output "" output
        set status [lindex $error 2]
    }
    return [list $status [lindex [split [string trim $output] \n] end]]
}

# kilnsize size into a fresh scratch folder; exit status, last line and
# the files written to the output and views folders
proc size_into {name spec {tables build/tables}} {
    set out [file join $::scratch $name]
    file delete -force $out
    set result [kilnsize size -spec $spec -out $out/out -tables $tables -views $out/views]
    lappend result [lsort [glob -nocomplain -tails -directory $out *]]
}

# Six edits of the reference that kilnsize size once sized, or stopped on
# with a message about the sizing
test exit-six-edits {the six edits stop kilnsize size with exit 2, a line naming the key, and no file} -body {
    lmap {key value} {rload -10e3 beta 0 vdd 3.3 gain_min 80 cload 0 vload 2.5} {
        size_into $key [variant $key $value]
    }
} -match glob -result {{2 {kilnsize: spec: *rload=-10e3.tcl: rload -10e3 is refused; accepted: above 0} {}} {2 {kilnsize: spec: *beta=0.tcl: beta 0 is refused; accepted: above 0, at most 1} {}} {2 {kilnsize: spec: *vdd=3.3.tcl: vdd 3.3 is refused; accepted: 1.8, the supply of every corner of signoff/opamp.limits.toml} {}} {2 {kilnsize: spec: *gain_min=80.tcl: gain_min 80 is refused; accepted: one of the keys *} {}} {2 {kilnsize: spec: *cload=0.tcl: cload 0 is refused; accepted: above 0} {}} {2 {kilnsize: spec: *vload=2.5.tcl: vload 2.5 is refused; accepted: above 0 and below vdd (1.8)} {}}}

test exit-unreadable {a missing, empty or unparsed file stops with exit 2} -body {
    lmap name {no_such.tcl empty.tcl broken.tcl} {
        lrange [size_into $name [case $name]] 0 0
    }
} -result {2 2 2}

test exit-tables-refused {kilnsize tables refuses the same file before it sweeps} -body {
    set out [file join $scratch tables_refused]
    list [kilnsize tables -spec [variant cload 0] -out $out] [file exists $out]
} -match glob -result {{2 {kilnsize: spec: *cload=0.tcl: cload 0 is refused; accepted: above 0}} 0}

test exit-usage {an unknown option stops with exit 2} -body {
    lindex [kilnsize size -nokit x] 0
} -result 2

# Exit 3, a specification that cannot be met, is sizing.test's
# infeasible-exit, which sizes tests/cases/sizing/infeasible.tcl in full
test exit-internal {a missing table is an internal error, exit 1, and writes nothing} -body {
    file mkdir [file join $scratch no_tables]
    size_into internal specs/reference.tcl [file join $scratch no_tables]
} -match glob -result {1 {kilnsize: no table for corner tt at *no_tables/tt.csv (run kilnsize tables first)} {}}

# ==================================================================
# Named crossings
# ==================================================================

set reference [spec::read_spec specs/reference.tcl]

# Fields of each crossing in a fixed order
proc crossing_fields {crossings} {
    lmap corner $crossings {
        lmap key {name process vdd temp res cap} { dict get $corner $key }
    }
}

# ss_hot at the coldest temperature of the table (ff_cold, -40 C), ff_cold
# at the hottest (ss_hot, 125 C) and 1.8 V x (1 - 0.1) = 1.62 V
test crossings-reference {ss_cold and ff_hot_low of the locked corners} -body {
    crossing_fields [spec::crossings [spec::corners $limits] $reference]
} -result {{ss_cold ss 1.8 -40 high high} {ff_hot_low ff 1.62 125 low low}}

test crossings-orders {the coldest and hottest temperatures in any order of the corners} -body {
    set corners [spec::corners $limits]
    lmap order {{0 1 2} {2 1 0} {1 2 0}} {
        set shuffled [lmap i $order { lindex $corners $i }]
        lsort -index 0 [lmap corner [spec::crossings $shuffled $reference] {
            list [dict get $corner name] [dict get $corner temp]
        }]
    }
} -result {{{ff_hot_low 125} {ss_cold -40}} {{ff_hot_low 125} {ss_cold -40}} {{ff_hot_low 125} {ss_cold -40}}}

# The extremes come from the whole table, here from the tt corner at
# both ends in turn, and never from the ss or ff corner's own temperature
test crossings-extremes-elsewhere {the temperatures come from whichever corner holds them} -body {
    set ss {name s process ss vdd 1.8 temp 0 res high cap high}
    set ff {name f process ff vdd 1.8 temp 60 res low cap low}
    set hot {name t process tt vdd 1.8 temp 100 res nom cap nom}
    set cold {name t process tt vdd 1.8 temp -10 res nom cap nom}
    list [lmap corner [spec::crossings [list $ss $ff $hot] $reference] { dict get $corner temp }] \
        [lmap corner [spec::crossings [list $cold $ss $ff] $reference] { dict get $corner temp }]
} -result {{0 100} {-10 60}}

test crossings-supply-range {a supply range of 0.2 puts ff_hot_low at 1.44 V} -body {
    set wide [dict replace $reference supply_range 0.2]
    lmap corner [spec::crossings [spec::corners $limits] $wide] { dict get $corner vdd }
} -result {1.8 1.44}

test crossings-no-ss {a table without an ss corner has no ss_cold} -body {
    crossing_fields [spec::crossings [spec::corners [spec::read_limits [case values.toml]]] $reference]
} -result {{ff_hot_low ff 1.62 27 low low}}

# tt at 27 C is the coldest corner left
test crossings-no-ff {a table without an ff corner has no ff_hot_low} -body {
    set corners [lrange [spec::corners $limits] 0 1]
    crossing_fields [spec::crossings $corners $reference]
} -result {{ss_cold ss 1.8 27 high high}}

# ==================================================================
# Summary
# ==================================================================

foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
