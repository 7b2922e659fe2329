# ------------------------------------------------------------------
# linear.test   nodal solver and the loop-gain phase model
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

set pi [expr {acos(-1)}]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc degrees {z} {
    return [expr {[linear::phase $z] * 180 / $::pi}]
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

# RC low-pass, 1 V behind R into C, as a Norton source
proc lowpass {f r c} {
    set circuit [linear::circuit {out}]
    linear::inject circuit out [list [expr {1.0 / $r}] 0]
    linear::admittance circuit out 0 [list [expr {1.0 / $r}] [expr {2 * $::pi * $f * $c}]]
    return [dict get [linear::solve $circuit] out]
}

# Two-stage amplifier reduced to the elements of predict::gain. Every
# device term is zero except the transconductances, the first-stage
# load G1 (as the g_ds of MFX), the load R_L and C_L, C_C and R_Z, and
# C_m on the mirror diode. A 1 mOhm battery ties Y to X.
proc amplifier {args} {
    set p [dict merge {gm 270e-6 gmp 2e-3 gmn 1e-3 g1 2.7e-6 rload 10e3 cload 10e-12
                       cc 4e-12 rz 333.3333333333333 g3 270e-6 cm 0} $args]
    dict with p {}
    set zero {gm 0 gds 0 cgg 0 cgd 0 cm 0}
    set devices {}
    foreach name {M1 M2 M3 M4 M5 MFX MFY MP MN} { dict set devices $name $zero }
    dict set devices M1 gm $gm
    dict set devices M2 gm $gm
    dict set devices M3 gm $g3
    dict set devices M3 cgg $cm
    dict set devices M4 gm $g3
    dict set devices MFX gds $g1
    dict set devices MP gm $gmp
    dict set devices MN gm $gmn

    # C_C as a 1 x (cc/1fF) um plate of 1 fF/um2, R_Z as a 1 Ohm/um bar
    set tab [dict create passives [dict create mim {1e-15 0} rz {1.0 0.0}]]
    set sizes [dict create \
        CF {w 1 l 1 units 1} \
        CC [dict create w 1.0 l [expr {$cc / 1e-15}] units 1] \
        RZ [dict create model rz l $rz units 1]]
    set spec [dict create rload $rload cload $cload]
    set op [dict create devices $devices rf 1e-3]
    return [list $tab $sizes $spec $op]
}

proc loop {args} {
    lassign [amplifier {*}$args] tab sizes spec op
    return [predict::loop $tab $sizes $spec $op 0]
}

proc gain_at {f args} {
    lassign [amplifier {*}$args] tab sizes spec op
    return [predict::gain $tab $sizes $spec $op $f 0]
}

# ==================================================================
# Complex helpers
# ==================================================================

test complex-ops {sum, product and quotient} -body {
    list [linear::add {1 2} {3 -1}] [linear::mul {1 2} {3 -1}] \
        [lmap x [linear::div {5 5} {1 2}] { format %.6f $x }] [linear::mag {3 4}]
} -result {{4 1} {5 5} {3.000000 -1.000000} 5.0}

test complex-div-integers {whole-number operands are not truncated} -body {
    lmap x [linear::div {1 0} {3 0}] { format %.6f $x }
} -result {0.333333 0.000000}

test complex-div-zero {division by zero fails} -body {
    failure { linear::div {1 0} {0 0} }
} -result {linear: division by zero}

# ==================================================================
# Nodal solve against hand results
# ==================================================================

# R = 1 kOhm, C = 1 nF: f_c = 1/(2 pi R C) = 159.155 kHz, where
# H = 1/(1 + j) = 0.7071 at -45 deg.
set fc [expr {1.0 / (2 * $pi * 1e3 * 1e-9)}]

test rc-corner {RC low-pass at its corner is 0.707 at -45 deg} -body {
    set h [lowpass $fc 1e3 1e-9]
    list [near [linear::mag $h] [expr {sqrt(0.5)}] 1e-9] [near [degrees $h] -45.0 1e-6]
} -result {1 1}

test rc-decade {RC low-pass a decade above the corner is 1/sqrt(101) at -84.29 deg} -body {
    set h [lowpass [expr {10 * $fc}] 1e3 1e-9]
    list [near [linear::mag $h] [expr {1 / sqrt(101)}] 1e-9] \
        [near [degrees $h] [expr {-atan(10) * 180 / $pi}] 1e-6]
} -result {1 1}

test rc-dc {RC low-pass at 1 Hz passes the input} -body {
    near [linear::mag [lowpass 1.0 1e3 1e-9]] 1.0 1e-9
} -result 1

# Series R between in and out: a 1 V source as 1 MS with 1 MA, so
# v(in) = 1 - 1e-9 and v(out) = v(in)/(1 + j w R C).
test rc-two-node {RC low-pass through a series resistor} -body {
    set circuit [linear::circuit {in out}]
    linear::inject circuit in {1e6 0}
    linear::admittance circuit in 0 {1e6 0}
    linear::admittance circuit in out {1e-3 0}
    linear::admittance circuit out 0 [list 0 [expr {2 * $pi * $fc * 1e-9}]]
    set h [dict get [linear::solve $circuit] out]
    list [near [linear::mag $h] [expr {sqrt(0.5)}] 1e-6] [near [degrees $h] -45.0 1e-4]
} -result {1 1}

# Common source: g_m = 1 mS into 10 kOhm gives -10
test vccs-sign {a transconductance from in pulls current out of its drain node} -body {
    set circuit [linear::circuit {in out}]
    linear::inject circuit in {1 0}
    linear::admittance circuit in 0 {1 0}
    linear::vccs circuit out 0 in 0 1e-3
    linear::admittance circuit out 0 {1e-4 0}
    dict get [linear::solve $circuit] out
} -result {-10.0 0.0}

# Rows a: v(b) = 2 and b: v(a) = 3, so the first pivot is off the diagonal
test solve-pivot {a zero on the diagonal is pivoted} -body {
    set circuit [linear::circuit {a b}]
    linear::vccs circuit a 0 b 0 1.0
    linear::vccs circuit b 0 a 0 1.0
    linear::inject circuit a {2 0}
    linear::inject circuit b {3 0}
    linear::solve $circuit
} -result {a {3.0 0.0} b {2.0 0.0}}

test solve-unknown-node {an element on a node that is not listed fails} -body {
    set circuit [linear::circuit {a}]
    failure { linear::admittance circuit a b {1 0} }
} -result {linear: unknown node b}

test solve-floating-node {a node with no element is singular} -body {
    set circuit [linear::circuit {a b}]
    linear::admittance circuit a 0 {1 0}
    linear::inject circuit a {1 0}
    failure { linear::solve $circuit }
} -result {linear: singular matrix at node b}

test solve-floating-pair {two nodes tied only to each other are singular} -body {
    set circuit [linear::circuit {a b}]
    linear::admittance circuit a b {0.1 0.37}
    linear::inject circuit a {1 0}
    failure { linear::solve $circuit }
} -result {linear: singular matrix at node b}

test solve-pair-grounded {the same pair with 1 nS to ground solves} -body {
    set circuit [linear::circuit {a b}]
    linear::admittance circuit a b {0.1 0}
    linear::admittance circuit b 0 {1e-9 0}
    linear::inject circuit a {1e-9 0}
    set v [linear::solve $circuit]
    list [near [lindex [dict get $v b] 0] 1.0 1e-6] [near [lindex [dict get $v a] 0] 1.0 1e-6]
} -result {1 1}

test solve-floating-triangle {three nodes tied only to each other are singular} -body {
    set circuit [linear::circuit {a b c}]
    linear::admittance circuit a b {0.1 0}
    linear::admittance circuit b c {0.3 0}
    linear::admittance circuit a c {0.7 0}
    linear::inject circuit a {1 0}
    failure { linear::solve $circuit }
} -match glob -result {linear: singular matrix*}

# ==================================================================
# Fixed nodes
# ==================================================================

# 1 mS from in to mid and 3 mS from mid to ground: v(mid) = 1/4 of v(in)
test fix-divider {a divider from a node fixed at 1 V gives 0.25 V} -body {
    set circuit [linear::circuit {mid}]
    linear::fix circuit in {1 0}
    linear::admittance circuit in mid {1e-3 0}
    linear::admittance circuit mid 0 {3e-3 0}
    set v [linear::solve $circuit]
    list [dict keys $v] [near [lindex [dict get $v mid] 0] 0.25 1e-12] \
        [near [lindex [dict get $v mid] 1] 0.0 1e-12]
} -result {mid 1 1}

# 2j V behind 1 mS into j 1 mS: v(mid) = 2j / (1 + j) = 1 + j
test fix-complex {a node fixed at a complex voltage} -body {
    set circuit [linear::circuit {mid}]
    linear::fix circuit in {0 2}
    linear::admittance circuit in mid {1e-3 0}
    linear::admittance circuit mid 0 {0 1e-3}
    lassign [dict get [linear::solve $circuit] mid] re im
    list [near $re 1.0 1e-12] [near $im 1.0 1e-12]
} -result {1 1}

# Common source with its gate fixed at 0.1 V: -1 mS x 10 kOhm x 0.1 V
test fix-vccs-control {a transconductance controlled by a fixed node} -body {
    set circuit [linear::circuit {out}]
    linear::fix circuit g {0.1 0}
    linear::vccs circuit out 0 g 0 1e-3
    linear::admittance circuit out 0 {1e-4 0}
    lassign [dict get [linear::solve $circuit] out] re im
    list [near $re -1.0 1e-12] [near $im 0.0 1e-12]
} -result {1 1}

# The same with the source of the device fixed at 0.1 V and the gate at
# ground, so the sign turns
test fix-vccs-source {a transconductance whose negative control is fixed} -body {
    set circuit [linear::circuit {out}]
    linear::fix circuit s {0.1 0}
    linear::vccs circuit out 0 0 s 1e-3
    linear::admittance circuit out 0 {1e-4 0}
    lassign [dict get [linear::solve $circuit] out] re im
    list [near $re 1.0 1e-12] [near $im 0.0 1e-12]
} -result {1 1}

test fix-vccs-into {a current into a fixed node is taken by its source} -body {
    set circuit [linear::circuit {a}]
    linear::fix circuit s {0.5 0}
    linear::inject circuit a {2e-3 0}
    linear::admittance circuit a 0 {1e-3 0}
    linear::vccs circuit s 0 a 0 1e-2
    dict get [linear::solve $circuit] a
} -result {2.0 0.0}

test fix-free-node {fixing a node of the free-node list fails} -body {
    set circuit [linear::circuit {a b}]
    failure { linear::fix circuit b {1 0} }
} -result {linear: node b is free}

test fix-ground {fixing the ground node fails} -body {
    set circuit [linear::circuit {a}]
    failure { linear::fix circuit 0 {1 0} }
} -match glob -result {linear: *0*}

test fix-garbled {a fixed value that is not a complex number fails} -body {
    lmap value {{1} {x 0}} {
        set circuit [linear::circuit {mid}]
        expr {[failure {
            linear::fix circuit in $value
            linear::admittance circuit in mid {1e-3 0}
            linear::admittance circuit mid 0 {3e-3 0}
            linear::solve $circuit
        }] ne "no error"}
    }
} -result {1 1}

# ==================================================================
# Several right sides
# ==================================================================

# Three nodes with a complex branch and a one-way transconductance, so the
# matrix is neither real nor symmetric
proc ladder {} {
    set circuit [linear::circuit {a b c}]
    linear::admittance circuit a 0 {1e-3 2e-4}
    linear::admittance circuit a b {5e-4 0}
    linear::admittance circuit b c {0 3e-4}
    linear::admittance circuit c 0 {2e-3 0}
    linear::vccs circuit c 0 a 0 4e-3 -1e-4
    return $circuit
}

# Largest difference between the node voltages of two results
proc difference {x y} {
    set most 0.0
    dict for {node value} $x {
        set most [expr {max($most, [linear::mag [linear::sub $value [dict get $y $node]]])}]
    }
    return $most
}

test solve-each-separate {two right sides at once equal two separate solves} -body {
    set first {{1e-3 0} {0 0} {0 0}}
    set second {{0 0} {-2e-4 5e-4} {1e-3 0}}
    lassign [linear::solve_each [ladder] [list $first $second]] x y
    set one [ladder]
    dict set one rhs $first
    set two [ladder]
    dict set two rhs $second
    list [lsort [dict keys $x]] [expr {[difference $x [linear::solve $one]] <= 1e-15}] \
        [expr {[difference $y [linear::solve $two]] <= 1e-15}] \
        [expr {[difference $x $y] > 1e-3}]
} -result {{a b c} 1 1 1}

# The circuit of solve-pivot gives v(a) = rhs(b) and v(b) = rhs(a)
test solve-each-pivot {each right side is swapped with the rows} -body {
    set circuit [linear::circuit {a b}]
    linear::vccs circuit a 0 b 0 1.0
    linear::vccs circuit b 0 a 0 1.0
    linear::solve_each $circuit {{{2 0} {3 0}} {{5 1} {-1 0}}}
} -result {{a {3.0 0.0} b {2.0 0.0}} {a {-1.0 0.0} b {5.0 1.0}}}

test solve-each-singular {a floating node is singular for several right sides} -body {
    set circuit [linear::circuit {a b}]
    linear::admittance circuit a 0 {1 0}
    failure { linear::solve_each $circuit {{{1 0} {0 0}} {{0 0} {1 0}}} }
} -result {linear: singular matrix at node b}

test solve-each-short-side {a right side shorter than the node list fails} -body {
    expr {[failure { linear::solve_each [ladder] {{{1e-3 0} {0 0} {0 0}} {{1e-3 0} {0 0}}} }] ne "no error"}
} -result 1

# ==================================================================
# Two-stage amplifier: hand-worked phase margin
# ==================================================================

# Hand result. g_m1 = 270 uS, G1 = 2.7 uS, g_m2 = g_mp + g_mn = 3 mS,
# G2 = 1/R_L = 100 uS, C_C = 4 pF, C_L = 10 pF, no capacitance on X.
#
#   A0 = g_m1 g_m2 / (G1 G2) = 3000, 69.54 dB
#
# With R_Z = 1/g_m2 the Miller zero is gone, and the nodal equations of X
# and OUT give A(s) = A0 / (1 + b1 s + b2 s^2), where
#
#   b1 = (C_L G1 + C_C (g_m2 + G1 + G2 + G1 G2/g_m2)) / (G1 G2) = 4.6067e-5 s
#   b2 = C_C C_L (1 + G1/g_m2) / (G1 G2)                       = 1.4828e-13 s^2
#
# so p1 = 1/b1 = 21.7e3 rad/s (3.45 kHz) and p2 = b1/b2 = 3.107e8 rad/s
# (49.45 MHz). |A| = 1 where w = (A0/b1) / sqrt(1 + (w/p2)^2): A0/b1 is
# 10.365 MHz, and two passes give f_u = 10.15 MHz. Then
#
#   PM = 180 - atan(f_u/f_p1) - atan(f_u/f_p2)
#      = 180 - 89.98 - atan(10.15/49.45) = 180 - 89.98 - 11.60 = 78.4 deg
#
# The notes' estimate atan(sigma), sigma = g_m2 C_C / (g_m1 C_L) = 4.44,
# gives 77.3 deg.
test pm-two-pole {two-pole amplifier with the zero nulled: 78.4 deg} -body {
    set result [loop]
    list [near [dict get $result gain_db] 69.54 0.01] \
        [near [dict get $result gbw_hz] 10.15e6 0.2e6] \
        [near [dict get $result pm_deg] 78.4 1.0]
} -result {1 1 1}

test pm-two-pole-polynomial {the nodal gain equals A0/(1 + b1 s + b2 s^2) at f_u} -body {
    set a [gain_at 10.15e6]
    set w [expr {2 * $pi * 10.15e6}]
    set hand [linear::div {3000.0 0} [list [expr {1 - 1.4828148e-13 * $w * $w}] [expr {4.6067259e-5 * $w}]]]
    list [near [linear::mag $a] [linear::mag $hand] 1e-4] [near [degrees $a] [degrees $hand] 0.01]
} -result {1 1}

# R_Z = 0 (1 mOhm) leaves the right-half-plane zero at g_m2/C_C, 119.4
# MHz. b1 and b2 hardly move (p2 = 49.49 MHz), f_u = 10.19 MHz, and the
# zero takes atan(10.19/119.4) = 4.88 deg:
#
#   PM = 180 - 89.98 - atan(10.19/49.49) - 4.88 = 180 - 89.98 - 11.63 - 4.88 = 73.5 deg
test pm-rhp-zero {the same amplifier without R_Z: 73.5 deg} -body {
    set result [loop rz 1e-3]
    list [near [dict get $result gbw_hz] 10.19e6 0.2e6] [near [dict get $result pm_deg] 73.5 1.0]
} -result {1 1}

# A mirror diode with g_m3 = 162 uS (0.6 g_m1) and C_m = 0.5 pF puts a
# pole at f_m = g_m3/(2 pi C_m) = 51.6 MHz and a zero at 2 f_m in the
# half of the signal that goes through the mirror. f_u = 10.02 MHz, and
#
#   PM = 180 - 89.98 - atan(10.02/49.45) - atan(10.02/51.6) + atan(10.02/103.1)
#      = 180 - 89.98 - 11.45 - 11.00 + 5.55 = 73.1 deg
test pm-mirror {the nulled amplifier with a mirror pole: 73.1 deg} -body {
    set result [loop g3 162e-6 cm 0.5e-12]
    list [near [dict get $result gbw_hz] 10.02e6 0.2e6] [near [dict get $result pm_deg] 73.1 1.0]
} -result {1 1}

test pm-order {a larger C_C gives more phase margin and less GBW} -body {
    set small [loop cc 3e-12]
    set large [loop cc 6e-12]
    list [expr {[dict get $large pm_deg] > [dict get $small pm_deg]}] \
        [expr {[dict get $large gbw_hz] < [dict get $small gbw_hz]}]
} -result {1 1}

# A transconductance of 1 mS with 1 pF of transcapacitance into 1 kOhm
# gives -(gm - j w cm) R, which lags the inverted input by atan(w cm/gm):
# 45 deg at w = gm/cm, that is 159.15 MHz.
test vccs-transcapacitance {gm - j w cm lags by atan(w cm / gm)} -body {
    set f [expr {1e-3 / (2 * $pi * 1e-12)}]
    set circuit [linear::circuit {in out}]
    linear::inject circuit in {1e6 0}
    linear::admittance circuit in 0 {1e6 0}
    linear::vccs circuit out 0 in 0 1e-3 [expr {-2 * $pi * $f * 1e-12}]
    linear::admittance circuit out 0 {1e-3 0}
    set h [dict get [linear::solve $circuit] out]
    list [near [linear::mag $h] [expr {sqrt(2)}] 1e-6] [near [degrees $h] 135.0 1e-4]
} -result {1 1}

# ==================================================================
# Unity-gain search limits
# ==================================================================

# With C_L = 0 the amplifier has one pole and
# f_u = g_m1 g_m2 / (2 pi C_C (g_m2 + G1 + G2 + G1 G2/g_m2)) = 0.9670 g_m1/(2 pi C_C).
# C_C = 4.4 fF puts f_u at 9.44 GHz, inside the 10 GHz search, and
# C_C = 4.0 fF at 10.39 GHz, just past it.
test unity-inside {f_u at 9.44 GHz is found} -body {
    set result [loop cload 0 cc 4.4e-15]
    list [near [dict get $result gbw_hz] 9.44e9 0.1e9] [near [dict get $result pm_deg] 90.0 1.0]
} -result {1 1}

test unity-past {f_u at 10.39 GHz is past the search and fails} -body {
    failure { loop cload 0 cc 4.0e-15 }
} -result {predict: no unity-gain crossing below 10 GHz}

# g_m1 = 1.8e-7 S gives A0 = 2 (6 dB) and a crossing at
# sqrt(A0^2 - 1)/(2 pi b1) = 5.98 kHz, so the search finds it.
test unity-low-gain {a DC gain of 6 dB crosses at 6.0 kHz} -body {
    set result [loop gm 1.8e-7]
    list [near [dict get $result gain_db] 6.02 0.01] [near [dict get $result gbw_hz] 5.98e3 0.1e3]
} -result {1 1}

test unity-below-0db {a DC gain of -6 dB has no crossing and fails} -body {
    failure { loop gm 4.5e-8 }
} -match glob -result {predict: no unity-gain crossing*}

# ==================================================================
# Second pole from the loop phase
# ==================================================================

# A0 / ((1 + j f/f1) (1 + j f/f2)) with A0 = 1e4, f1 = 1 kHz, f2 = 10 MHz
proc two_pole {f} {
    linear::div {1e4 0.0} [linear::mul [list 1.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / 1e7}]]]
}

# The phase reaches -135 deg where atan(f/f1) + atan(f/f2) = 135 deg, that
# is f^2 - (f1 + f2) f - f1 f2 = 0:
#
#   f = ((f1 + f2) + sqrt((f1 + f2)^2 + 4 f1 f2)) / 2 = 10.0020 MHz
#
# |A| = 1 where x^2 (1 + x^2) = 1 for x = f/f2 (f >> f1), x^2 = 0.618034,
# so f_u = 7.8615 MHz, PM = 180 - 89.9927 - atan(0.786151) = 51.83 deg and
# f2/f_u = 1.2723.
test crossing-second-pole {the -135 deg point of a two-pole loop is 10.002 MHz} -body {
    set result [predict::crossing two_pole]
    list [near [dict get $result gain_db] 80.0 0.001] [near [dict get $result f2_hz] 10.002e6 0.001e6] \
        [near [dict get $result gbw_hz] 7.8615e6 0.001e6] [near [dict get $result pm_deg] 51.83 0.01] \
        [format %.4f [expr {[dict get $result f2_hz] / [dict get $result gbw_hz]}]]
} -result {1 1 1 1 1.2723}

test crossing-one-pole {a one-pole loop never reaches -135 deg and has no f2} -body {
    set result [predict::crossing {apply {{f} { linear::div {1e4 0.0} [list 1.0 [expr {$f / 1e3}]] }}}]
    list [lsort [dict keys $result]] [near [dict get $result gbw_hz] 10e6 0.001e6]
} -result {{gain_db gbw_hz pm_deg} 1}

# ==================================================================
# Least headroom
# ==================================================================

test least-order "the least value is found first or last" -body {
    list [predict::least {M1 0.08 M5 0.15 MP 0.8}] [predict::least {MP 0.8 M5 0.15 M1 0.08}]
} -result {{M1 0.08} {M1 0.08}}

test least-middle "the least value in the middle, in both orders" -body {
    list [predict::least {MP 0.8 M1 0.08 M5 0.15}] [predict::least {M5 0.15 M1 0.08 MP 0.8}]
} -result {{M1 0.08} {M1 0.08}}

test least-negative "a negative headroom is the least" -body {
    predict::least {M3 0.4 MN -0.01 M4 0.0}
} -result {MN -0.01}

test least-empty "an empty set fails" -body {
    failure { predict::least {} }
} -result {predict: nothing to compare}

# ==================================================================
# Summary
# ==================================================================

foreach {name text} $known_bugs {
    puts "knownBug $name: $text"
}
set failed [expr {$::tcltest::numTests(Failed) > 0}]
cleanupTests
exit $failed
