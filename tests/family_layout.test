# ------------------------------------------------------------------
# family_layout.test   drawable R_Z and a member whose layout fails DRC
# ------------------------------------------------------------------

# Both tests start from the sizes that `make family` wrote for rl_5k with
# `kilnsize size` (build/family/rl_5k), so the suites run after the family
# step, as `make test` orders them. Without that folder they fail.

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {topology spec tables linear predict sizing netlist nodesets report check member family} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

set member  build/family/rl_5k
set scratch build/tests/family_layout
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file delete -force $scratch
file mkdir $scratch

# ==================================================================
# Helpers
# ==================================================================

proc put {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc text {path} {
    set fh [open $path]
    set result [read $fh]
    close $fh
    return $result
}

# Exit status of a command, its output written to a log
proc run {log args} {
    set code [catch {exec {*}$args > $log 2>@1} message options]
    if {!$code} { return 0 }
    set status [dict get $options -errorcode]
    if {[lindex $status 0] ne "CHILDSTATUS"} { error "[lindex $args 0] did not run: $message" }
    return [lindex $status 2]
}

proc rz_of {sizes} {
    return [dict get [netlist::read_sizes $sizes] RZ]
}

# Magic's DRC markers of one xhigh_po resistor that the kit's generator
# draws at model and length, as {count rules}. The generator's new cell is
# checked on its own, its stored length compared with the one asked.
proc resistor_markers {model l} {
    set dir [file join $::scratch rz_$l]
    file mkdir $dir
    put $dir/drc.tcl [string map [list @MODEL@ $model @L@ $l] {
crashbackups stop
load rz_alone
set before [cellname list allcells]
magic::gencell sky130::@MODEL@ r1 l @L@ guard 1 viagl 100 viagr 0 viagt 0 viagb 0
set made [lmap cell [cellname list allcells] { expr {$cell in $before ? [continue] : $cell} }]
if {[llength $made] != 1} { puts "MADE $made"; quit -noprompt }
set stored [cellname list property $made parameters]
puts "LENGTH [dict get $stored l]"
load $made
select top cell
expand
drc euclidean on
drc style drc(full)
box grow center 10um
drc check
drc catchup
set count 0
set rules {}
foreach {why boxes} [drc listall why] {
    incr count [llength $boxes]
    lappend rules $why
}
puts "MARKERS $count $rules"
quit -noprompt
}]
    set status [run $dir/magic.log sh -c "cd $dir && magic -dnull -noconsole -rcfile $::magicrc drc.tcl < /dev/null"]
    set log [text $dir/magic.log]
    if {$status != 0 || ![regexp -line {^MARKERS (\d+) ?(.*)$} $log -> count rules]
            || ![regexp -line {^LENGTH (\S+)$} $log -> stored] || abs($stored - $l) > 1e-6} {
        error "magic did not draw and check the resistor at l $l (exit $status), see $dir/magic.log"
    }
    return [list $count $rules]
}

# ==================================================================
# R_Z of rl_5k, drawn alone
# ==================================================================

test rz-rl-5k-sized {rl_5k's R_Z, wanted near 470 Ohm, is a wider xhigh_po than 1p41 and at least 0.51 um long} -body {
    set size [rz_of $member/sizes.tcl]
    list [expr {[dict get $size model] ne "sky130_fd_pr__res_xhigh_po_1p41"}] \
        [expr {[dict get $size model] in $sizing::rz_models}] [expr {[dict get $size l] >= 0.51}]
} -result {1 1 1}

test rz-rl-5k-drawn {the kit's generator draws rl_5k's R_Z clean under Magic's rules} -body {
    set size [rz_of $member/sizes.tcl]
    resistor_markers [dict get $size model] [dict get $size l]
} -result {0 {}}

test rz-shortest-drawn {the same width at 0.51 um is clean, and at the generator's 0.50 um fails P+ poly.1a} -body {
    set model [dict get [rz_of $member/sizes.tcl] model]
    list [resistor_markers $model 0.51] [resistor_markers $model 0.50]
} -result {{0 {}} {1 {{uhrpoly resistor width < 0.35um (P+ poly.1a)}}}}

# ==================================================================
# A member whose layout fails DRC
# ==================================================================

# A copy of rl_5k, named rz_short, with R_Z planted at 0.50 um by
# tests/faults/damage.tcl (a deliberate test bug, applied to the copy's
# sizes only), drawn and judged as the family recipe of the Makefile does.
test planted-rz-short {a member whose layout fails DRC is a miss that names the rule} -body {
    set dir $scratch/out/rz_short
    file mkdir $dir $scratch/specs
    file copy -force tests/cases/specs/rl_5k.tcl $scratch/specs/rz_short.tcl
    file copy -force $member/sizes.tcl $member/predict.csv $dir
    set factor [expr {0.5 / [dict get [rz_of $dir/sizes.tcl] l]}]
    set statuses {}
    lappend statuses [run $dir/damage.log tclsh tests/faults/damage.tcl RZ l $factor $dir/sizes.tcl]
    lappend statuses [run $dir/netlist.log tclsh bin/kilnsize netlist -sizes $dir/sizes.tcl -out $dir/kiln_opamp.spice]
    set draw [run $dir/layout.log env KILN_SIZES=$dir/sizes.tcl KILN_OUT=$dir \
        magic -dnull -noconsole -rcfile $magicrc layout/kiln_opamp.tcl < /dev/null]
    put $dir/layout.status "$draw\n"
    lappend statuses [run $dir/member.log tclsh bin/kilnsize member -spec $scratch/specs/rz_short.tcl -dir $dir]
    put $dir/member.status "[lindex $statuses end]\n"
    file delete -force build/signoff/family-rz_short
    set status [run $dir/signoff.log signoff run $dir/family-rz_short.toml --only drc,lvs -j 1]
    put $dir/signoff.status "$status\n"
    # the member's sizing and self-check as make family left them for rl_5k
    foreach file {size.log size.status netlist.log netlist.status check.log check.status} {
        file copy -force $member/$file $dir
    }
    file mkdir $dir/check
    file copy -force $member/check/check.txt $dir/check
    put $scratch/pending "# pending of the planted run\n"
    set unlisted [family::summarize $scratch/specs $scratch/out $scratch/pending build/signoff]
    put $scratch/pending "kilnsize:family:rz_short   R_Z planted at 0.50 um\n"
    set listed [family::summarize $scratch/specs $scratch/out $scratch/pending build/signoff]
    set result [lindex [dict get $listed members] 0]
    list $statuses $draw $status [dict get $result drc] [dict get $result lvs] [dict get $result outcome] \
        [lmap reason [dict get $result reasons] { regexp -inline {^drc P\+poly\.1a: Magic: 1 of .uhrpoly resistor width < 0\.35um \(P\+ poly\.1a\).} $reason }] \
        [dict get $listed problems] [llength [dict get $unlisted problems]] \
        [string match "rz_short misses (drc P+poly.1a: *) and */pending has no row kilnsize:family:rz_short" \
            [lindex [dict get $unlisted problems] 0]]
} -result {{0 0 0} 0 1 fail pass miss {{{drc P+poly.1a: Magic: 1 of 'uhrpoly resistor width < 0.35um (P+ poly.1a)'}}} {} 1 1}

file delete -force $scratch build/signoff/family-rz_short
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
