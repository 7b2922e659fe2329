# ------------------------------------------------------------------
# predict.test   square-law fit, quiescent current and drive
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

# Every value of a dict to six digits
proc digits {values} {
    dict map {key value} $values { format %.6g $value }
}

# Made-up points at one operating point each
set mn_point {vgs 0.62 id 20e-6 gm 250e-6}
set mp_point {vgs 0.78 id 20e-6 gm 200e-6}

# ==================================================================
# Square-law fit
# ==================================================================

# V_t = V_GS - 2 I_D/g_m and beta = g_m^2/(2 I_D):
#
#   MN   0.62 - 40u/250u = 0.46 V    (250u)^2/40u = 1.5625 mA/V^2
#   MP   0.78 - 40u/200u = 0.58 V    (200u)^2/40u = 1 mA/V^2
test fit-hand {V_t and beta of two made-up points} -body {
    list [digits [predict::fit $mn_point]] [digits [predict::fit $mp_point]]
} -result {{vt 0.46 beta 0.0015625} {vt 0.58 beta 0.001}}

test fit-round-trip {the fitted law gives the point's current and g_m back} -body {
    set fit [predict::fit $mn_point]
    set ov [expr {[dict get $mn_point vgs] - [dict get $fit vt]}]
    list [format %.6g [expr {[dict get $fit beta] / 2 * $ov * $ov}]] [format %.6g [expr {[dict get $fit beta] * $ov}]]
} -result {2e-05 0.00025}

test fit-no-current {a point without current or g_m has no fit} -body {
    list [failure { predict::fit {vgs 0.3 id 0 gm 1e-9} }] [failure { predict::fit {vgs 0.3 id 1e-9 gm 0} }]
} -result {{predict: no square-law fit without current} {predict: no square-law fit without current}}

# ==================================================================
# Quiescent current of the output stage
# ==================================================================

# Notes, section "Class-AB common-source output stages: quiescent
# current": I_Q = beta_p/2 (|V_GSp(0)| - |V_tp|)^2 = beta_n/2 (V_GSn(0) - V_tn)^2
# with V_F = V_DD - |V_GSp(0)| - V_GSn(0). At V_DD = 1.8 V and V_F = 0.3 V
# the overdrives share 1.8 - 0.3 - 0.46 - 0.58 = 0.46 V in the ratio
# sqrt(beta_p) : sqrt(beta_n) = 0.8 : 1 of the other device:
#
#   V_GSn - V_tn = 0.46 x 0.8/1.8 = 0.204444 V    V_GSn = 0.664444 V
#   V_GSp - V_tp = 0.46 x 1/1.8   = 0.255556 V    V_GSp = 0.835556 V
#   I_Q = 1.5625m/2 x 0.204444^2 = 1m/2 x 0.255556^2 = 32.6543 uA
test square-law-hand {gate voltages and I_Q at a 0.3 V battery} -body {
    set n [predict::fit $mn_point]
    set p [predict::fit $mp_point]
    digits [predict::square_law 1.8 0.3 $n $p]
} -result {vgsn 0.664444 vgsp 0.835556 iq 3.26543e-05}

test square-law-balance {both devices carry I_Q and the gates span V_DD - V_F} -body {
    set n [predict::fit $mn_point]
    set p [predict::fit $mp_point]
    set law [predict::square_law 1.8 0.3 $n $p]
    set in [expr {[dict get $n beta] / 2 * pow([dict get $law vgsn] - [dict get $n vt], 2)}]
    set ip [expr {[dict get $p beta] / 2 * pow([dict get $law vgsp] - [dict get $p vt], 2)}]
    list [format %.6g $in] [format %.6g $ip] [format %.6f [expr {[dict get $law vgsn] + [dict get $law vgsp]}]]
} -result {3.26543e-05 3.26543e-05 1.500000}

# 0.76 V leaves no headroom at all, 0.77 V leaves -10 mV, and 0.75 V
# leaves 10 mV: I_Q = 1.5625m/2 x (0.01 x 0.8/1.8)^2 = 15.4321 nA
test square-law-headroom {a battery that leaves no headroom fails, 10 mV less holds} -body {
    set n [predict::fit $mn_point]
    set p [predict::fit $mp_point]
    list [failure { predict::square_law 1.8 0.76 $n $p }] [failure { predict::square_law 1.8 0.77 $n $p }] \
        [format %.6g [dict get [predict::square_law 1.8 0.75 $n $p] iq]]
} -result {{predict: V_tn + V_tp leave 0.000 V for the battery's 0.760 V} {predict: V_tn + V_tp leave -0.010 V for the battery's 0.770 V} 1.54321e-08}

# The replicas are a tenth of MN and MP, so beta is ten times the fit and
# I_Q is 326.543 uA at the same gate voltages. At the 1.62 V of a
# low-supply crossing the overdrives share 0.28 V: V_GSn - V_tn = 0.124444 V
# and I_Q = 15.625m/2 x 0.124444^2 = 120.988 uA.
test quiescent-replicas {I_Q of MN and MP from the fits of their replicas and the corner's supply} -body {
    set op [dict create devices [dict create MNR $mn_point MPR $mp_point] vf 0.3]
    set sizes {MN {w 100} MNR {w 10} MP {w 200} MPR {w 20}}
    list [digits [predict::quiescent {corner {vdd 1.8}} $sizes {vdd 1.8} $op]] \
        [digits [predict::quiescent {corner {vdd 1.62}} $sizes {vdd 1.8} $op]] \
        [digits [predict::quiescent {} $sizes {vdd 1.8} $op]]
} -result {{vgsn 0.664444 vgsp 0.835556 iq 0.000326543} {vgsn 0.584444 vgsp 0.735556 iq 0.000120988} {vgsn 0.664444 vgsp 0.835556 iq 0.000326543}}

# ==================================================================
# Drive at the rails
# ==================================================================

# Square-law devices at L = 0.5 um, 1e-4 (V_GS - V_t)^2 A/um with
# V_tn = 0.5 V and V_tp = 0.6 V, on a grid that holds the gate voltages
# below
proc square_table {} {
    set path [file join [scratch] square.csv]
    set fh [open $path w]
    puts $fh [join $tables::columns ,]
    foreach type {nfet pfet} vt {0.5 0.6} {
        foreach vds {0.1 0.9} {
            foreach vgs {0.3 0.5 0.6 0.7 1.3 1.5 1.8} {
                set ov [expr {max($vgs - $vt, 0.0)}]
                puts $fh [join [list $type 0.5 0 $vds $vgs [format %.10g [expr {1e-4 * $ov * $ov}]] \
                    [format %.10g [expr {2e-4 * $ov}]] 1e-9 $vt 0.05 1e-15 2.5e-16 3e-16] ,]
            }
        }
    }
    close $fh
    return [tables::read $path]
}

# Notes, section "Class-AB common-source output stages: maximum output
# currents". X falls to the tail (0.2 V) plus V_DSsat of M2 (0.1 V), so
# MP sees 1.8 - 0.3 = 1.5 V: 100 um x 1e-4 x 0.9^2 = 8.1 mA. X rises to
# 1.8 - 0.1 V and Y sits a 0.4 V battery below, so MN sees 1.3 V:
# 50 um x 1e-4 x 0.8^2 = 3.2 mA.
test drive-hand {largest currents of MP and MN 0.2 V from their rails} -body {
    set tab [dict replace [square_table] corner {vdd 1.8}]
    set sizes {MP {w 100 l 0.5} MN {w 50 l 0.5}}
    set op {nodes {tail 0.2} devices {M2 {vdsat 0.1} M4 {vdsat 0.1}} vf 0.4}
    digits [predict::drive $tab $sizes {vdd 1.8} $op]
} -result {iop_max 0.0081 ion_max 0.0032}

# ==================================================================
# Summary
# ==================================================================

foreach dir $scratch_dirs { file delete -force $dir }
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
