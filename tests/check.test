# ------------------------------------------------------------------
# check.test   self-check log reader and model header
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases check]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

proc case {name} {
    return [file join $::cases $name]
}

# Error text of a script, or "no error"
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# Tests that show a fault in lib/ run only with -constraints knownBug
set known_bugs {}
proc known_bug {name text} {
    lappend ::known_bugs $name $text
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

# Exit code and output of bin/kilnsize
proc kilnsize {args} {
    set code [catch {
        exec [info nameofexecutable] [file join $::root bin kilnsize] {*}$args 2>@1
    } output options]
    if {$code} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} { error "kilnsize did not run: $output" }
        regsub {\nchild process exited abnormally$} $output "" output
        return [list [lindex $status 2] $output]
    }
    return [list 0 $output]
}

# Files named by the .include lines of a header, with $PDK_ROOT as is
proc includes {header} {
    set result {}
    foreach line [split $header \n] {
        if {[regexp {^\.include (\S+)$} $line -> path]} { lappend result $path }
    }
    return $result
}

proc kit {path} {
    return [string map [list $::env(PDK_ROOT) {$PDK_ROOT}] $path]
}

set limits [spec::read_limits signoff/opamp.limits.toml]
set corners [spec::corners $limits]
set ss_hot [lindex $corners 1]

# ==================================================================
# Log reader
# ==================================================================

test figures-ok {name = value lines, other lines left out} -body {
    check::figures [case ok.log]
} -result {gain_db 6.833571e+01 gbw_mhz 8.724471e+00 pm_deg 7.505910e+01 error_pct -3.5}

test figures-error {an ngspice Error line fails naming it} -body {
    failure { check::figures [case error.log] }
} -match glob -result {check: *error.log: Error: measure  gbw_mhz  (WHEN) : out of interval}

test figures-error-lower {an indented lower-case error line fails} -body {
    failure { check::figures [case error_lower.log] }
} -match glob -result {check: *error_lower.log:    error: no such vector vout}

test figures-include {the log of a model file missing from the kit fails} -body {
    failure { check::figures [case include.log] }
} -match glob -result {check: *include.log: Error: Could not find include file *parameters_fet_nokit.spice}

test figures-missing {missing log fails} -body {
    expr {[failure { check::figures [case no_such.log] }] ne "no error"}
} -result 1

test figures-garbled {a value that is not a number fails} -body {
    failure { check::figures [case garbled.log] }
} -match glob -result {check: *cannot read*}

test figures-empty {an empty log gives no figures} -body {
    check::figures [case empty.log]
} -result {}

test figures-twice {a figure printed twice fails} -body {
    failure { check::figures [case twice.log] }
} -match glob -result {check: *gbw_mhz*}

# ==================================================================
# Model header
# ==================================================================

test header-high {res high and cap high name their parameter and rescap files} -body {
    lmap path [includes [check::header $ss_hot]] { kit $path }
} -result {{$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice} {$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice} {$PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice}}

test header-temperature {temperature and supply of the corner, and KLU} -body {
    lrange [split [check::header $ss_hot] \n] end-2 end
} -result {{.temp 125} {.param vdd=1.8} {.option klu}}

test header-nom {nom resistors and capacitors take the typical rescap file} -body {
    file tail [lindex [includes [check::header [lindex $corners 0]]] end]
} -result {res_typical__cap_typical.spice}

test header-files {every file of the three corners is in the kit} -body {
    set missing {}
    foreach corner $corners {
        foreach path [includes [check::header $corner]] {
            if {![file readable $path]} { lappend missing [kit $path] }
        }
    }
    set missing
} -result {}

test header-no-pdk {no PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set message [failure { check::header $ss_hot }]
    set ::env(PDK_ROOT) $saved
    set message
} -result {check: PDK_ROOT is not set}

# A nokit corner is stopped by spec::corners when the limits are read, and
# by check::header if it gets that far.
test header-nokit {process nokit fails, naming the file the kit lacks} -body {
    set corner [dict replace $ss_hot name odd process nokit]
    failure { check::header $corner }
} -result {check: corner odd: the kit has no parameters_fet_nokit.spice}

test run-nokit {kilnsize check with a nokit corner refuses the specification, exit 2, and writes nothing} -body {
    set out [file join [scratch] check]
    lassign [kilnsize check -spec tests/cases/check/nokit.tcl -out $out] code output
    list $code $output [file exists $out]
} -result {2 {kilnsize: spec: tests/cases/check/nokit.tcl: limits tests/cases/check/nokit.toml is refused; accepted: a readable limits file (limits: corner odd: unknown process nokit)} 0}

test deck-title {a deck starts with the bench title and the corner} -body {
    set deck [split [check::deck $ss_hot ol build/opamp/kiln_opamp.spice] \n]
    list [lindex $deck 0] [lindex $deck 1] [expr {[lsearch -glob $deck ".include */kiln_opamp.spice"] > 0}]
} -result {{kiln_opamp open-loop gain and phase, ss_hot (kilnsize check)} {.param MC_MM_SWITCH=0} 1}

test deck-missing-bench {a bench that does not exist fails} -body {
    expr {[failure { check::deck $ss_hot no_such_bench build/opamp/kiln_opamp.spice }] ne "no error"}
} -result 1

# ==================================================================
# Prediction bounds
# ==================================================================

test judge-gbw-past "GBW 20.1 % off fails, above and below" -body {
    list [check::judge gbw_mhz 12.01 10.0] [check::judge gbw_mhz 7.99 10.0]
} -result {{gbw_mhz off by 20.1 %} {gbw_mhz off by 20.1 %}}

test judge-pm-inside "phase margin 19.9 % off passes, above and below" -body {
    list [check::judge pm_deg 71.94 60.0] [check::judge pm_deg 48.06 60.0]
} -result {{} {}}

test judge-sign "a signed figure of the wrong sign fails, either way round" -body {
    list [check::judge vos_sys_mv 1.4 -1.3] [check::judge vos_sys_mv -1.4 1.3] \
        [check::judge high_vs_mid_db -1.1 -0.9] [check::judge low_vs_mid_db 0.5 -0.5] \
        [check::judge low_vs_mid_db -0.5 0.5]
} -result {{vos_sys_mv has the wrong sign} {vos_sys_mv has the wrong sign} {} {low_vs_mid_db has the wrong sign} {low_vs_mid_db has the wrong sign}}

# Within 0.5 dB of 0 dB a range row's sign is the model's noise (rl_5k
# read -0.34 dB predicted against +0.53 dB simulated), so only the bound
# of 1 dB applies there.
test judge-sign-near-zero "a range row of either sign within 0.5 dB of zero passes inside 1 dB" -body {
    list [check::judge low_vs_mid_db 0.2 -0.6] [check::judge low_vs_mid_db -0.34 0.53] \
        [check::judge high_vs_mid_db 0.49 -0.49]
} -result {{} {} {}}

test judge-range-bound "a range row 1 dB off passes and 1.01 dB off fails, above and below" -body {
    list [check::judge high_vs_mid_db -2.0 -3.0] [check::judge high_vs_mid_db -3.0 -2.0] \
        [check::judge high_vs_mid_db -2.0 -3.01] [check::judge low_vs_mid_db -3.01 -2.0]
} -result {{} {} {high_vs_mid_db off by 1.01 dB} {low_vs_mid_db off by -1.01 dB}}

test judge-zero "a zero simulated GBW fails" -body {
    check::judge gbw_mhz 8.0 0
} -result {simulated gbw_mhz is zero}

test judge-unsigned "a figure without a bound passes whatever its error" -body {
    check::judge idd_ua 300 100
} -result {}

# ==================================================================
# Servo loop break
# ==================================================================

test servo-variant "the gates on sv move to svg behind the break" -body {
    set path [file join [scratch] cell.spice]
    netlist::write [netlist::read_sizes [file join $root views kiln_opamp.sizes.tcl]] $path
    set text [check::servo_variant $path]
    list [regexp -line {^\.subckt kiln_opamp_servo VDD VSS INP INN OUT IBIAS INJ$} $text] \
        [regexp -all -line {^X(MFY|MFYR|MFC) \S+ svg } $text] \
        [regexp -all -line {^X\S+ \S+ sv } $text] \
        [regexp -line {^Lbreak sv svg 1e9$} $text] [regexp -line {^Cinject svg INJ 1$} $text]
} -result {1 3 0 1 1}

# MFY in two fingers and MFC in two units of two fingers: 2 + 1 + 4 gates
test servo-variant-fingers "every finger of the gates on sv moves to svg" -body {
    set sizes [netlist::read_sizes [file join $root views kiln_opamp.sizes.tcl]]
    dict set sizes MFY nf 2
    dict set sizes MFC units 2
    dict set sizes MFC nf 2
    set path [file join [scratch] fingers.spice]
    netlist::write $sizes $path
    set text [check::servo_variant $path]
    list [regexp -all -line {^X(MFY|MFYR|MFC)(_\d+)* \S+ svg } $text] \
        [regexp -all -line {^XMFC_2_2 fd svg VSS VSS } $text] [regexp -all -line {^X\S+ \S+ sv } $text]
} -result {7 1 0}

test servo-variant-none "a cell with nothing gated by sv fails" -body {
    set path [file join [scratch] plain.spice]
    set fh [open $path w]
    puts $fh ".subckt kiln_opamp VDD VSS INP INN OUT IBIAS\nXM1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1\n.ends kiln_opamp"
    close $fh
    failure { check::servo_variant $path }
} -result {check: no gate on sv to break}

# ==================================================================
# Second pole, sigma and I_Q bounds
# ==================================================================

test judge-pole-inside {f2, sigma and I_Q exactly 20 % off pass, above and below} -body {
    list [check::judge f2_mhz 12.0 10.0] [check::judge f2_mhz 8.0 10.0] \
        [check::judge sigma 2.4 2.0] [check::judge sigma 1.6 2.0] \
        [check::judge iq_ua 72.0 60.0] [check::judge iq_ua 48.0 60.0]
} -result {{} {} {} {} {} {}}

test judge-pole-past {f2, sigma and I_Q 20.1 % off fail, above and below} -body {
    list [check::judge f2_mhz 12.01 10.0] [check::judge f2_mhz 7.99 10.0] \
        [check::judge sigma 2.402 2.0] [check::judge sigma 1.598 2.0] \
        [check::judge iq_ua 72.06 60.0] [check::judge iq_ua 47.94 60.0]
} -result {{f2_mhz off by 20.1 %} {f2_mhz off by 20.1 %} {sigma off by 20.1 %} {sigma off by 20.1 %} {iq_ua off by 20.1 %} {iq_ua off by 20.1 %}}

test judge-pole-zero {a zero simulated sigma or I_Q fails} -body {
    list [check::judge sigma 2.1 0] [check::judge iq_ua 70 0]
} -result {{simulated sigma is zero} {simulated iq_ua is zero}}

# ==================================================================
# Noise, slew and rejection bounds
# ==================================================================

test judge-stretch-inside {noise and slew 19.9 % off pass, above and below} -body {
    list [check::judge en_nv 11.99 10.0] [check::judge en_nv 8.01 10.0] \
        [check::judge rise_v_us 5.97 5.0] [check::judge rise_v_us 4.005 5.0] \
        [check::judge fall_v_us 5.97 5.0] [check::judge fall_v_us 4.005 5.0]
} -result {{} {} {} {} {} {}}

test judge-stretch-past {noise and slew 20.1 % off fail, above and below} -body {
    list [check::judge en_nv 12.01 10.0] [check::judge en_nv 7.99 10.0] \
        [check::judge rise_v_us 6.005 5.0] [check::judge rise_v_us 3.995 5.0] \
        [check::judge fall_v_us 6.005 5.0] [check::judge fall_v_us 3.995 5.0]
} -result {{en_nv off by 20.1 %} {en_nv off by 20.1 %} {rise_v_us off by 20.1 %} {rise_v_us off by 20.1 %} {fall_v_us off by 20.1 %} {fall_v_us off by 20.1 %}}

test judge-stretch-zero {a zero simulated noise or slew rate fails} -body {
    list [check::judge en_nv 23.0 0] [check::judge rise_v_us 5.5 0] [check::judge fall_v_us 5.8 0]
} -result {{simulated en_nv is zero} {simulated rise_v_us is zero} {simulated fall_v_us is zero}}

# ==================================================================
# Unloaded gain and output impedance bounds
# ==================================================================

test judge-output-inside {output impedance 19.9 % and unloaded gain 1.99 dB off pass, above and below} -body {
    list [check::judge zout_ohm 71940 60000] [check::judge zout_ohm 48060 60000] \
        [check::judge gain_open_db 86.99 85.0] [check::judge gain_open_db 83.01 85.0]
} -result {{} {} {} {}}

test judge-output-past {output impedance 20.1 % and unloaded gain 2.01 dB off fail, above and below} -body {
    list [check::judge zout_ohm 72060 60000] [check::judge zout_ohm 47940 60000] \
        [check::judge gain_open_db 87.01 85.0] [check::judge gain_open_db 82.99 85.0]
} -result {{zout_ohm off by 20.1 %} {zout_ohm off by 20.1 %} {gain_open_db off by 2.01 dB} {gain_open_db off by -2.01 dB}}

test judge-whole-numbers {figures written as whole numbers are divided as reals} -body {
    list [check::judge gbw_mhz 13 10] [check::judge zout_ohm 72060 60000] [check::judge iq_ua 71 60]
} -result {{gbw_mhz off by 30.0 %} {zout_ohm off by 20.1 %} {}}

test judge-output-zero {a zero simulated output impedance fails} -body {
    check::judge zout_ohm 60000 0
} -result {simulated zout_ohm is zero}

test judge-output-half {an impedance of half the simulated one, a factor 2 in gain, fail} -body {
    list [check::judge zout_ohm 30000 60000] [check::judge gain_open_db 79.0 85.0]
} -result {{zout_ohm off by 50.0 %} {gain_open_db off by -6.00 dB}}

test judge-rejection-inside {a rejection 3.99 dB off passes, above and below} -body {
    list [check::judge psrr_db 55.99 52.0] [check::judge psrr_db 48.01 52.0] \
        [check::judge cmrr_db 57.99 54.0] [check::judge cmrr_db 50.01 54.0]
} -result {{} {} {} {}}

test judge-rejection-past {a rejection 4.01 dB off fails, above and below} -body {
    list [check::judge psrr_db 56.01 52.0] [check::judge psrr_db 47.99 52.0] \
        [check::judge cmrr_db 58.01 54.0] [check::judge cmrr_db 49.99 54.0]
} -result {{psrr_db off by 4.01 dB} {psrr_db off by -4.01 dB} {cmrr_db off by 4.01 dB} {cmrr_db off by -4.01 dB}}

# A bench that prints the gain in place of the rejection reads the figure
# with its sign turned.
test judge-rejection-sign {a rejection of the wrong sign fails, either way round} -body {
    list [check::judge psrr_db 52.0 -52.0] [check::judge psrr_db -52.0 52.0] \
        [check::judge cmrr_db 54.0 -54.0] [check::judge cmrr_db -54.0 54.0]
} -result {{psrr_db off by 104.00 dB} {psrr_db off by -104.00 dB} {cmrr_db off by 108.00 dB} {cmrr_db off by -108.00 dB}}

test judge-stretch-garbled {a value that is not a number fails, predicted or simulated} -body {
    set messages {}
    foreach {key predicted simulated} {
        psrr_db 52.0 5.2x   psrr_db {} 52.0   cmrr_db 54.0 {}
        en_nv   23.0 2.3x   rise_v_us nan 5.0  fall_v_us 5.8 abc
    } {
        lappend messages [expr {[failure { check::judge $key $predicted $simulated }] ne "no error"}]
    }
    set messages
} -result {1 1 1 1 1 1}

# ==================================================================
# Probes over fingers
# ==================================================================

# MP in three fingers, M1 in two units of two fingers, MB alone
set small [file join [scratch] small.spice]
set fh [open $small w]
puts $fh {* small netlist
.subckt kiln_opamp VDD VSS INP INN OUT IBIAS
XMB IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XMBN nbp IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1
XM1_1_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XM1_1_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XM1_2_1 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XM1_2_2 d1 INN tail VSS sky130_fd_pr__nfet_01v8 W=4.5 L=2 nf=1
XMP_1 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1
XMP_2 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1
XMP_3 OUT X VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1
XMPR sv XR VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=1
.ends kiln_opamp}
close $fh

test probes-fingers {a probe of MP becomes the sum over its three fingers} -body {
    check::probes {{let iq_ua = 1e6 * abs(@m.xdut.xmp.msky130_fd_pr__pfet_01v8[id])}} $small
} -result {{let iq_ua = 1e6 * abs((@m.xdut.xmp_1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmp_2.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xmp_3.msky130_fd_pr__pfet_01v8[id]))}}

test probes-two {two probes on one line, units with fingers and a single device} -body {
    check::probes {{let r = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] / @m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm]}} $small
} -result {{let r = (@m.xdut.xm1_1_1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm1_1_2.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm1_2_1.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xm1_2_2.msky130_fd_pr__nfet_01v8[gm]) / (@m.xdut.xmb.msky130_fd_pr__nfet_01v8[gm])}}

test probes-untouched {lines without a probe of the cell stay as they are} -body {
    set lines {{let vf_v = v(xdut.x) - v(xdut.y)} {let i = @m.xbias.xmp.msky130_fd_pr__pfet_01v8[id]} {}}
    expr {[check::probes $lines $small] eq $lines}
} -result 1

test probes-absent {a probe of a device that is not in the netlist fails} -body {
    failure { check::probes {{let x = @m.xdut.xmn.msky130_fd_pr__nfet_01v8[id]}} $small }
} -match glob -result {check: no instance of MN in *small.spice}

set cell [file join [scratch] kiln_opamp.spice]
set cell_sizes [netlist::read_sizes [file join $root views kiln_opamp.sizes.tcl]]
netlist::write $cell_sizes $cell

test deck-op-probes {the op deck sums I_D over every finger of MP and M5} -body {
    set deck [check::deck $ss_hot op $cell]
    set short {}
    foreach name {MP M5} {
        set fingers [expr {[dict get $cell_sizes $name nf] * [dict get $cell_sizes $name units]}]
        set found [regexp -all "@m\\.xdut\\.x[string tolower $name]_\\d+\\." $deck]
        if {$found != $fingers} { lappend short $name $fingers $found }
    }
    list $short [regexp -all {@m\.xdut\.x(mp|m5)\.} $deck]
} -result {{} 0}

# ==================================================================
# Load line of the benches
# ==================================================================

set member [spec::read_spec tests/cases/specs/rl_2k.tcl]

test deck-load {the bench's load line takes the specification's R_L and C_L} -body {
    list [lsearch -all -inline -glob [split [check::deck $ss_hot ol $cell $member] \n] .param*] \
        [lsearch -all -inline -glob [split [check::deck $ss_hot range $cell $member] \n] ".param r*"]
} -result {{{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1} {.param vdd=1.8} {.param rload=2e3 cload=10e-12}} {{.param rload=2e3 cload=10e-12}}}

test deck-load-kept {without a specification the bench keeps its own load, and other .param lines stay} -body {
    list [lsearch -all -inline -glob [split [check::deck $ss_hot ol $cell] \n] ".param r*"] \
        [lsearch -all -inline -glob [split [check::deck $ss_hot range $cell $member] \n] ".param out*"]
} -result {{{.param rload=10k cload=10p}} {{.param out_low=0.2 out_mid=0.9 out_high=1.6}}}

# ==================================================================
# Plan of the benches
# ==================================================================

set reference [spec::read_spec specs/reference.tcl]

proc plan_names {plan} {
    lmap {corner benches} $plan { list [dict get $corner name] $benches }
}

test plan-all {every bench at the locked corners and op alone at the crossings} -body {
    plan_names [check::plan $reference $check::benches]
} -result {{tt {ol range supply op servo pole psrr cmrr noise slew twoload}} {ss_hot {ol range supply op servo pole psrr cmrr noise slew twoload}} {ff_cold {ol range supply op servo pole psrr cmrr noise slew twoload}} {ss_cold op} {ff_hot_low op}}

test plan-selected {a list without op runs at the locked corners alone} -body {
    plan_names [check::plan $reference {ol range}]
} -result {{tt {ol range}} {ss_hot {ol range}} {ff_cold {ol range}}}

test plan-op {op in the list runs at the crossings too} -body {
    plan_names [check::plan $reference {ol op}]
} -result {{tt {ol op}} {ss_hot {ol op}} {ff_cold {ol op}} {ss_cold op} {ff_hot_low op}}

test plan-crossing-header {the ff_hot_low bench runs at 125 C and 1.62 V} -body {
    set corner [lindex [check::plan $reference {op}] end-1]
    lrange [split [check::header $corner] \n] end-2 end-1
} -result {{.temp 125} {.param vdd=1.62}}

# The outcome of a check: runs without figures (exit 1) before failing
# figures (exit 3)
test verdict-orders {runs that gave no figure, failing figures, both and neither} -body {
    lmap counts {{1 0} {0 2} {1 2} {0 0}} {
        set code [catch {check::verdict {*}$counts} message options]
        set error [expr {[dict exists $options -errorcode] ? [dict get $options -errorcode] : "-"}]
        list $code $error $message
    }
} -result {{1 NONE {check: 1 runs or figures gave no value, and 0 figures failed}} {1 {KILNSIZE UNMET} {check: 2 figures failed}} {1 NONE {check: 1 runs or figures gave no value, and 2 figures failed}} {0 - {}}}

test run-no-bench {kilnsize check with a bench that does not exist stops with exit 2 and writes nothing} -body {
    set out [file join [scratch] check]
    lassign [kilnsize check -out $out -benches "ol nosuch"] code output
    list $code $output [file exists $out]
} -result {2 {kilnsize: check: no bench nosuch (benches: ol range supply op servo pole psrr cmrr noise slew twoload)} 0}

# ==================================================================
# Simulated figures beside the prediction
# ==================================================================

proc predict_file {text} {
    set dir [scratch]
    set fh [open [file join $dir predict.csv] w]
    puts -nonewline $fh $text
    close $fh
    return $dir
}

test record-simulated {I_Q, f2 and sigma of the corners in predict.csv join it under their own names} -body {
    set dir [predict_file [report::predict_csv {
        tt      {iq_ua 70.52 f2_mhz 40.85 sigma 4.941 gain_db 69.15}
        ss_cold {iq_ua 69.2 f2_mhz 50.73 sigma 5.721}
    }]]
    check::record_simulated $dir {
        tt         {iq_ua 61.5 f2_mhz 38.2 sigma 4.6 gain_db 68.0}
        ss_cold    {iq_ua 66.1}
        ff_hot_low {iq_ua 70.0}
    }
    set fh [open [file join $dir predict.txt]]
    set table [read $fh]
    close $fh
    list [report::read_predict [file join $dir predict.csv]] \
        [regexp -line {^iq_sim_ua\s+61\.5\s+66\.1$} $table] [regexp -line {^sigma_sim\s+4\.6\s+-$} $table]
} -result {{tt {iq_ua 70.52 f2_mhz 40.85 sigma 4.941 gain_db 69.15 iq_sim_ua 61.5 f2_sim_mhz 38.2 sigma_sim 4.6} ss_cold {iq_ua 69.2 f2_mhz 50.73 sigma 5.721 iq_sim_ua 66.1}} 1 1}

test record-missing {without a predict.csv nothing is written} -body {
    set dir [scratch]
    list [failure { check::record_simulated $dir {tt {iq_ua 61.5}} }] [glob -nocomplain -directory $dir *]
} -result {{no error} {}}

test record-garbled {a garbled predict.csv fails and is left as it was} -body {
    set text "corner,figure,value\ntt,iq_ua,70.5x\n"
    set dir [predict_file $text]
    set message [failure { check::record_simulated $dir {tt {iq_ua 61.5}} }]
    set fh [open [file join $dir predict.csv]]
    set after [read $fh]
    close $fh
    list $message [expr {$after eq $text}] [file exists [file join $dir predict.txt]]
} -match glob -result {{predict: *predict.csv: cannot read 'tt,iq_ua,70.5x'} 1 0}

test record-not-decimal {nan, inf and hexadecimal values fail, as in the bench scripts} -body {
    lmap value {nan inf 0x10} {
        failure { check::record_simulated [predict_file "corner,figure,value\ntt,iq_ua,$value\n"] {tt {iq_ua 61.5}} }
    }
} -match glob -result {{predict: *cannot read 'tt,iq_ua,nan'} {predict: *cannot read 'tt,iq_ua,inf'} {predict: *cannot read 'tt,iq_ua,0x10'}}

test record-twice {a second row for one corner and figure fails} -body {
    failure { check::record_simulated [predict_file "corner,figure,value\ntt,iq_ua,70.5\ntt,iq_ua,71\n"] {tt {iq_ua 61.5}} }
} -match glob -result {predict: *second row for tt iq_ua}

test record-no-header {a predict.csv without its header fails} -body {
    failure { check::record_simulated [predict_file "tt,iq_ua,70.5\n"] {tt {iq_ua 61.5}} }
} -match glob -result {predict: *predict.csv has no header}

# ==================================================================
# Summary
# ==================================================================

foreach dir $scratch_dirs { file delete -force $dir }
foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
