# ------------------------------------------------------------------
# all.tcl   runs every tcltest suite and sums their counts
# ------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set suites [lsort [glob -nocomplain tests/*.test]]
if {[llength $suites] == 0} {
    puts "suites: no suite found"
    exit 1
}

set passed 0
set failed 0
set broken {}
foreach suite $suites {
    puts "== $suite"
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    # tcltest's own summary line, one per suite
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total p s f]} {
        lappend broken $suite
        continue
    }
    if {$total == 0} { lappend broken $suite }
    incr passed $p
    incr failed $f
    if {$status && $f == 0} { lappend broken $suite }
}

set line "suites: $passed passed, $failed failed"
if {[llength $broken]} { append line "\nsuites that did not run or did not close: [join $broken {, }]" }
file mkdir build/tests
set fh [open build/tests/summary.txt w]
puts $fh $line
close $fh
puts $line
exit [expr {$failed > 0 || [llength $broken] > 0}]
