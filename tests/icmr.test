# ------------------------------------------------------------------
# icmr.test   input range deck on the built schematic
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set netlist [file join $root build opamp kiln_opamp.spice]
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

# Runs benches/icmr.sp at tt on the built schematic, as signoff runs a
# deck with $ROOT as the project's root, with the lines EXTRA placed after
# the follower. Returns the exit code and the log.
proc icmr {{extra {}}} {
    set channel [open benches/icmr.sp]
    set lines [split [string map [list {$ROOT} $::root] [read $channel]] \n]
    close $channel
    set index [lsearch -regexp $lines {^XDUT\s}]
    if {$index < 0} { error "benches/icmr.sp has no XDUT line" }
    set lines [linsert $lines [expr {$index + 1}] {*}$extra]
    set header [list \
        [lindex $lines 0] \
        ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".temp 27" \
        ".param vdd=1.8" \
        ".include \"$::netlist\""]
    set run [scratch]
    set deck [file join $run run.sp]
    set channel [open $deck w]
    puts $channel [join [concat $header [lrange $lines 1 end]] \n]
    close $channel
    set code [catch {exec ngspice -b $deck 2>@1} output]
    return [list $code $output]
}

# The figure NAME from a log, or an error
proc figure {log name} {
    if {![regexp -line "^$name = (\\S+)\$" $log -> value]} {
        error "no $name in the log"
    }
    return $value
}

# ==================================================================
# Range of the built schematic
# ==================================================================

test schematic-range "both ends are found inside the rails" -body {
    lassign [icmr] code log
    set high [figure $log high_v]
    set low [figure $log low_v]
    list $code [regexp -line {^Error} $log] [expr {$high > 0.9 && $high <= 1.7}] \
        [expr {$low < 0.9 && $low >= 0.3}]
} -result {0 0 1 1}

# ==================================================================
# Follower that does not follow
# ==================================================================

# 10 Ohm on OUT keeps the output far from 0.9 V, so the first operating
# point already misses.
test no-follower "a follower that misses 0.9 V fails in one line" -body {
    lassign [icmr {"RBREAK out 0 10"}] code log
    set errors [regexp -all -inline -line {^Error.*$} $log]
    list $code [llength $errors] [string match "Error: icmr: the follower misses 0.9 V by * V" [lindex $errors 0]] \
        [regexp -line {^high_v = } $log]
} -result {1 1 1 0}

# A source on the servo node inside the cell holds it above the supply,
# as a false DC solution would, and gmin stepping cannot move it.
test outside-rails "a state outside the rails fails in one line" -body {
    lassign [icmr {"VFALSE xdut.sv 0 2.5"}] code log
    set errors [regexp -all -inline -line {^Error.*$} $log]
    list $code [llength $errors] \
        [string match "Error: icmr: the operating point at 0.9 V input stays outside the rails" [lindex $errors 0]]
} -result {1 1 1}

# ==================================================================
# Result
# ==================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach folder $scratch_dirs { file delete -force $folder }
exit [expr {$failed > 0}]
