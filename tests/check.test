# ------------------------------------------------------------------
# check.test   self-check log reader and model header
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases check]
foreach file {topology spec tables linear predict sizing netlist report check} {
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

# Scratch folders outside the repository
proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch_dirs $path
    return $path
}
set scratch_dirs {}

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

# Files named by the .include lines of a header, with $PDK_ROOT as is
proc includes {header} {
    set result {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} { lappend result $path }
    }
    return $result
}

proc kit {path} {
    return [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $path]
}

set limits [spec::read_limits signoff/opamp.limits.toml]
set corners [spec::corners $limits]
set ss_hot [lindex $corners 1]

# ==================================================================
# Log reader
# ==================================================================

test figures-ok {name = value lines, other lines left out} -body {
    check::figures [case ok.log]
} -result {gain_db 6.833571e+01 gbw_mhz 8.724471e+00 pm_deg 7.505910e+01 error_pct -3.5}

test figures-error {an ngspice Error line fails naming it} -body {
    failure { check::figures [case error.log] }
} -match glob -result {check: *error.log: Error: measure  gbw_mhz  (WHEN) : out of interval}

test figures-error-lower {an indented lower-case error line fails} -body {
    failure { check::figures [case error_lower.log] }
} -match glob -result {check: *error_lower.log:    error: no such vector vout}

test figures-include {the log of a model file missing from the kit fails} -body {
    failure { check::figures [case include.log] }
} -match glob -result {check: *include.log: Error: Could not find include file *parameters_fet_nokit.spice}

test figures-missing {missing log fails} -body {
    expr {[failure { check::figures [case no_such.log] }] ne "no error"}
} -result 1

test figures-garbled {a value that is not a number fails} -body {
    failure { check::figures [case garbled.log] }
} -match glob -result {check: *cannot read*}

test figures-empty {an empty log gives no figures} -body {
    check::figures [case empty.log]
} -result {}

test figures-twice {a figure printed twice fails} -body {
    failure { check::figures [case twice.log] }
} -match glob -result {check: *gbw_mhz*}

# ==================================================================
# Model header
# ==================================================================

test header-high {res high and cap high name their parameter and rescap files} -body {
    lmap path [includes [check::header $ss_hot]] { kit $path }
} -result {{$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice} {$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice}}

test header-temperature {temperature and supply of the corner} -body {
    lrange [split [check::header $ss_hot] \n] end-1 end
} -result {{.temp 125} {.param vdd=1.8}}

test header-nom {nom resistors and capacitors take the typical rescap file} -body {
    file tail [lindex [includes [check::header [lindex $corners 0]]] end]
} -result {res_typical__cap_typical.spice}

test header-files {every file of the three corners is in the kit} -body {
    set missing {}
    foreach corner $corners {
        foreach path [includes [check::header $corner]] {
            if {![file readable $path]} { lappend missing [kit $path] }
        }
    }
    set missing
} -result {}

test header-no-pdk {no PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure { check::header $ss_hot }]
    set ::env(PDK_ROOT) $saved
    set message
} -result {check: PDK_ROOT is not set}

# A nokit corner is stopped by spec::corners when the limits are read, and
# by check::header if it gets that far.
test header-nokit {process nokit fails, naming the file the kit lacks} -body {
    set corner [dict replace $ss_hot name odd process nokit]
    failure { check::header $corner }
} -result {check: corner odd: the kit has no parameters_fet_nokit.spice}

test run-nokit {kilnsize check with a nokit corner stops at the limits and writes nothing} -body {
    set out [file join [scratch] check]
    lassign [kilnsize check -spec tests/cases/check/nokit.tcl -out $out] code output
    list $code $output [file exists $out]
} -result {1 {kilnsize: limits: corner odd: unknown process nokit} 0}

test deck-title {a deck starts with the bench title and the corner} -body {
    set deck [split [check::deck $ss_hot ol build/opamp/kiln_opamp.spice] \n]
    list [lindex $deck 0] [lindex $deck 1] [expr {[lsearch -glob $deck ".include */kiln_opamp.spice"] > 0}]
} -result {{kiln_opamp open-loop gain and phase, ss_hot (kilnsize check)} {.param MC_MM_SWITCH=0} 1}

test deck-missing-bench {a bench that does not exist fails} -body {
    expr {[failure { check::deck $ss_hot no_such_bench build/opamp/kiln_opamp.spice }] ne "no error"}
} -result 1

# ==================================================================
# Summary
# ==================================================================

foreach dir $scratch_dirs { file delete -force $dir }
# ==================================================================
# Prediction bounds
# ==================================================================

test judge-gbw-past "GBW 20.1 % off fails, above and below" -body {
    list [check::judge gbw_mhz 12.01 10.0] [check::judge gbw_mhz 7.99 10.0]
} -result {{gbw_mhz off by 20.1 %} {gbw_mhz off by 20.1 %}}

test judge-pm-inside "phase margin 19.9 % off passes, above and below" -body {
    list [check::judge pm_deg 71.94 60.0] [check::judge pm_deg 48.06 60.0]
} -result {{} {}}

test judge-sign "a signed figure of the wrong sign fails, either way round" -body {
    list [check::judge vos_sys_mv 1.4 -1.3] [check::judge vos_sys_mv -1.4 1.3] \
        [check::judge high_vs_mid_db -1.1 -0.9] [check::judge low_vs_mid_db 0.2 -0.6]
} -result {{vos_sys_mv has the wrong sign} {vos_sys_mv has the wrong sign} {} {low_vs_mid_db has the wrong sign}}

test judge-zero "a zero simulated GBW fails" -body {
    check::judge gbw_mhz 8.0 0
} -result {simulated gbw_mhz is zero}

test judge-unsigned "a figure without a bound passes whatever its error" -body {
    check::judge idd_ua 300 100
} -result {}

# ==================================================================
# Servo loop break
# ==================================================================

test servo-variant "the gates on sv move to svg behind the break" -body {
    set path [file join [scratch] cell.spice]
    netlist::write [netlist::read_sizes [file join $root views kiln_opamp.sizes.tcl]] $path
    set text [check::servo_variant $path]
    list [regexp -line {^\.subckt kiln_opamp_servo VDD VSS INP INN OUT IBIAS INJ$} $text] \
        [regexp -all -line {^X(MFY|MFYR|MFC) \S+ svg } $text] \
        [regexp -all -line {^X\S+ \S+ sv } $text] \
        [regexp -line {^Lbreak sv svg 1e9$} $text] [regexp -line {^Cinject svg INJ 1$} $text]
} -result {1 3 0 1 1}

test servo-variant-none "a cell with nothing gated by sv fails" -body {
    set path [file join [scratch] plain.spice]
    set fh [open $path w]
    puts $fh ".subckt kiln_opamp VDD VSS INP INN OUT IBIAS\nXM1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n.ends kiln_opamp"
    close $fh
    failure { check::servo_variant $path }
} -result {check: no gate on sv to break}

foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
