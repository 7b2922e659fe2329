# ------------------------------------------------------------------
# layout_check.test   guard ring, centroid and dummy check of the GDS
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root    [file dirname [file dirname [file normalize [info script]]]]
set checker [file join $root layout check_layout.py]
set maker   [file join $root tests cases layout make_case.py]
set source  [file join $root build opamp kiln_opamp.gds]
set python  [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : ""}]

# Cases are made from the built GDS into a scratch folder outside the
# repository and removed at the end.
close [file tempfile scratch]
file delete $scratch
file mkdir $scratch

# ==================================================================
# Helpers
# ==================================================================

proc need {} {
    global python source
    if {$python eq ""} { error "PYTHON_EXE is not set" }
    if {![file exists $source]} { error "no built layout at $source (make layout)" }
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Exit status, figures and messages of one run of the check
proc check {gds} {
    global python checker scratch
    need
    set out [file join $scratch check.out]
    set err [file join $scratch check.err]
    set status 0
    if {[catch {exec $python $checker $gds >$out 2>$err} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "check did not run: $message" }
        set status [lindex $code 2]
    }
    set figures [dict create]
    foreach line [split [slurp $out] \n] {
        if {[regexp {^(\S+)\s+= (.*)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status figures $figures messages [slurp $err]]
}

# A copy of the built GDS with one fault planted by make_case.py
proc case {name args} {
    global python maker source scratch
    need
    set path [file join $scratch $name.gds]
    exec $python $maker $source $path {*}$args 2>@1
    return $path
}

proc figure {run name} {
    set figures [dict get $run figures]
    if {![dict exists $figures $name]} { return missing }
    return [dict get $figures $name]
}

proc figures {run args} {
    set values {}
    foreach name $args { lappend values [figure $run $name] }
    return $values
}

# ring figures in printed order, as id value pairs
proc rings {run} {
    set found {}
    dict for {name value} [dict get $run figures] {
        if {[string match ring.* $name]} { lappend found [string range $name 5 end] $value }
    }
    return $found
}

# rings that are not closed and tied to their own rail
proc bad_rings {run} {
    set bad {}
    foreach {id value} [rings $run] {
        if {$value ni {{nfet p+ closed VSS} {pfet n+ closed VDD}}} { lappend bad $id $value }
    }
    return $bad
}

# units that share one closed ring with id, in printed order
proc guard_of {run id} {
    dict for {name value} [dict get $run figures] {
        if {[string match guard.* $name] && $id in $value} { return $value }
    }
    return {}
}

proc said {run text} {
    return [expr {[string first $text [dict get $run messages]] >= 0}]
}

# ==================================================================
# The built layout
# ==================================================================

# Rings of the built layout choose the units the ring cases spoil, so
# that one case hits the first ring checked and another the last.
if {[catch {check $source} built]} {
    puts "built layout not checked: $built"
    set built [dict create status none figures {} messages $built]
}
set ring_ids [dict keys [rings $built]]
set first_ring [lindex $ring_ids 0]
set last_ring [lindex $ring_ids end]
set first_pfet ""
foreach {id value} [rings $built] {
    if {[string match pfet* $value]} { set first_pfet $id; break }
}

set first_guard [guard_of $built $first_ring]
set last_guard [guard_of $built $last_ring]
set pfet_guard [guard_of $built $first_pfet]

# the ring figures a case should leave for every unit in ids, as id
# value pairs
proc ring_after {ids map} {
    global built
    set pairs {}
    foreach id $ids { lappend pairs $id [string map $map [figure $built ring.$id]] }
    return $pairs
}

test built-1 {the built layout passes} -body {
    list [dict get $built status] [figures $built failures result]
} -result {0 {0 pass}}

test built-2 {every ring of the built layout is closed and on its rail} -body {
    set count [figure $built transistor_units]
    list [expr {$count > 0 && $count == [llength $ring_ids]}] [bad_rings $built] \
        [figures $built rings_open rings_untied]
} -result {1 {} {0 0}}

test built-3 {both pairs of the built layout share their centroids} -body {
    set offsets [figures $built centroid_offset_nm.M1_M2 centroid_offset_nm.M3_M4]
    list [llength $offsets] [expr {[tcl::mathfunc::max {*}$offsets] <= 5.0}]
} -result {2 1}

test built-4 {dummies end both rows of the built layout} -body {
    figures $built dummies.MDP dummies.MDL
} -result {{both ends} {both ends}}

test built-5 {each matched row with its dummies stands in one ring of its own} -body {
    list [figures $built row_rings.M1_M2 row_rings.M3_M4] \
        [expr {[lsort [guard_of $built M1_1]] eq [lsort [figure $built row.M1_M2]]}] \
        [expr {[lsort [guard_of $built M3_1]] eq [lsort [figure $built row.M3_M4]]}]
} -result {{1 1} 1 1}

test built-6 {the dummies of the built layout stand at the pair pitch} -body {
    set pitches [figures $built pitch_nm.M1_M2 pitch_nm.M3_M4]
    list [expr {[lindex $pitches 0] > 0 && [lindex $pitches 1] > 0}] \
        [figures $built dummy_pitch_error_nm.MDP dummy_pitch_error_nm.MDL]
} -result {1 {0.0 0.0}}

test built-7 {a plain copy made by make_case.py still passes} -body {
    set run [check [case copy copy]]
    list [dict get $run status] [figure $run result]
} -result {0 pass}

# ==================================================================
# Guard rings
# ==================================================================

test ring-1 {a gap in the first ring checked fails every unit in it} -body {
    set run [check [case gap_first gap $first_ring]]
    list [dict get $run status] [bad_rings $run] [figure $run rings_open]
} -result [list 1 [ring_after $first_guard {closed open}] [llength $first_guard]]

test ring-2 {a gap in the last ring checked fails} -body {
    set run [check [case gap_last gap $last_ring]]
    list [dict get $run status] [bad_rings $run] [figure $run rings_open]
} -result [list 1 [ring_after $last_guard {closed open}] [llength $last_guard]]

test ring-3 {the first ring without its ties fails} -body {
    set run [check [case untie_first untie $first_ring]]
    list [dict get $run status] [bad_rings $run] [figure $run rings_untied]
} -result [list 1 [ring_after $first_guard {VSS none VDD none}] [llength $first_guard]]

test ring-4 {the last ring without its tie fails} -body {
    set run [check [case untie_last untie $last_ring]]
    list [dict get $run status] [bad_rings $run] [figure $run rings_untied]
} -result [list 1 [ring_after $last_guard {VSS none VDD none}] [llength $last_guard]]

test ring-5 {a PMOS ring without its n+ implant fails} -body {
    set run [check [case implant implant $first_pfet]]
    list [dict get $run status] [bad_rings $run]
} -result [list 1 [ring_after $pfet_guard {n+ mixed}]]

test ring-6 {rings tied to the other rail fail, VDD and VSS labels swapped} -body {
    set run [check [case swapped swap-labels VDD VSS]]
    list [dict get $run status] \
        [expr {[figure $run rings_untied] == [llength $ring_ids]}] [said $run "reaches VDD, not VSS"]
} -result {1 1 1}

test ring-7 {a short between VDD and VSS fails} -body {
    set run [check [case short bridge VDD VSS]]
    list [dict get $run status] [said $run "ports VDD and VSS are one net"] \
        [expr {[figure $run rings_untied] == [llength $ring_ids]}]
} -result {1 1 1}

test ring-8 {a missing VSS label fails} -body {
    set run [check [case no_vss drop-label VSS]]
    list [dict get $run status] [said $run "port VSS has no label on metal"]
} -result {1 1}

test ring-9 {a VSS label off its metal fails} -body {
    set run [check [case vss_off move-label VSS 0 5]]
    list [dict get $run status] [said $run "port label VSS on 70/5 is not on its metal"]
} -result {1 1}

test ring-10 {a VSS label on two nets fails} -body {
    set run [check [case vss_twice copy-label VSS VDD]]
    list [dict get $run status] [said $run "port VSS is labelled on 2 separate nets"]
} -result {1 1}

test ring-11 {a unit without a guard ring fails} -body {
    set run [check [case no_ring strip-ring $last_ring]]
    list [dict get $run status] [bad_rings $run] [said $run "$last_ring has no guard ring"]
} -result [list 1 [ring_after $last_guard {p+ none n+ none closed open VSS none VDD none}] 1]

test ring-12 {the first ring taken away fails every unit in it and its row} -body {
    set run [check [case no_first strip-ring $first_ring]]
    list [dict get $run status] [bad_rings $run] [figure $run row_rings.M1_M2] \
        [said $run "MDP stand in 0 closed rings, not one"]
} -result [list 1 [ring_after $first_guard {p+ none n+ none closed open VSS none VDD none}] 0 1]

test ring-13 {a ring of its own round M2_1 splits the first row} -body {
    set run [check [case split split-ring M2_1]]
    list [dict get $run status] [figures $run row_rings.M1_M2 row_rings.M3_M4] \
        [guard_of $run M2_1] [said $run "M1/M2 units and dummies MDP stand in 2 closed rings"]
} -result {1 {2 1} M2_1 1}

test ring-14 {a ring of its own round M4_2 splits the second row} -body {
    set run [check [case split_pmos split-ring M4_2]]
    list [dict get $run status] [figures $run row_rings.M1_M2 row_rings.M3_M4] \
        [guard_of $run M4_2]
} -result {1 {1 2} M4_2}

# ==================================================================
# Centroids
# ==================================================================

test centroid-1 {M1_1 moved up 0.5 um fails on the first pair} -body {
    set run [check [case m1_up shift 0 0.5 M1_1]]
    list [dict get $run status] [figures $run centroid_offset_nm.M1_M2 centroid_offset_nm.M3_M4]
} -result {1 {250.0 0.0}}

test centroid-2 {M4_2 moved up 0.5 um fails on the last pair} -body {
    set run [check [case m4_up shift 0 0.5 M4_2]]
    list [dict get $run status] [figures $run centroid_offset_nm.M1_M2 centroid_offset_nm.M3_M4]
} -result {1 {0.0 250.0}}

test centroid-3 {M2 moved by one grid step passes} -body {
    set run [check [case m2_step shift 0.005 0 M2_1 M2_2]]
    list [dict get $run status] [figures $run centroid_offset_nm.M1_M2 result]
} -result {0 {5.0 pass}}

test centroid-4 {M2 moved by two grid steps fails} -body {
    set run [check [case m2_steps shift 0.010 0 M2_1 M2_2]]
    list [dict get $run status] [figures $run centroid_offset_nm.M1_M2 result]
} -result {1 {10.0 fail}}

test centroid-5 {M2_1 alone moved 11 nm, 5.5 nm between centroids, fails} -body {
    set run [check [case m2_past shift 0.011 0 M2_1]]
    list [dict get $run status] [figures $run centroid_offset_nm.M1_M2 result]
} -result {1 {5.5 fail}}

# ==================================================================
# Dummies
# ==================================================================

test dummy-1 {MDP_1 missing fails} -body {
    set run [check [case no_mdp1 drop MDP_1]]
    list [dict get $run status] [figures $run dummies.MDP dummies.MDL]
} -result {1 {{left end} {both ends}}}

test dummy-2 {MDL_2 missing fails} -body {
    set run [check [case no_mdl2 drop MDL_2]]
    list [dict get $run status] [figures $run dummies.MDP dummies.MDL]
} -result {1 {{both ends} {right end}}}

test dummy-3 {MDP_1 swapped with M1_1 fails} -body {
    set run [check [case mdp_inside swap MDP_1 M1_1]]
    list [dict get $run status] [figure $run dummies.MDP]
} -result {1 {left end, inside}}

# ==================================================================
# Dummy pitch
# ==================================================================

test pitch-1 {MDP_1 moved out by one grid step passes} -body {
    set run [check [case mdp_step shift -0.005 0 MDP_1]]
    list [dict get $run status] [figures $run dummy_pitch_error_nm.MDP result]
} -result {0 {5.0 pass}}

test pitch-2 {MDP_1 moved out by 6 nm fails} -body {
    set run [check [case mdp_out shift -0.006 0 MDP_1]]
    list [dict get $run status] [figures $run dummy_pitch_error_nm.MDP dummy_pitch_error_nm.MDL] \
        [said $run "dummy MDP_1 stands 6.0 nm off the pitch of the M1/M2 units"]
} -result {1 {6.0 0.0} 1}

test pitch-3 {MDL_2 moved in by 6 nm fails} -body {
    set run [check [case mdl_in shift -0.006 0 MDL_2]]
    list [dict get $run status] [figures $run dummy_pitch_error_nm.MDP dummy_pitch_error_nm.MDL] \
        [said $run "dummy MDL_2 stands 6.0 nm off"]
} -result {1 {0.0 6.0} 1}

test pitch-4 {MDP_1 6 nm and MDP_2 2 nm off, the worst is MDP_1} -body {
    set path [case mdp_both_a shift -0.006 0 MDP_1]
    exec $python $maker $path [file join $scratch mdp_both_b.gds] shift 0.002 0 MDP_2 2>@1
    set run [check [file join $scratch mdp_both_b.gds]]
    list [dict get $run status] [figure $run dummy_pitch_error_nm.MDP] [said $run "dummy MDP_1 stands"]
} -result {1 6.0 1}

test pitch-5 {MDP_1 2 nm and MDP_2 8 nm off, the worst is MDP_2} -body {
    set path [case mdp_both_c shift -0.002 0 MDP_1]
    exec $python $maker $path [file join $scratch mdp_both_d.gds] shift 0.008 0 MDP_2 2>@1
    set run [check [file join $scratch mdp_both_d.gds]]
    list [dict get $run status] [figure $run dummy_pitch_error_nm.MDP] [said $run "dummy MDP_2 stands"]
} -result {1 8.0 1}

test pitch-6 {one pair gap 5 nm wider leaves the dummies within one step} -body {
    set run [check [case pair_spread shift 0.005 0 M2_1 M2_2 M1_2 MDP_2]]
    list [dict get $run status] [figures $run dummy_pitch_error_nm.MDP pitch_nm.M1_M2]
} -result [list 0 [list 5.0 [format "%.1f to %.1f" [figure $built pitch_nm.M1_M2] \
    [expr {[figure $built pitch_nm.M1_M2] + 5}]]]]

test pitch-7 {both MDP dummies missing leave no pitch and fail} -body {
    set path [case no_mdp_a drop MDP_1]
    exec $python $maker $path [file join $scratch no_mdp_b.gds] drop MDP_2 2>@1
    set run [check [file join $scratch no_mdp_b.gds]]
    list [dict get $run status] [figures $run dummy_pitch_error_nm.MDP dummy_pitch_error_nm.MDL] \
        [said $run "no pitch of MDP against the M1/M2 units"]
} -result {1 {none 0.0} 1}

# ==================================================================
# Instances and their ids
# ==================================================================

test instance-1 {M2_2 missing fails} -body {
    set run [check [case no_m2_2 drop M2_2]]
    list [dict get $run status] [said $run "M1 has 2 units and M2 has 1"]
} -result {1 1}

test instance-2 {an id used twice fails} -body {
    set run [check [case twice rename M2_1 M1_1]]
    list [dict get $run status] [said $run "instance id M1_1 is used twice"]
} -result {1 1}

test instance-3 {an array instance fails} -body {
    set run [check [case array array M1_1]]
    list [dict get $run status] [said $run "is an array instance"]
} -result {1 1}

test instance-4 {no instance carrying property 61 fails} -body {
    set run [check [case no_ids strip]]
    list [dict get $run status] [said $run "carries no property 61"] \
        [figures $run dummies.MDP dummies.MDL result]
} -result {1 1 {missing missing fail}}

test instance-5 {M2_1 without property 61 fails} -body {
    set run [check [case no_id strip M2_1]]
    list [dict get $run status] [said $run "carries no property 61"] [figure $run result]
} -result {1 1 fail}

# ==================================================================
# Files
# ==================================================================

test file-1 {a missing file fails} -body {
    set run [check [file join $scratch absent.gds]]
    list [dict get $run status] [said $run "no such file"] [figure $run result]
} -result {2 1 error}

test file-2 {random bytes fail} -body {
    set run [check [case garbled garble 4096 1]]
    list [dict get $run status] [said $run "not a GDS stream file"] [figure $run result]
} -result {2 1 error}

test file-3 {an empty file fails} -body {
    set run [check [case empty garble 0 1]]
    list [dict get $run status] [said $run "not a GDS stream file"]
} -result {2 1}

test file-4 {a GDS cut in half fails} -body {
    set run [check [case truncated truncate]]
    list [dict get $run status] [said $run "cannot read GDS"]
} -result {2 1}

test file-5 {a GDS without the top cell fails} -body {
    set run [check [case renamed rename-top other]]
    list [dict get $run status] [said $run "no cell kiln_opamp"]
} -result {2 1}

# ==================================================================
# Summary
# ==================================================================

file delete -force $scratch
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
