# ------------------------------------------------------------------
# sizing.tcl   device sizes from the specification
# ------------------------------------------------------------------

namespace eval sizing {
    variable pi [expr {acos(-1)}]

    # design choices that the specification leaves open
    variable choices {
        itail       30e-6
        iq          60e-6
        k           10
        gmid_pair   20
        finger_out  10.0
        l_pair      2
        l_mirror    2
        l_out       0.5
        l_bias      2
        l_tail      1
        l_battery   2
        l_servo     4
        w_servo     2
        servo_pm    60
        cs_units_max 6
        gbw_margin  1.3
        range_margin 1.0
        pm_target   65
        vf_min      0.1
        sigma_target 1.6e-3
        if_max      8e-6
        cs_side     30
    }
}

proc sizing::round_to {value step} {
    return [expr {$step * ceil($value / $step - 1e-9)}]
}

# total width as whole fingers of at most finger_max, nf a multiple of 'multiple'
proc sizing::fingers {w {multiple 1} {fmax 5.0}} {
    set nf [expr {int(ceil($w / $fmax / $multiple - 1e-9)) * $multiple}]
    if {$nf < $multiple} { set nf $multiple }
    set wf [round_to [expr {$w / $nf}] 0.01]
    if {$wf < 0.42} { set wf 0.42 }
    return [list [expr {$wf * $nf}] $nf]
}

proc sizing::fet {w l {multiple 1} {units 1} {fmax 5.0}} {
    lassign [fingers [expr {double($w) / $units}] $multiple $fmax] wu nf
    return [dict create w [expr {$wu * $units}] l $l nf $nf units $units]
}

# unit capacitors of at most side x side for a capacitance c
proc sizing::mim {tab c {side 30}} {
    lassign [dict get $tab passives mim] area perimeter
    set unit [expr {$area * $side * $side + $perimeter * 4 * $side}]
    set units [expr {int(ceil($c / $unit - 1e-9))}]
    if {$units < 1} { set units 1 }
    set each [expr {$c / $units}]
    # side from area*s^2 + 4*perimeter*s = each
    set s [expr {(-4 * $perimeter + sqrt(16 * $perimeter * $perimeter + 4 * $area * $each)) / (2 * $area)}]
    set s [round_to [expr {max($s, 2.0)}] 0.1]
    return [dict create w $s l $s units $units]
}

proc sizing::resistor {tab model r} {
    lassign [dict get $tab passives $model] per_um ends
    set l [round_to [expr {max(($r - $ends) / $per_um, 0.5)}] 0.05]
    return [dict create model $model l $l units 1]
}

# ==================================================================
# Sizing
# ==================================================================

proc sizing::all_corners {tabs sizes spec script} {
    set result {}
    foreach {name tab} $tabs {
        dict set result $name [predict::figures $tab $sizes $spec]
    }
    return $result
}

proc sizing::worst {figures key {sense min}} {
    set best ""
    dict for {corner f} $figures {
        set v [dict get $f $key]
        if {$best eq "" || ($sense eq "min" ? $v < $best : $v > $best)} { set best $v }
    }
    return $best
}

proc sizing::size {tabs spec limits {overrides {}}} {
    variable choices
    variable pi
    set c [dict merge $choices $overrides]
    set tt [lindex $tabs 1]
    set slow [slow_corner $tabs [dict get $c l_pair]]
    set ib [dict get $spec ibias]
    set k [dict get $c k]
    set iqk [expr {[dict get $c iq] / $k}]
    set s {}

    # bias branch
    set lb [dict get $c l_bias]
    dict set s MB   [fet 4 $lb]
    dict set s MBN  [fet 4 $lb]
    dict set s MPB  [fet 8 $lb]
    dict set s MPD5 [fet 8 $lb]
    dict set s MQR  [fet [expr {8 * $iqk / $ib}] $lb]
    dict set s MSK  [fet [expr {4 * $iqk / $ib}] $lb]

    # tail diode at 0.1 V overdrive or less, tail by ratio
    set lt [dict get $c l_tail]
    set wd 10.0
    while 1 {
        set ok 1
        foreach {name tab} $tabs {
            set p [tables::at_id $tab nfet $lt [expr {$ib / $wd}] 0.6 0]
            if {[dict get $p vgs] - [dict get $p vth] > 0.1} { set ok 0 }
        }
        if {$ok} break
        set wd [expr {$wd * 1.25}]
        if {$wd > 200} { infeasible "headroom" "tail diode cannot reach 0.1 V overdrive" }
    }
    dict set s MD5 [fet $wd $lt]
    set ratio [expr {round([dict get $c itail] / $ib)}]
    dict set s M5 [dict create w [expr {[dict get $s MD5 w] * $ratio}] l $lt \
        nf [expr {[dict get $s MD5 nf] * $ratio}] units 1]

    # pair in weak inversion
    set lp [dict get $c l_pair]
    set id1 [expr {[dict get $c itail] / 2.0}]
    set p [tables::at_gmid $tt nfet $lp [dict get $c gmid_pair] 0.3 0.2]
    set w1 [round_to [expr {$id1 / [dict get $p id]}] 1.0]
    set avt [dict get $predict::avt nfet]
    while {sqrt(2) * $avt / sqrt($w1 * $lp) > 0.8 * [dict get $c sigma_target]} {
        set w1 [expr {$w1 + 2}]
    }
    foreach name {M1 M2} { dict set s $name [fet $w1 $lp 1 2] }
    dict set s MDP [dummy [dict get $s M1]]

    # mirror load, widened below
    set lm [dict get $c l_mirror]
    foreach name {M3 M4} { dict set s $name [fet 2 $lm 1 2] }
    dict set s MDL [dummy [dict get $s M3]]

    # first guesses for the rest, refined below
    set lo [dict get $c l_out]
    dict set s MN  [fet 60 $lo $k]
    dict set s MP  [fet 200 $lo $k]
    set lbat [dict get $c l_battery]
    foreach name {MFY MFYR MFC} { dict set s $name [fet [dict get $c w_servo] [dict get $c l_servo]] }
    foreach name {MFX MFXR MFD} { dict set s $name [fet 8 $lbat] }
    replica s $k
    dict set s RF [resistor $tt sky130_fd_pr__res_xhigh_po_0p35 40e3]
    dict set s RFR [dict get $s RF]
    dict set s CF [mim $tt 2e-12]
    dict set s CS [mim $tt 1.8e-12 [dict get $c cs_side]]
    dict set s CC [mim $tt 4e-12]
    dict set s RZ [resistor $tt sky130_fd_pr__res_xhigh_po_1p41 1.6e3]

    # output stage: battery first, then MN for range_low, then the
    # narrowest MP for range_high
    set target [expr {-6.0 + [dict get $c range_margin]}]
    set vf_min [dict get $c vf_min]
    set wn 20.0
    set wp 60.0
    for {set round 0} {$round < 60} {incr round} {
        dict set s MN [fet $wn $lo $k 1 [dict get $c finger_out]]
        dict set s MP [fet $wp $lo $k 1 [dict get $c finger_out]]
        replica s $k
        if {[battery_low $tabs $s $spec] < $vf_min} {
            set wn [expr {$wn * 1.1}]
            set wp [expr {$wp * 1.1}]
        } elseif {[worst_range $tabs $s $spec low_vs_mid_db] < $target} {
            set wn [expr {$wn * 1.15}]
        } elseif {[worst_range $tabs $s $spec high_vs_mid_db] < $target} {
            set wp [expr {$wp * 1.1}]
        } else {
            break
        }
        if {$wn > 2000 || $wp > 4000} {
            infeasible "range_high" "the output devices pass 2000 um (MN) or 4000 um (MP)"
        }
    }
    set vf_high -1e9
    foreach {name tab} $tabs {
        set vf_high [expr {max($vf_high, [predict::battery $tab $s $spec])}]
    }
    set rf [expr {$vf_high / [dict get $c if_max]}]
    dict set s RF [resistor $tt sky130_fd_pr__res_xhigh_po_0p35 $rf]
    dict set s RFR [dict get $s RF]

    # Servo capacitor, in whole units, for the servo loop's phase margin
    set unit [mim $tt 1.8e-12 [dict get $c cs_side]]
    for {set units 1} {$units <= [dict get $c cs_units_max]} {incr units} {
        dict set unit units $units
        dict set s CS $unit
        set servo_pm 1e9
        foreach {name tab} $tabs {
            set op [predict::op $tab $s $spec]
            set servo_pm [expr {min($servo_pm, [dict get [predict::servo $tab $s $spec $op] pm_deg])}]
        }
        if {$servo_pm >= [dict get $c servo_pm]} break
    }
    if {$servo_pm < [dict get $c servo_pm]} {
        infeasible "servo" "the servo loop reaches [format %.1f $servo_pm] deg with [dict get $c cs_units_max] capacitor units"
    }

    # Mirror load. The narrowest width that leaves M1 its headroom, then
    # wider while that brings the diode towards X (less systematic offset)
    # and g_m3/g_m1 and the offset sigma stay within bounds.
    set wm [dict get $s M3 w]
    while 1 {
        set ok 1
        set sys 0
        set ratio 0
        set sigma 0
        foreach {name tab} $tabs {
            set op [predict::op $tab $s $spec]
            set f [predict::offset $tab $s $spec $op]
            if {[dict get $op vds M1] - [dict get $op devices M1 vdsat] < 0.1} { set ok 0 }
            set sys [expr {max($sys, abs([dict get $f vos_sys_mv]))}]
            set ratio [expr {max($ratio, [dict get $f gm3_gm1])}]
            set sigma [expr {max($sigma, [dict get $f vos_sigma_mv])}]
        }
        if {$ratio > 0.6 || $sigma > 1e3 * [dict get $c sigma_target]} {
            if {[info exists last]} { set s $last; break }
            infeasible "offset_sigma" "g_m3/g_m1 [format %.2f $ratio], sigma [format %.2f $sigma] mV"
        }
        if {$ok && $sys < 1.0} break
        if {$ok} { set last $s }
        set wm [expr {$wm + 1}]
        if {$wm > 60} {
            if {[info exists last]} { set s $last; break }
            infeasible "headroom" "the mirror load cannot leave M1 in saturation"
        }
        foreach name {M3 M4} { dict set s $name [fet $wm $lm 1 2] }
        dict set s MDL [dummy [dict get $s M3]]
    }

    # battery bypass well above the gate of MN
    set tt_op [predict::op $tt $s $spec]
    dict set s CF [mim $tt [expr {8 * [dict get $tt_op devices MN cgg]}]]

    # Miller capacitor for GBW at the slow corner, zero on the second pole
    set gbw_target [expr {[dict get [spec::row $limits gbw] min] * 1e6 * [dict get $c gbw_margin]}]
    set slow_op [predict::op [dict get $tabs $slow] $s $spec]
    set cc [expr {[dict get $slow_op devices M1 gm] / (2 * $pi * $gbw_target)}]
    set gm2 [expr {[dict get $tt_op devices MP gm] + [dict get $tt_op devices MN gm]}]
    for {set round 0} {$round < 4} {incr round} {
        dict set s CC [mim $tt $cc]
        dict set s RZ [resistor $tt sky130_fd_pr__res_xhigh_po_1p41 [expr {(1 + [dict get $spec cload] / $cc) / $gm2}]]
        set slow_tab [dict get $tabs $slow]
        set gbw [dict get [predict::loop $slow_tab $s $spec [predict::op $slow_tab $s $spec]] gbw_hz]
        set cc [expr {$cc * $gbw / $gbw_target}]
    }
    for {set round 0} {$round < 30} {incr round} {
        dict set s CC [mim $tt $cc]
        dict set s RZ [resistor $tt sky130_fd_pr__res_xhigh_po_1p41 [expr {(1 + [dict get $spec cload] / $cc) / $gm2}]]
        set figures [all_corners $tabs $s $spec {}]
        set pm [worst $figures pm_deg]
        set gbw [dict get $figures $slow gbw_mhz]
        if {$pm >= [dict get $c pm_target]} break
        if {$gbw < [dict get [spec::row $limits gbw] min]} break
        set cc [expr {$cc * 1.1}]
    }
    if {$pm < [dict get $c pm_target]} {
        infeasible "phase_margin" "predicted [format %.1f $pm] deg after raising C_C to [format %.2f [expr {$cc * 1e12}]] pF"
    }
    if {$gbw < [dict get [spec::row $limits gbw] min]} {
        infeasible "gbw" "predicted [format %.2f $gbw] MHz at $slow once the phase margin is met"
    }

    # rows that the sizing did not steer
    check_rows $figures $limits

    # range_high with MP at half width, the planted fault's case
    set half $s
    dict set half MP w [expr {[dict get $s MP w] / 2.0}]
    foreach {name tab} $tabs {
        set rows [predict::range_rows $tab $half $spec]
        dict set figures $name mp_half_high_vs_mid_db [dict get $rows high_vs_mid_db]
    }
    return [dict create sizes $s figures $figures choices $c]
}

# one finger of the row it ends, at each end
proc sizing::dummy {fet} {
    set wf [expr {double([dict get $fet w]) / [dict get $fet units] / [dict get $fet nf]}]
    return [dict create w [expr {2 * $wf}] l [dict get $fet l] nf 1 units 2]
}

proc sizing::replica {sizesVar k} {
    upvar $sizesVar s
    foreach {main copy} {MP MPR MN MNR} {
        set m [dict get $s $main]
        set nf [expr {[dict get $m nf] / $k}]
        dict set s $copy [dict create w [expr {double([dict get $m w]) / $k}] l [dict get $m l] nf $nf units 1]
    }
}

proc sizing::worst_range {tabs sizes spec key} {
    set worst 1e9
    foreach {name tab} $tabs {
        if {[catch {predict::range_rows $tab $sizes $spec} f]} { return -99.0 }
        set worst [expr {min($worst, [dict get $f $key])}]
    }
    return $worst
}

proc sizing::battery_low {tabs sizes spec} {
    set low 1e9
    foreach {name tab} $tabs {
        set low [expr {min($low, [predict::battery $tab $sizes $spec])}]
    }
    return $low
}

# the corner with the lowest pair transconductance density
proc sizing::slow_corner {tabs {l 2}} {
    set best ""
    foreach {name tab} $tabs {
        set g [dict get [tables::at_id $tab nfet $l 1e-6 0.3 0.2] gm]
        if {$best eq "" || $g < $best} { set best $g; set slow $name }
    }
    return $slow
}

proc sizing::check_rows {figures limits} {
    foreach {row key} {dc_gain gain_db gbw gbw_mhz phase_margin pm_deg supply_current idd_ua
                       range_low low_vs_mid_db range_high high_vs_mid_db offset_sigma vos_sigma_mv} {
        set spec [spec::row $limits $row]
        dict for {corner f} $figures {
            set v [dict get $f $key]
            if {$key eq "vos_sigma_mv"} { set v [expr {$v}] }
            if {[dict exists $spec min] && $v < [dict get $spec min]} {
                infeasible $row "predicted [format %.5g $v] at $corner, limit [dict get $spec min]"
            }
            if {[dict exists $spec max] && $v > [dict get $spec max]} {
                infeasible $row "predicted [format %.5g $v] at $corner, limit [dict get $spec max]"
            }
        }
    }
}

proc sizing::infeasible {row message} {
    return -code error -errorcode [list KILNSIZE INFEASIBLE $row] "infeasible: row $row cannot be met: $message"
}
