# ------------------------------------------------------------------
# iq.test   output-stage quiescent current script of the iq bench
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches iq.tcl]
set cases [file join $root tests cases iq]
source [file join $root lib kilnsize spec.tcl]
cd $root

# ==================================================================
# Helpers
# ==================================================================

# Scratch folders outside the repository
proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch_dirs $path
    return $path
}
set scratch_dirs {}

# Runs SCRIPT with the environment variables of SETTINGS, an empty value
# leaving a variable unset, and puts the old values back
proc with_env {settings script} {
    set saved {}
    foreach {name value} $settings {
        dict set saved $name [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set code [catch {uplevel 1 $script} result options]
    dict for {name old} $saved {
        if {[llength $old]} {
            set ::env($name) [lindex $old 0]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    return -options $options $result
}

# Runs the script as signoff does, on the case NETLIST, with the stand-in
# ngspice printing the case LOG. Returns the exit code, the output and the
# run folder.
proc iq {netlist log predict corner {status 0}} {
    global script cases
    set run [scratch]
    set settings [list \
        PATH [file join $cases stub]:$::env(PATH) \
        IQ_CASE_LOG [file join $cases $log] \
        IQ_CASE_STATUS $status \
        SIGNOFF_DIR $run \
        SIGNOFF_CORNER $corner \
        SIGNOFF_NETLIST [file join $cases $netlist] \
        SIGNOFF_HEADER [file join $cases header.spice]]
    set code [with_env $settings {
        catch {exec [info nameofexecutable] $script [file join $cases $predict] 2>@1} output options
    }]
    if {$code} {
        set state [dict get $options -errorcode]
        if {[lindex $state 0] ne "CHILDSTATUS"} {
            error "iq script did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $state 2] $output $run]
    }
    return [list 0 $output $run]
}

# The figure NAME from the output, or an error
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-6}
}

# Instances probed for PREFIX (mp or mn) in the deck of a run folder
proc probed {run prefix} {
    set channel [open [file join $run iq.sp]]
    set text [read $channel]
    close $channel
    return [regexp -all -inline -line "^let ${prefix}\\d+_ua = 1e6 \\* @m\\.xdut\\.(\\S+?)\\.m\\S+\\\[id\\\]\$" $text]
}

proc instances {run prefix} {
    set result {}
    foreach {line instance} [probed $run $prefix] { lappend result $instance }
    return $result
}

# ==================================================================
# Output devices
# ==================================================================

# extracted.spice holds MP as X3, X7 and X9 and MN as X6 and X19, in both
# orientations, with split and lowercase net names, and one line continued.
# The other fets of the cell differ in type, gate or ends, and kiln_other
# holds a fet that would match.
test devices-mp "every MP finger is found, in either orientation" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output run
    list $code [instances $run mp]
} -result {0 {x3 x7 x9}}

test devices-mn "every MN finger is found, in either orientation" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output run
    list $code [instances $run mn]
} -result {0 {x6 x19}}

test deck-includes "the deck includes the header and the netlist" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output run
    set channel [open [file join $run iq.sp]]
    set text [read $channel]
    close $channel
    list $code \
        [string match "*.include \"[file join $::cases header.spice]\"*" $text] \
        [string match "*.include \"[file join $::cases extracted.spice]\"*" $text] \
        [regexp -line {^XDUT\s+vdd 0 inp out out ibias kiln_opamp$} $text] \
        [string match "*.include \"[file join $::cases nodesets tt.sp]\"*" $text]
} -result {0 1 1 1 1}

test deck-start-corner "the deck starts from the corner's own predicted operating point" -body {
    lassign [iq extracted.spice equal.log predict.csv ss_hot] code output run
    set channel [open [file join $run iq.sp]]
    set text [read $channel]
    close $channel
    list [string match "*.include \"[file join $::cases nodesets ss_hot.sp]\"*" $text] \
        [string match "*nodesets/tt.sp*" $text]
} -result {1 0}

test start-missing "a prediction without its start file fails" -body {
    lassign [iq extracted.spice equal.log no_start/predict.csv tt] code output run
    list $code [string match "*no file *no_start/nodesets/tt.sp" $output] [file exists [file join $run iq.sp]]
} -result {1 1 0}

test start-garbled "a garbled start file fails" -body {
    lassign [iq extracted.spice equal.log garbled_start/predict.csv tt] code output run
    list $code [string match "*garbled_start/nodesets/tt.sp:4: cannot read 'v(xdut.sv)=0.8O88'" $output]
} -result {1 1}

test probe-model "the probe names the model of the netlist" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output run
    lindex [probed $run mp] 0
} -result {let mp1_ua = 1e6 * @m.xdut.x3.msky130_fd_pr__pfet_01v8[id]}

test no-mp "a cell without MP fails" -body {
    lassign [iq no_mp.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *no_mp.spice has no pfet with gate X between OUT and VDD}}

test no-mn "a cell without MN fails" -body {
    lassign [iq no_mn.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *no_mn.spice has no nfet with gate Y between OUT and VSS}}

test no-cell "a netlist without kiln_opamp fails" -body {
    lassign [iq no_cell.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *no_cell.spice has no .subckt kiln_opamp closed by .ends}}

test unclosed "a netlist cut short before .ends fails" -body {
    lassign [iq unclosed.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *unclosed.spice has no .subckt kiln_opamp closed by .ends}}

test short-line "a transistor line short of one net fails" -body {
    lassign [iq short_line.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *short_line.spice:6: can't read the transistor line 'X7 OUT x VDD sky130_fd_pr__pfet_01v8 w=8.08 l=0.5'}}

test missing-netlist "no netlist file" -body {
    lassign [iq absent.spice equal.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: no file *absent.spice}}

# ==================================================================
# Sums and the 2 % gap
# ==================================================================

test sum-signs "magnitudes are summed whatever the sign" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output
    list $code [near [figure $output iq_ua] 120] [near [figure $output iqn_ua] 120]
} -result {0 1 1}

test sum-order-a "unequal fingers, one order" -body {
    lassign [iq extracted.spice order_a.log predict.csv tt] code output
    list $code [near [figure $output iq_ua] 120] [near [figure $output iqn_ua] 120]
} -result {0 1 1}

test sum-order-b "unequal fingers, the other order" -body {
    lassign [iq extracted.spice order_b.log predict.csv tt] code output
    list $code [near [figure $output iq_ua] 120] [near [figure $output iqn_ua] 120]
} -result {0 1 1}

test gap-at-mp "MP 2 % above MN passes" -body {
    lassign [iq extracted.spice gap_at.log predict.csv tt] code output
    list $code [near [figure $output iq_ua] 102] [near [figure $output iqn_ua] 100]
} -result {0 1 1}

test gap-at-mn "MN 2 % above MP passes" -body {
    lassign [iq extracted.spice gap_at_reversed.log predict.csv tt] code output
    list $code [near [figure $output iq_ua] 100] [near [figure $output iqn_ua] 102]
} -result {0 1 1}

test gap-over-mp "MP just over 2 % above MN fails" -body {
    lassign [iq extracted.spice gap_over.log predict.csv tt] code output
    list $code $output
} -result {1 {iq: MP carries 102.01 uA and MN 100 uA, 2.01 % apart, more than 2 %}}

test gap-over-mn "MN just over 2 % above MP fails" -body {
    lassign [iq extracted.spice gap_over_reversed.log predict.csv tt] code output
    list $code $output
} -result {1 {iq: MP carries 100 uA and MN 102.01 uA, 2.01 % apart, more than 2 %}}

test zero-current "no current in the output stage fails" -body {
    lassign [iq extracted.spice zero.log predict.csv tt] code output
    list $code $output
} -result {1 {iq: no current in the output stage: MP 0 uA, MN 0 uA}}

# ==================================================================
# Error against the prediction
# ==================================================================

# Every case below simulates 120 uA in MP and in MN.
test err-at-above "simulation 20 % above the prediction" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output
    set value [figure $output iq_err_pct]
    list $code [near $value 20] [expr {$value <= 20}]
} -result {0 1 1}

test err-over-above "simulation just over 20 % above the prediction" -body {
    lassign [iq extracted.spice equal.log predict.csv ss_hot] code output
    set value [figure $output iq_err_pct]
    list $code [near $value 20.012] [expr {$value > 20}]
} -result {0 1 1}

test err-at-below "simulation 20 % below the prediction" -body {
    lassign [iq extracted.spice equal.log predict_low.csv tt] code output
    set value [figure $output iq_err_pct]
    list $code [near $value 20] [expr {$value <= 20}]
} -result {0 1 1}

test err-over-below "simulation just over 20 % below the prediction" -body {
    lassign [iq extracted.spice equal.log predict_low.csv ss_hot] code output
    set value [figure $output iq_err_pct]
    list $code [expr {abs($value - 20.0107) < 1e-4}] [expr {$value > 20}]
} -result {0 1 1}

test only-figures "output is the three figures alone" -body {
    lassign [iq extracted.spice equal.log predict.csv tt] code output
    regexp -all -line {^\w+ = \S+$} [string trim $output]
} -result 3

# ==================================================================
# Faulty runs and inputs
# ==================================================================

test ngspice-status "ngspice exiting non-zero fails" -body {
    lassign [iq extracted.spice equal.log predict.csv tt 1] code output
    list $code $output
} -match glob -result {1 {iq: ngspice exited with 1, see *iq.log}}

test ngspice-error "an error line of ngspice fails" -body {
    lassign [iq extracted.spice error.log predict.csv tt] code output
    list $code $output
} -result {1 {iq: ngspice: Error: no such vector @m.xdut.x3.msky130_fd_pr__pfet_01v8[id]}}

test ngspice-aborted "an aborted operating point fails" -body {
    lassign [iq extracted.spice aborted.log predict.csv tt] code output
    list $code $output
} -result {1 {iq: ngspice: op simulation(s) aborted}}

test empty-log "an empty log fails" -body {
    lassign [iq extracted.spice empty.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *iq.log has no line 'mp1_ua = number'}}

test missing-figure "a finger missing from the log fails" -body {
    lassign [iq extracted.spice missing.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *iq.log has no line 'mn2_ua = number'}}

test garbled-figure "a garbled current fails" -body {
    lassign [iq extracted.spice garbled.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *mp2_ua: '4.0000000000e+0x1' is not a number}}

test repeated-figure "a current printed twice fails" -body {
    lassign [iq extracted.spice twice.log predict.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *prints mp1_ua 2 times}}

test missing-predictions "no prediction file" -body {
    lassign [iq extracted.spice equal.log absent.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: no file *absent.csv}}

test missing-corner "no prediction rows for the corner" -body {
    lassign [iq extracted.spice equal.log predict.csv nokit] code output
    list $code $output
} -match glob -result {1 {iq: *predict.csv has no rows for corner nokit}}

test missing-iq-row "no iq_ua row for the corner" -body {
    lassign [iq extracted.spice equal.log no_iq.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *no_iq.csv has no iq_ua row for corner tt}}

test zero-prediction "a predicted iq_ua of zero fails" -body {
    lassign [iq extracted.spice equal.log zero_iq.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *zero_iq.csv predicts iq_ua = 0.0 at tt}}

test garbled-prediction "a garbled prediction fails" -body {
    lassign [iq extracted.spice equal.log garbled.csv tt] code output
    list $code $output
} -match glob -result {1 {iq: *garbled.csv:3: '6O.8' is not a number}}

test no-netlist-variable "SIGNOFF_NETLIST unset" -body {
    set settings [list SIGNOFF_NETLIST "" SIGNOFF_DIR [scratch] SIGNOFF_CORNER tt \
        SIGNOFF_HEADER [file join $::cases header.spice]]
    set code [with_env $settings {
        catch {exec [info nameofexecutable] $::script 2>@1} output
    }]
    list $code [lindex [split $output \n] 0]
} -result {1 {iq: SIGNOFF_NETLIST is not set}}

# ==================================================================
# Real ngspice on the schematic netlist
# ==================================================================

# The built schematic holds MP and MN as one instance each, with the
# schematic's own net names, and runs in the real kit at tt.
test schematic-tt "the built schematic gives one current in MP and MN, summed over their fingers" -body {
    set run [scratch]
    set header [file join $run header.spice]
    set channel [open $header w]
    puts $channel ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
    puts $channel ".temp 27"
    puts $channel ".param vdd=1.8"
    close $channel
    set settings [list SIGNOFF_DIR $run SIGNOFF_CORNER tt \
        SIGNOFF_NETLIST [file join $::root build opamp kiln_opamp.spice] SIGNOFF_HEADER $header]
    set code [with_env $settings {
        catch {exec [info nameofexecutable] $::script 2>@1} output
    }]
    # the schematic writes one instance for each finger
    set sizes [spec::read_variable [file join $::root build opamp sizes.tcl] sizes sizes]
    set fingers {}
    foreach device {MP MN} {
        set nf [dict get $sizes $device nf]
        set names [list x[string tolower $device]]
        if {$nf > 1} {
            set names {}
            for {set i 1} {$i <= $nf} {incr i} { lappend names x[string tolower $device]_$i }
        }
        lappend fingers [expr {[instances $run [string tolower $device]] eq $names}]
    }
    list $code {*}$fingers \
        [expr {[figure $output iq_ua] > 0}] [string is double -strict [figure $output iq_err_pct]]
} -result {0 1 1 1 1}

# ==================================================================
# Result
# ==================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach folder $scratch_dirs { file delete -force $folder }
exit [expr {$failed > 0}]
