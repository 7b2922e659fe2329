# ------------------------------------------------------------------
# stretch.test   noise, slew and rejection predictions and benches
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases benches]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root
set ::env(OMP_NUM_THREADS) 1

# ==================================================================
# Helpers
# ==================================================================

# Error text of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# Scratch folders outside the repository
proc scratch {} {
    close [file tempfile path]
    file delete $path
    file mkdir $path
    lappend ::scratch_dirs $path
    return $path
}
set scratch_dirs {}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ==================================================================
# Reference sizes at tt
# ==================================================================

# Only the tt table is read, as report::load_tables reads each corner,
# because reading all three takes several times as long.
set spec [spec::read_spec specs/reference.tcl]
set sizes [netlist::read_sizes build/opamp/sizes.tcl]
foreach corner [spec::corners [spec::read_limits [dict get $spec limits]]] {
    if {[dict get $corner name] eq "tt"} { set tt $corner }
}
set tab [tables::read build/tables/tt.csv]
dict set tab passives [tables::read_passives build/tables/tt.passives.csv]
dict set tab noise [tables::read_noise build/tables/tt.noise.csv]
dict set tab corner $tt
set op [predict::op $tab $sizes $spec]
set devices [dict get $op devices]
set predicted [predict::figures $tab $sizes $spec]

# ==================================================================
# Slew against the tail current
# ==================================================================

# The prediction divides by C_C (1 + 1.5/(R_L g_m2)) and takes the tail
# current at the slewing tail voltage, so both edges must lie below
# I_tail/C_C and, at the reference load, within 15 % of it.
test slew-tail-current {rise and fall lie within 15 % below I_tail/C_C} -body {
    set limit [expr {[dict get $op currents tail] / [predict::capacitance $tab $sizes CC] / 1e6}]
    set slew [predict::slew $tab $sizes $spec $op]
    set outside {}
    foreach key {rise_v_us fall_v_us} {
        set ratio [expr {[dict get $slew $key] / $limit}]
        if {$ratio > 1.0 || $ratio < 0.85} { lappend outside $key [format %.3f $ratio] }
    }
    set outside
} -result {}

# The falling edge holds INN half a step high, so the tail node sits near
# 0.5 V above that of the rising edge and M5 carries more.
test slew-fall-above-rise {the falling edge is the faster one} -body {
    set slew [predict::slew $tab $sizes $spec $op]
    expr {[dict get $slew fall_v_us] > [dict get $slew rise_v_us]}
} -result 1

test slew-figures {predict::figures carries both slew rates of predict::slew} -body {
    set slew [predict::slew $tab $sizes $spec $op]
    list [expr {[dict get $predicted rise_v_us] == [dict get $slew rise_v_us]}] \
        [expr {[dict get $predicted fall_v_us] == [dict get $slew fall_v_us]}]
} -result {1 1}

# ==================================================================
# Noise against the thermal floor
# ==================================================================

# Drain thermal noise of the pair and the mirror referred to the input by
# g_m1, with each device's density from the sidecar at its own I_D/W
proc thermal_floor {} {
    set power 0.0
    foreach name {M1 M2 M3 M4} {
        set w [dict get $::sizes $name w]
        set density [expr {[dict get $::devices $name id] / $w}]
        set n [tables::noise_at [dict get $::tab noise] [topology::kind $name] \
            [dict get $::sizes $name l] $density]
        set power [expr {$power + [dict get $n thermal] * $w}]
    }
    return [expr {sqrt($power) / [dict get $::devices M1 gm]}]
}

test noise-floor {en_nv lies above the pair and mirror floor and below twice it} -body {
    set floor [expr {1e9 * [thermal_floor]}]
    set ratio [expr {[dict get $predicted en_nv] / $floor}]
    expr {$ratio > 1.0 && $ratio < 2.0 ? "inside" : [format "%.3f of the floor" $ratio]}
} -result inside

test noise-figures {predict::figures gives predict::noise in nV/rtHz} -body {
    set density [predict::noise $tab $sizes $spec $op]
    expr {abs([dict get $predicted en_nv] - 1e9 * $density) < 1e-9}
} -result 1

# ==================================================================
# Rejection
# ==================================================================

test rejection-sign {PSRR and CMRR are positive} -body {
    list [expr {[predict::psrr $tab $sizes $spec $op] > 0}] [expr {[predict::cmrr $tab $sizes $spec $op] > 0}]
} -result {1 1}

# The output conductance of the pair turns the common-mode swing on the
# tail into a differential current, which sets the CMRR of this cell.
test cmrr-pair-gds {zero g_ds on M1 and M2 raises the CMRR by more than 10 dB} -body {
    set ideal $op
    foreach name {M1 M2} { dict set ideal devices $name gds 0.0 }
    set rise [expr {[predict::cmrr $tab $sizes $spec $ideal] - [predict::cmrr $tab $sizes $spec $op]}]
    expr {$rise > 10.0 ? "above 10 dB" : [format "%.2f dB" $rise]}
} -result {above 10 dB}

# ==================================================================
# Benches on the schematic at tt
# ==================================================================

set cell_dir [scratch]
set cell [file join $cell_dir kiln_opamp.spice]
netlist::write $sizes $cell
report::write_file [file join $cell_dir kiln_opamp_servo.spice] [check::servo_variant $cell]

# Runs benches/NAME.sp at tt on the schematic as kilnsize check runs it,
# from a copy of the deck with the case PATCH applied where one is given.
# check::deck reads the deck from benches/ below the current folder.
# Returns the exit code of ngspice and the path of its log.
proc bench {name {patch ""} {netlist ""}} {
    if {$netlist eq ""} { set netlist $::cell }
    set run [scratch]
    file mkdir [file join $run benches]
    file copy [file join $::root benches $name.sp] [file join $run benches $name.sp]
    if {$patch ne ""} {
        exec patch --quiet --batch --fuzz=0 -p1 -d $run -i [file join $::cases $patch] < /dev/null
    }
    cd $run
    try {
        set deck [check::deck $::tt $name $netlist $::spec [file join $::root build opamp]]
    } finally {
        cd $::root
    }
    report::write_file [file join $run run.sp] $deck

    # ngspice starts two threads unless num_threads is set, whatever
    # OMP_NUM_THREADS says, so the run folder sets it to one.
    report::write_file [file join $run .spiceinit] "set num_threads=1\n"
    set code [catch {exec sh -c "cd '$run' && ngspice -b run.sp > run.log 2>&1"}]
    return [list $code [file join $run run.log]]
}

# Simulated KEY of a log as kilnsize check reads it, or an error
proc simulated {log key} {
    set figures [check::figures $log]
    if {![dict exists $figures $key]} { error "no $key in the log" }
    return [dict get $figures $key]
}

# Verdicts of check::judge for the keys of a log
proc verdicts {log keys} {
    lmap key $keys { check::judge $key [dict get $::predicted $key] [simulated $log $key] }
}

lassign [bench psrr] psrr_code psrr_log
lassign [bench cmrr] cmrr_code cmrr_log

test bench-psrr {the psrr deck runs and its positive figure agrees with the prediction} -body {
    list $psrr_code [expr {[simulated $psrr_log psrr_db] > 0}] [verdicts $psrr_log psrr_db]
} -result {0 1 {{}}}

test bench-cmrr {the cmrr deck runs and its positive figure agrees with the prediction} -body {
    list $cmrr_code [expr {[simulated $cmrr_log cmrr_db] > 0}] [verdicts $cmrr_log cmrr_db]
} -result {0 1 {{}}}

test bench-noise {the noise deck runs and agrees with the prediction} -body {
    lassign [bench noise] code log
    list $code [verdicts $log en_nv]
} -result {0 {{}}}

test bench-slew {the slew deck runs and both edges agree with the prediction} -body {
    lassign [bench slew] code log
    list $code [verdicts $log {rise_v_us fall_v_us}]
} -result {0 {{} {}}}

# ==================================================================
# Planted bugs in copies of the decks
# ==================================================================

test planted-psrr-gain {a psrr deck that prints the gain reads negative and fails the judge} -body {
    lassign [bench psrr psrr_gain.patch] code log
    list $code [expr {[simulated $log psrr_db] < 0}] [verdicts $log psrr_db]
} -match glob -result {0 1 {{psrr_db off by * dB}}}

test planted-cmrr-swapped {a cmrr deck with its drives swapped reads negative and fails the judge} -body {
    lassign [bench cmrr cmrr_swapped.patch] code log
    list $code [expr {[simulated $log cmrr_db] < 0}] [verdicts $log cmrr_db]
} -match glob -result {0 1 {{cmrr_db off by * dB}}}

# A patch that no longer fits its deck must stop the test rather than run
# the deck as it stands.
test planted-stale {a patch that does not fit the deck fails to apply} -body {
    set run [scratch]
    file mkdir [file join $run benches]
    set text [read_text benches/psrr.sp]
    write_text [file join $run benches psrr.sp] [string map {{= -ripple_1k} {= 0 - ripple_1k}} $text]
    expr {[failure {
        exec patch --quiet --batch --fuzz=0 -p1 -d $run -i [file join $cases psrr_gain.patch] < /dev/null
    }] ne "no error"}
} -result 1

# ==================================================================
# Missing and garbled logs
# ==================================================================

test log-missing {a run folder without run.log fails} -body {
    expr {[failure { check::figures [file join [scratch] run.log] }] ne "no error"}
} -result 1

test log-no-servo {a deck whose servo variant is missing fails on the error line of ngspice} -body {
    set dir [scratch]
    set alone [file join $dir kiln_opamp.spice]
    file copy $cell $alone
    lassign [bench psrr "" $alone] code log
    list $code [failure { check::figures $log }]
} -match glob -result {1 {check: *run.log: *rror*kiln_opamp_servo.spice*}}

test log-garbled {a psrr_db that is no number fails} -body {
    set log [file join [scratch] run.log]
    write_text $log [regsub -line {^psrr_db = (\S+)$} [read_text $psrr_log] {psrr_db = \1.0e+01}]
    failure { check::figures $log }
} -match glob -result {check: *run.log: cannot read 'psrr_db = *'}

test log-letters {a psrr_db with letters fails the reading} -body {
    set log [file join [scratch] run.log]
    write_text $log [regsub -line {^psrr_db = (\S+)$} [read_text $psrr_log] {psrr_db = 5.4x}]
    failure { check::figures $log }
} -match glob -result {check: *run.log: cannot read 'psrr_db = 5.4x'}

test log-cut {a cmrr log cut before its figure has no cmrr_db} -body {
    set text [read_text $cmrr_log]
    set cut [string first "\ncmrr_db =" $text]
    set log [file join [scratch] run.log]
    write_text $log [string range $text 0 $cut]
    list [expr {$cut > 0}] [dict exists [check::figures $log] cmrr_db] [failure { simulated $log cmrr_db }]
} -result {1 0 {no cmrr_db in the log}}

# ==================================================================
# Result
# ==================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
foreach folder $scratch_dirs { file delete -force $folder }
exit [expr {$failed > 0}]
