# ------------------------------------------------------------------
# pred_err.tcl   predicted against simulated GBW and phase margin
# ------------------------------------------------------------------

proc fail {message} {
    puts stderr "pred_err: $message"
    exit 1
}

# Decimal numbers only, so nan, inf and hexadecimal are refused
proc number {text where} {
    set text [string trim $text]
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        fail "$where: '$text' is not a number"
    }
    # scan reads 010 as ten, where expr would take it for octal
    set value [scan $text %g]
    if {[string is double -strict $value] && abs($value) < 1e300} {
        return $value
    }
    fail "$where: '$text' is out of range"
}

proc read_text {path} {
    if {![file isfile $path]} {
        fail "no file $path"
    }
    if {[catch {
        set channel [open $path r]
        set text [read $channel]
        close $channel
    } message]} {
        fail "can't read $path: $message"
    }
    return $text
}

# ==================================================================
# Simulated figures
# ==================================================================

# The ol deck prints each figure once, as "name = value", in run.log.
proc simulated {log figure} {
    set values {}
    foreach line [split [read_text $log] \n] {
        if {[regexp "^\\s*$figure\\s*=(.*)\$" $line -> value]} {
            lappend values [number $value "$log, $figure"]
        }
    }
    if {[llength $values] == 0} {
        fail "$log has no line '$figure = number'"
    }
    if {[llength $values] > 1} {
        fail "$log prints $figure [llength $values] times"
    }
    set value [lindex $values 0]
    if {$value == 0} {
        fail "$log gives $figure = 0, so no relative error exists"
    }
    return $value
}

# ==================================================================
# Predictions
# ==================================================================

# Lines starting with # are skipped, so the generator line may stand first.
proc predictions {path corner} {
    set rows {}
    set header ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields {}
        foreach field [split $line ,] {
            lappend fields [string trim $field]
        }
        if {$header eq ""} {
            set header $fields
            if {$header ne {corner figure value}} {
                fail "$path:$number: header is '$line', not 'corner,figure,value'"
            }
            continue
        }
        if {[llength $fields] != 3} {
            fail "$path:$number: '$line' does not have three fields"
        }
        lassign $fields row_corner figure value
        set value [number $value "$path:$number"]
        if {$row_corner ne $corner} {
            continue
        }
        if {[dict exists $rows $figure]} {
            fail "$path:$number: second row for $corner $figure"
        }
        dict set rows $figure $value
    }
    if {$header eq ""} {
        fail "$path has no header line"
    }
    return $rows
}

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
