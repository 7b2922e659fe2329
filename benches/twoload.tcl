# ------------------------------------------------------------------
# twoload.tcl   two-load method on the twoload bench's gains
# ------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
source [file join $here readers.tcl]
foreach file {tables report} {
    source [file join [file dirname $here] lib kilnsize $file.tcl]
}

# The gains at R_L and R_L/5 go to report::twoload_solve, the code of
# `kilnsize twoload`. Its R_out is compared with the output impedance of
# the same run, and its A_OL with the unloaded gain; both differences are
# printed as magnitudes.
if {[llength $argv] != 0} {
    fail "usage: tclsh benches/twoload.tcl"
}
if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set log [file join $env(SIGNOFF_DIR) run.log]

# Every input is read before printing, so a fault leaves no figure behind.
# A gain of 0 dB is a number like any other, a load of zero is refused by
# report::twoload_solve, and an impedance of zero by the reader.
set rl1 [simulated $log rl1_ohm 1]
set rl2 [simulated $log rl2_ohm 1]
set gain1 [simulated $log gain_rl1_db 1]
set gain2 [simulated $log gain_rl2_db 1]
set gain_open [simulated $log gain_open_db 1]
set zout [simulated $log zout_ohm]
if {$zout < 0} {
    fail "$log gives a negative output impedance, $zout Ohm"
}
if {[catch {report::twoload_solve $gain1 $rl1 $gain2 $rl2} solved]} {
    fail "$log: $solved"
}
set rout [dict get $solved rout_ohm]
set aol [dict get $solved aol_db]

puts [format "rout_ohm = %.6g" $rout]
puts [format "aol_db = %.6g" $aol]
puts [format "rout_err_pct = %.6g" [expr {100.0 * abs($rout - $zout) / $zout}]]
puts [format "aol_err_db = %.6g" [expr {abs($aol - $gain_open)}]]
