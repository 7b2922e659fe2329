# ------------------------------------------------------------------
# benches.test   prediction-error post script of the ol bench
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches pred_err.tcl]
set cases [file join $root tests cases benches]
set scratch [file join $root build tests benches]

# ==================================================================
# Helpers
# ==================================================================

# Runs the post script as signoff does, with a run folder that holds the
# case LOG as run.log. Returns the exit code and the output.
proc post {log predict corner {mode ""}} {
    global script cases scratch
    set run [file join $scratch [expr {$log eq "" ? "no_log" : [file rootname $log]}]]
    file delete -force $run
    file mkdir $run
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $run run.log]
    }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run
    set ::env(SIGNOFF_CORNER) $corner
    set code [catch {
        exec [info nameofexecutable] $script {*}$mode [file join $cases $predict] 2>@1
    } output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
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

# ==================================================================
# Errors just past and just inside 20 %
# ==================================================================

# The ol_ok case simulates 10 MHz and 80 deg.
test gbw-above "prediction 20.1 % above the simulation" -body {
    lassign [post ol_ok.txt edges.csv tt] code output
    set value [figure $output gbw_pred_err_pct]
    list $code [near $value 20.1] [expr {$value > 20}]
} -result {0 1 1}

test gbw-below "prediction 20.1 % below the simulation" -body {
    lassign [post ol_ok.txt edges.csv ss_hot] code output
    set value [figure $output gbw_pred_err_pct]
    list $code [near $value 20.1] [expr {$value > 20}]
} -result {0 1 1}

test pm-below "prediction 20.125 % below the simulation" -body {
    lassign [post ol_ok.txt edges.csv tt] code output
    set value [figure $output pm_pred_err_pct]
    list $code [near $value 20.125] [expr {$value > 20}]
} -result {0 1 1}

test pm-above "prediction 20.125 % above the simulation" -body {
    lassign [post ol_ok.txt edges.csv ss_hot] code output
    set value [figure $output pm_pred_err_pct]
    list $code [near $value 20.125] [expr {$value > 20}]
} -result {0 1 1}

test both-inside "predictions just inside 20 %" -body {
    lassign [post ol_ok.txt edges.csv ff_cold] code output
    set gbw [figure $output gbw_pred_err_pct]
    set pm [figure $output pm_pred_err_pct]
    list $code [near $gbw 19.9] [near $pm 19.875] [expr {$gbw < 20 && $pm < 20}]
} -result {0 1 1 1}

test only-figures "output is the two figures alone" -body {
    lassign [post ol_ok.txt edges.csv tt] code output
    llength [split [string trim $output] \n]
} -result 2

test negative-margin "a negative margin gives a positive error" -body {
    lassign [post ol_unstable.txt commented.csv tt] code output
    list $code [near [figure $output pm_pred_err_pct] 820.0]
} -result {0 1}

test generator-line "a leading # line is skipped" -body {
    lassign [post ol_ok.txt commented.csv tt] code output
    list $code [near [figure $output gbw_pred_err_pct] 10.0] \
        [near [figure $output pm_pred_err_pct] 10.0]
} -result {0 1 1}

test stand-in "stand-in predictions hold every corner" -body {
    set result {}
    foreach corner {tt ss_hot ff_cold} {
        lassign [post ol_ok.txt predict.csv $corner] code output
        lappend result $code
    }
    set result
} -result {0 0 0}

# ==================================================================
# Faulty inputs
# ==================================================================

test missing-predictions "no prediction file" -body {
    post ol_ok.txt absent.csv tt
} -match glob -result {1 {pred_err: no file *absent.csv}}

test missing-log "no run.log in the run folder" -body {
    post "" edges.csv tt
} -match glob -result {1 {pred_err: no file *run.log}}

test missing-corner "corner with no rows" -body {
    post ol_ok.txt edges.csv nokit
} -match glob -result {1 {pred_err: *no rows for corner nokit}}

test missing-figure "no pm_deg row for the corner" -body {
    post ol_ok.txt no_pm.csv tt
} -match glob -result {1 {pred_err: *no pm_deg row for corner tt}}

test garbled-prediction "prediction that is not a number" -body {
    post ol_ok.txt garbled.csv tt
} -match glob -result {1 {pred_err: *'8.9x' is not a number}}

test garbled-simulation "simulated figure that is not a number" -body {
    post ol_garbled.txt edges.csv tt
} -match glob -result {1 {pred_err: *'8.00000.0000e+01' is not a number}}

test missing-simulation "pm_deg not printed by the deck" -body {
    post ol_no_pm.txt edges.csv tt
} -match glob -result {1 {pred_err: *no line 'pm_deg = number'}}

test repeated-simulation "gbw_mhz printed twice" -body {
    post ol_twice.txt edges.csv tt
} -match glob -result {1 {pred_err: *prints gbw_mhz 2 times}}

test zero-simulation "simulated GBW of zero" -body {
    post ol_zero.txt edges.csv tt
} -match glob -result {1 {pred_err: *gbw_mhz = 0*}}

test no-header "file without its header" -body {
    post ol_ok.txt no_header.csv tt
} -match glob -result {1 {pred_err: *header is*}}

test short-row "row with two fields" -body {
    post ol_ok.txt short_row.csv tt
} -match glob -result {1 {pred_err: *does not have three fields}}

test repeated-row "two rows for one figure" -body {
    post ol_ok.txt repeated.csv tt
} -match glob -result {1 {pred_err: *second row for tt gbw_mhz}}

test no-corner-variable "SIGNOFF_CORNER empty" -body {
    post ol_ok.txt edges.csv ""
} -match glob -result {1 {pred_err: SIGNOFF_CORNER is not set}}

# ==================================================================
# Input range margins
# ==================================================================

# icmr_ok simulates 1.300 V and 0.400 V. The tt prediction is 1 mV inside
# at both ends, ss_hot 1 mV outside at the top, ff_cold 1 mV outside at
# the bottom.
test icmr-inside "both ends 1 mV inside the followed range" -body {
    lassign [post icmr_ok.txt icmr.csv tt -icmr] code output
    list $code [near [figure $output high_margin_mv] 1.0] [near [figure $output low_margin_mv] 1.0]
} -result {0 1 1}

test icmr-high-outside "upper end 1 mV past the followed one" -body {
    lassign [post icmr_ok.txt icmr.csv ss_hot -icmr] code output
    list $code [near [figure $output high_margin_mv] -1.0] [near [figure $output low_margin_mv] 1.0]
} -result {0 1 1}

test icmr-low-outside "lower end 1 mV past the followed one" -body {
    lassign [post icmr_ok.txt icmr.csv ff_cold -icmr] code output
    list $code [near [figure $output high_margin_mv] 1.0] [near [figure $output low_margin_mv] -1.0]
} -result {0 1 1}

test icmr-no-row "a corner without icmr rows fails" -body {
    lassign [post icmr_ok.txt predict.csv tt -icmr] code output
    list $code [string match "*no icmr_high_v row*" $output]
} -result {1 1}

test icmr-no-figure "a log without high_v fails" -body {
    lassign [post ol_ok.txt icmr.csv tt -icmr] code output
    list $code [string match "*no line 'high_v*" $output]
} -result {1 1}

# ==================================================================
# Result
# ==================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
