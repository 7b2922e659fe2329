# ------------------------------------------------------------------
# pred_err.tcl   predicted against simulated GBW and phase margin
# ------------------------------------------------------------------

source [file join [file dirname [info script]] readers.tcl]

# ==================================================================
# Errors
# ==================================================================

# The ol bench compares GBW and phase margin by relative error. The icmr
# bench compares the predicted input range with the followed one, as a
# margin in mV that is positive while the prediction stays inside.
set usage "usage: tclsh benches/pred_err.tcl ?-icmr? ?PREDICT_CSV?"
set mode ol
if {[lindex $argv 0] eq "-icmr"} {
    set mode icmr
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 1} {
    fail $usage
}
set predict_file [expr {[llength $argv] ? [lindex $argv 0] : "build/opamp/predict.csv"}]

foreach name {SIGNOFF_DIR SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set corner $env(SIGNOFF_CORNER)
set log [file join $env(SIGNOFF_DIR) run.log]

set predicted [predictions $predict_file $corner]
if {[dict size $predicted] == 0} {
    fail "$predict_file has no rows for corner $corner"
}

# Every input is read before printing, so a fault leaves no figure behind.
# A negative phase margin is divided by its magnitude, so the error stays
# positive.
set lines {}
if {$mode eq "ol"} {
    foreach {figure result} {gbw_mhz gbw_pred_err_pct pm_deg pm_pred_err_pct} {
        if {![dict exists $predicted $figure]} {
            fail "$predict_file has no $figure row for corner $corner"
        }
        set simulation [simulated $log $figure]
        set difference [expr {100.0*abs([dict get $predicted $figure] - $simulation)/abs($simulation)}]
        lappend lines [format "%s = %.6g" $result $difference]
    }
} else {
    foreach {figure simulated_name result sense} {
        icmr_high_v high_v high_margin_mv 1
        icmr_low_v  low_v  low_margin_mv  -1
    } {
        if {![dict exists $predicted $figure]} {
            fail "$predict_file has no $figure row for corner $corner"
        }
        set simulation [simulated $log $simulated_name]
        set margin [expr {1000.0 * $sense * ($simulation - [dict get $predicted $figure])}]
        lappend lines [format "%s = %.6g" $result $margin]
    }
}
puts [join $lines \n]
