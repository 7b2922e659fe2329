# ------------------------------------------------------------------
# units.test   wiring rules of the layout units that need no Magic
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {geometry units} {
    source [file join $root layout $file.tcl]
}

# ==================================================================
# Notch between a drain stub and a drain pad
# ==================================================================

# A pad is 32 either side of its drain and the stub 34 either side of
# x_drain, so the gap is |x_drain - x| - 66, against 28 (0.14 um).
test notch-just-inside {a 27-unit gap (0.135 um) is filled from the pad to the stub} -body {
    unit::notch_fills {1000} 1093 500
} -result {{m2 1000 444 1093 463}}

test notch-at-spacing {a 28-unit gap (0.14 um) meets m2.2 and is left} -body {
    unit::notch_fills {1000} 1094 500
} -result {}

test notch-touching {a stub that meets its pad leaves no gap to fill} -body {
    unit::notch_fills {1000} 1066 500
} -result {}

test notch-left {a stub left of its pad is filled in the same way} -body {
    unit::notch_fills {1000} 907 500
} -result {{m2 907 444 1000 463}}

test notch-only-near {of two drains only the near one is filled, in either order} -body {
    list [unit::notch_fills {1000 2000} 1093 500] [unit::notch_fills {2000 1000} 1093 500]
} -result {{{m2 1000 444 1093 463}} {{m2 1000 444 1093 463}}}

set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
