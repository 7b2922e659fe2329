# ------------------------------------------------------------------
# twoload.test   post script of the twoload bench, the bench at tt on
#                the built schematic, and a hand calculation of R_out
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches twoload.tcl]
set cases [file join $root tests cases twoload]
set scratch [file join $root build tests twoload]
set netlist [file join $root build opamp kiln_opamp.spice]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

# Runs the post script as signoff does, in a run folder that holds the
# case LOG as run.log (none for ""). Returns the exit code and the output.
proc post {log} {
    global script cases scratch
    set run [file join $scratch [expr {$log eq "" ? "no_log" : [file rootname $log]}]]
    file delete -force $run
    file mkdir $run
    if {$log ne ""} {
        file copy [file join $cases $log] [file join $run run.log]
    }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run
    set code [catch {exec [info nameofexecutable] $script 2>@1} output options]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error "post script did not run: $output"
        }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# The figure NAME of an output, or an error
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

proc near {value expected {tolerance 1e-3}} {
    expr {abs($value - $expected) <= $tolerance}
}

# ==================================================================
# Figures of a log
# ==================================================================

# The nominal case holds the figures of the bench at tt on the schematic.
# A1 = 10^(68.2494/20) = 2585.06 at 10 kOhm, A2 = 10^(55.3083/20) = 582.660
# at 2 kOhm. R_out = R1 R2 (A1 - A2)/(A2 R1 - A1 R2) = 2e7 x 2002.40 /
# 656485 = 61003.6 Ohm, A_OL = A1 (R1 + R_out)/R1 = 18352, 85.275 dB.
# Against Z_out = 60079.6 Ohm and 85.1643 dB: 1.538 % and 0.1107 dB.
test nominal "figures of the bench at tt" -body {
    lassign [post nominal.log] code output
    list $code [near [figure $output rout_ohm] 61003.6 0.1] [near [figure $output aol_db] 85.275] \
        [near [figure $output rout_err_pct] 1.538] [near [figure $output aol_err_db] 0.1107]
} -result {0 1 1 1 1}

test only-figures "output is the four figures alone" -body {
    lassign [post nominal.log] code output
    lmap line [split [string trim $output] \n] { lindex $line 0 }
} -result {rout_ohm aol_db rout_err_pct aol_err_db}

test swapped-loads "the loads in the other order give the same figures" -body {
    lassign [post swapped_loads.log] code output
    lassign [post nominal.log] code_nominal nominal
    list $code [expr {$output eq $nominal}]
} -result {0 1}

# Z_out = 61003.6/1.101 and 61003.6/0.899 put R_out 10.1 % above and
# below it; 61003.6/1.099 puts it 9.9 % above.
test rout-past-below "Z_out 10.1 % below R_out gives 10.1 %, past the row's 10" -body {
    lassign [post rout_past_below.log] code output
    set value [figure $output rout_err_pct]
    list $code [near $value 10.1] [expr {$value > 10}]
} -result {0 1 1}

test rout-past-above "Z_out above R_out, 10.1 % of Z_out apart, gives 10.1 %" -body {
    lassign [post rout_past_above.log] code output
    set value [figure $output rout_err_pct]
    list $code [near $value 10.1] [expr {$value > 10}]
} -result {0 1 1}

test rout-inside "Z_out 9.9 % below R_out gives 9.9 %, inside the row" -body {
    lassign [post rout_inside.log] code output
    set value [figure $output rout_err_pct]
    list $code [near $value 9.9] [expr {$value < 10}]
} -result {0 1 1}

# The unloaded gain 1.01 dB below and above A_OL = 85.2750 dB, and 0.99 dB
# below it
test aol-past-below "an unloaded gain 1.01 dB below A_OL gives 1.01 dB" -body {
    lassign [post aol_past_below.log] code output
    set value [figure $output aol_err_db]
    list $code [near $value 1.01] [expr {$value > 1}]
} -result {0 1 1}

test aol-past-above "an unloaded gain 1.01 dB above A_OL gives 1.01 dB" -body {
    lassign [post aol_past_above.log] code output
    set value [figure $output aol_err_db]
    list $code [near $value 1.01] [expr {$value > 1}]
} -result {0 1 1}

test aol-inside "an unloaded gain 0.99 dB below A_OL gives 0.99 dB" -body {
    lassign [post aol_inside.log] code output
    set value [figure $output aol_err_db]
    list $code [near $value 0.99] [expr {$value < 1}]
} -result {0 1 1}

# ==================================================================
# Faulty logs
# ==================================================================

test missing-log "no run.log in the run folder" -body {
    post ""
} -match glob -result {1 {twoload: no file *run.log}}

test garbled "a gain that is not a number" -body {
    post garbled.log
} -match glob -result {1 {twoload: *gain_rl2_db: '5.5308o00000e+01' is not a number}}

test nan "a gain printed as nan" -body {
    post nan_gain.log
} -match glob -result {1 {twoload: *gain_rl1_db: 'nan' is not a number}}

test no-figure "a log without the output impedance" -body {
    post no_zout.log
} -match glob -result {1 {twoload: *has no line 'zout_ohm = number'}}

test no-figures "a log that stops before the figures" -body {
    post empty_figures.log
} -match glob -result {1 {twoload: *has no line 'rl1_ohm = number'}}

test twice "a gain printed twice" -body {
    post twice.log
} -match glob -result {1 {twoload: *prints gain_rl1_db 2 times}}

test negative-rout "a higher gain at the lower load gives a negative R_out" -body {
    post negative_rout.log
} -match glob -result {1 {twoload: *the gains give a negative output resistance}}

test equal-gains "equal gains at the two loads give R_out = 0" -body {
    post equal_gains.log
} -match glob -result {1 {twoload: *the gains give a negative output resistance}}

test equal-loads "equal loads give no solution" -body {
    post equal_loads.log
} -match glob -result {1 {twoload: *the two loads must differ}}

test zero-load "a load of zero" -body {
    post zero_load.log
} -match glob -result {1 {twoload: *loads must be positive}}

test zero-zout "an output impedance of zero" -body {
    post zero_zout.log
} -match glob -result {1 {twoload: *zout_ohm = 0, so no relative error exists}}

test negative-zout "a negative output impedance" -body {
    post negative_zout.log
} -match glob -result {1 {twoload: *negative output impedance*}}

test arguments "an argument is refused" -body {
    set code [catch {exec [info nameofexecutable] $script extra 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {twoload: usage: tclsh benches/twoload.tcl}}

# ==================================================================
# The bench at tt on the built schematic, and R_out by hand
# ==================================================================

# benches/twoload.sp at tt on the built schematic, as signoff runs a
# deck, then the post script in the same folder. Returns the exit code
# and the log followed by the post script's output.
proc bench_tt {} {
    # signoff reads $ROOT as the project's root
    set channel [open benches/twoload.sp]
    set lines [split [string map [list {$ROOT} $::root] [read $channel]] \n]
    close $channel
    set header [list \
        [lindex $lines 0] \
        ".lib \"[file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt" \
        ".temp 27" \
        ".param vdd=1.8" \
        ".include \"$::netlist\""]
    set run [file join $::scratch bench_tt]
    file delete -force $run
    file mkdir $run
    set channel [open [file join $run run.sp] w]
    puts $channel [join [concat $header [lrange $lines 1 end]] \n]
    close $channel
    set channel [open [file join $run .spiceinit] w]
    puts $channel "set num_threads=1"
    close $channel
    set code [catch {exec sh -c "cd [list $run] && ngspice -b run.sp > run.log 2>&1"}]
    set channel [open [file join $run run.log]]
    set log [read $channel]
    close $channel
    if {$code} { return [list $code $log] }
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $run
    set code [catch {exec [info nameofexecutable] $::script 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $code "$log\n$output"]
}
set bench [bench_tt]

test bench-tt "the bench and its post script run at tt, both rows met" -body {
    lassign $bench code log
    list $code [regexp -line {^Error} $log] [expr {[figure $log rout_err_pct] < 10}] \
        [expr {[figure $log aol_err_db] < 1}]
} -result {0 0 1 1}

test bench-tt-loads "the loads are 10 kOhm and 2 kOhm, and the gains fall with the load" -body {
    set log [lindex $bench 1]
    list [figure $log rl1_ohm] [figure $log rl2_ohm] \
        [expr {[figure $log gain_open_db] > [figure $log gain_rl1_db]}] \
        [expr {[figure $log gain_rl1_db] > [figure $log gain_rl2_db]}]
} -result {1.000000e+04 2.000000e+03 1 1}

# The reference's specification, built sizes and tt table, read once
set spec [spec::read_spec specs/reference.tcl]
set tab [tables::read build/tables/tt.csv]
dict set tab passives [tables::read_passives build/tables/tt.passives.csv]
dict set tab noise [tables::read_noise build/tables/tt.noise.csv]
set sizes [netlist::read_sizes build/opamp/sizes.tcl]

# At DC only MP and MN load OUT (C_C is open), so R_out = 1/(g_ds,MP +
# g_ds,MN). Each g_ds is read from the tt table at the device's current
# density I_Q/W, with V_DS = 0.9 V and V_SB = 0, where I_Q is the tool's
# operating point at tt; the sum and the reciprocal are worked here. With
# the sizes of the reference run the sum was 1.69e-5 S, 59.1 kOhm, against
# 60.1 kOhm from the bench.
proc hand_rout {} {
    global spec tab sizes
    set iq [dict get [predict::op $tab $sizes $spec] currents q]
    set g 0.0
    foreach {name type} {MP pfet MN nfet} {
        set w [dict get $sizes $name w]
        set point [tables::at_id $tab $type [dict get $sizes $name l] [expr {$iq / $w}] 0.9 0]
        set g [expr {$g + [dict get $point gds] * $w}]
    }
    return [expr {1.0 / $g}]
}

test hand-rout "R_out by hand lies within 25 % of the bench's Z_out, so a factor 2 is caught" -body {
    set hand [hand_rout]
    set bench_zout [figure [lindex $bench 1] zout_ohm]
    set ratio [expr {$hand / $bench_zout}]
    list [expr {$ratio > 0.75 && $ratio < 1.25}] [expr {$ratio / 2 < 0.75}] [expr {$ratio * 2 > 1.25}]
} -result {1 1 1}

# The network of the tool holds the same two conductances, so its
# impedance at 1 Hz is the hand figure to 0.1 %, and with the 10 kOhm load
# it is R_L in parallel with it.
test network-rout "predict::output gives the hand R_out, and R_L in parallel when loaded" -body {
    set op [predict::op $tab $sizes $spec]
    set d [dict get $op devices]
    set hand [expr {1.0 / ([dict get $d MP gds] + [dict get $d MN gds])}]
    set zout [dict get [predict::output $tab $sizes $spec $op] zout_ohm]
    set c [predict::network $tab $sizes $spec $op 1.0 {VDD {0 0} INP {0 0} INN {0 0}}]
    linear::inject c OUT {1.0 0.0}
    set loaded [linear::mag [dict get [linear::solve $c] OUT]]
    set rl [dict get $spec rload]
    list [expr {abs($zout / $hand - 1) < 1e-3}] \
        [expr {abs($loaded / ($hand * $rl / ($hand + $rl)) - 1) < 1e-3}]
} -result {1 1}

# ==================================================================
# Result
# ==================================================================

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
