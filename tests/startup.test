# ------------------------------------------------------------------
# startup.test   start-up bench on a sound and a ringing servo
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch_dirs $path
    return $path
}
set scratch_dirs {}

# Tests that show a fault of the bench run only with -constraints knownBug
set known_bugs {}
proc known_bug {name text} {
    lappend ::known_bugs $name $text
}

set spec [spec::read_spec specs/reference.tcl]
set tt [lindex [spec::corners [spec::read_limits [dict get $spec limits]]] 0]

# The startup bench at tt on the schematic of a copy of the built sizes,
# with the built start-up window, one value scaled first where asked.
# Returns the bench's figures.
proc startup {{damage {}}} {
    set dir [scratch]
    file copy build/opamp/sizes.tcl build/opamp/nodesets $dir
    if {[llength $damage]} {
        exec [info nameofexecutable] tests/faults/damage.tcl {*}$damage $dir/sizes.tcl 2>@1
    }
    set netlist $dir/kiln_opamp.spice
    netlist::write [netlist::read_sizes $dir/sizes.tcl] $netlist
    report::write_file $dir/kiln_opamp_servo.spice [check::servo_variant $netlist]
    report::write_file $dir/run.sp [check::deck $::tt startup $netlist {} $dir]
    report::write_file $dir/.spiceinit "set num_threads=1\n"
    exec sh -c "cd [list $dir] && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1"
    return [check::figures $dir/run.log]
}

# ==================================================================
# Servo settling
# ==================================================================

test sound "the sound cell settles within the servo_settles row" -body {
    set figures [startup]
    list [expr {[dict get $figures ripple_uv] < 100}] [expr {abs([dict get $figures settled_mv]) < 10}]
} -result {1 1}

# C_S at a tenth of its width leaves the servo ringing in a limit cycle
# of about 4 mV, which trap and gear both show at a 2 ns step.
test servo-rings "a servo with a tenth of C_S's width fails the row" -body {
    set figures [startup {CS w 0.1}]
    expr {[dict get $figures ripple_uv] > 100}
} -result 1

known_bug servo-slow "the bench reads OUT, which the main loop holds at 0.9 V while the servo\
    node still slews: with 16 times C_S the ripple reads 0 uV at tt, so a slow servo passes"
test servo-slow "a servo with sixteen times C_S's area is still slewing in the window" -constraints knownBug -body {
    set figures [startup {CS units 16}]
    expr {[dict get $figures ripple_uv] > 100}
} -result 1

foreach dir $scratch_dirs { file delete -force $dir }
foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
