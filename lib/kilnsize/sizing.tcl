# ------------------------------------------------------------------
# sizing.tcl   device sizes from the specification
# ------------------------------------------------------------------

namespace eval sizing {
    variable pi [expr {acos(-1)}]

    # Margins, densities and ratios that the specification leaves open.
    # Every current and length of the amplifier follows from these and
    # from the specification.
    variable choices {
        gbw_margin      1.2
        gbw_band        0.1
        pm_margin       5
        pm_step         1
        gain_margin     3
        range_margin    1.0
        drive_margin    2
        vf_min          0.1
        vf_cross_min    0.02
        headroom_min    0.1
        tail_overdrive  0.1
        inversion       0.8
        gmid_bias       10
        gmid_source     5
        cc_ratio        4
        mirror_pole     4
        load_fraction   0.5
        copy_error      0.05
        sigma_target    1.6e-3
        gm3_gm1_max     0.6
        replica_ratio   0.6
        if_ratio        0.8
        cf_ratio        8
        servo_pm        60
        cs_units_max    6
        cs_side         30
        finger_out      10.0
        min_length      0.5
        mirror_length   1
        source_length   4
        passes          40
        pm_stretch      3
        slew_margin     1.2
        noise_margin    0.9
        reject_margin   2
        binding_room    0.05
    }
    # gbw_margin      f0 is the GBW row plus 20 % at the slow corner
    # gbw_band        GBW at the slow corner may lie this far above f0
    # pm_margin       deg above the phase-margin row at every corner
    # pm_step         deg above the target that a raised sigma aims at
    # gain_margin     dB above the DC-gain row at every corner
    # range_margin    dB above each range row
    # drive_margin    largest output current against the load's at the range ends
    # vf_min          battery floor at the locked corners (V)
    # vf_cross_min    battery floor at the named crossings (V)
    # headroom_min    V_DS - V_DSsat left to the tail and the pair (V)
    # tail_overdrive  overdrive of the tail diode (V)
    # inversion       the pair's gm/ID against its weak-inversion plateau
    #                 at the slow corner
    # gmid_bias       bias devices, moderate inversion (1/V)
    # gmid_source     battery current sources, strong inversion, where a
    #                 V_T error gives the least current error (1/V)
    # cc_ratio        C_C against the node-X capacitance, for the pole split
    # mirror_pole     mirror pole against the fastest corner's GBW, as far
    #                 as the mirror widens for its systematic offset
    # load_fraction   battery sources' g_ds against that of M2 and M4
    # copy_error      current error of a mirror copy from its V_DS
    # sigma_target    offset sigma, below the row for a 40-sample spread (V)
    # gm3_gm1_max     mirror against pair transconductance, for offset
    # replica_ratio   replica current I_Q/k against I_BIAS
    # if_ratio        largest battery current as a fraction of I_BIAS
    # cf_ratio        C_F against the gate capacitance of MN
    # servo_pm        phase margin of the servo loop (deg)
    # cs_units_max    servo capacitor units at most
    # cs_side         side of a MIM unit (um)
    # finger_out      finger width of the output devices (um)
    # min_length      shortest table length used; the kit's 0.15 um pfet
    #                 has an odd threshold, and below 0.26 um the kit's
    #                 device generator alternates the gate contacts of a
    #                 multi-finger device, which the layout does not take
    # mirror_length   shortest mirror length, for its offset (um)
    # source_length   longest length of the battery sources; the gates of
    #                 MFX and MFD set the servo's pole on fd, and at 8 um the
    #                 servo loop kept 36 deg with six capacitor units
    # passes          pass limit of the sizing loop
    # pm_stretch      deg above the stretch phase-margin row at every corner
    # slew_margin     slew target against the slew rows
    # noise_margin    noise target against the noise row
    # reject_margin   dB above the PSRR and CMRR rows
    # binding_room    least margin of a binding row, against its limit,
    #                 that a stretch target may leave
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

# Resistors are xhigh_po, 2 kOhm per square. The kit's Magic device
# generator draws the body of one l + 2 l_delta long, with l_delta -0.08 um
# (sky130A.tcl under libs.tech/magic, sky130_fd_pr__res_xhigh_po_*_draw),
# and the kit's Magic rules want 0.35 um of body in every direction
# (sky130A.tech, "width uhrpoly 350", rule P+ poly.1a). The generator's own
# lmin of 0.50 um leaves a 0.34 um body, which that rule refuses at each of
# the five widths, so the shortest resistor is 0.35 + 0.16 um.
namespace eval sizing {
    variable resistor_min_length 0.51
    # R_Z takes the narrowest of these widths whose length for its value
    # is drawable, and the widest at the shortest length below that
    variable rz_models {sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85
                        sky130_fd_pr__res_xhigh_po_5p73}
}

proc sizing::resistor {tab model r} {
    variable resistor_min_length
    lassign [dict get $tab passives $model] per_um ends
    set l [round_to [expr {double($r - $ends) / $per_um}] 0.05]
    if {$l < $resistor_min_length} { set l $resistor_min_length }
    return [dict create model $model l $l units 1]
}

# R_Z for a resistance r: a small value takes a wider resistor rather than
# a body shorter than the rules allow
proc sizing::rz {tab r} {
    variable rz_models
    variable resistor_min_length
    foreach model $rz_models {
        lassign [dict get $tab passives $model] per_um ends
        if {double($r - $ends) / $per_um >= $resistor_min_length - 1e-9} { break }
    }
    return [resistor $tab $model $r]
}

# ==================================================================
# Picks
# ==================================================================

# figures at every corner, with the stretch figures that 'stretch' names
# (all of them when it is 'all')
proc sizing::all_corners {tabs sizes spec {stretch all}} {
    if {$stretch eq "all"} { set stretch {psrr cmrr noise slew} }
    set result {}
    foreach {name tab} $tabs {
        dict set result $name [predict::figures $tab $sizes $spec "" 1 $stretch]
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

# the corner with the lowest pair transconductance density
proc sizing::slow_corner {tabs {l 2}} {
    set best ""
    foreach {name tab} $tabs {
        set g [dict get [tables::at_id $tab nfet $l 1e-6 0.3 0.2] gm]
        if {$best eq "" || $g < $best} { set best $g; set slow $name }
    }
    return $slow
}

# table lengths from the shortest one used
proc sizing::lengths {tabs c {floor 0}} {
    set first [lindex [dict values $tabs] 0]
    set floor [expr {max($floor, [dict get $c min_length])}]
    return [lmap l [dict get $first lengths] { expr {$l >= $floor - 1e-9 ? $l : [continue]} }]
}

# ==================================================================
# Output-stage density
# ==================================================================

# Current per um of MN that leaves the battery vf at one corner, MP
# carrying the same current on ratio times the width. The fits are
# renewed at each new density until it settles.
proc sizing::stage_density {tab vdd vf ratio l {density 1e-6}} {
    set vo [expr {$vdd / 2.0}]
    for {set i 0} {$i < 40} {incr i} {
        set n [predict::fit [tables::at_id $tab nfet $l $density $vo 0]]
        set p [predict::fit [tables::at_id $tab pfet $l [expr {$density / $ratio}] $vo 0]]
        # per um of MN, with MP's beta on ratio um
        dict set p beta [expr {[dict get $p beta] * $ratio}]
        set next [dict get [predict::square_law $vdd $vf $n $p] iq]
        if {abs($next / $density - 1) < 1e-4} { return $next }
        set density $next
    }
    error "sizing: the output-stage density at V_F [format %.3f $vf] V did not settle"
}

# ==================================================================
# Sizing
# ==================================================================

# Sizes for the binding rows and for every stretch row that leaves each
# binding row its binding_room. A stretch target that stops the loop or
# takes that room is dropped, in the order of stretch_order, and the
# amplifier is sized again without it; the report says which and why.
proc sizing::size {tabs spec limits {overrides {}} {crossings {}}} {
    variable choices
    set c [dict merge $choices $overrides]
    set active [stretch_targets $limits $c]
    set dropped {}
    while 1 {
        set failed [catch {size_once $tabs $spec $limits $c $crossings $active} result options]
        if {!$failed} {
            set short [binding_short [dict get $result figures] $limits $c [dict keys $tabs]]
            if {$short eq ""} break
            set reason "it leaves $short"
        } elseif {[lrange [dict get $options -errorcode] 0 1] eq {KILNSIZE INFEASIBLE}
                  || [lrange [dict get $options -errorcode] 0 1] eq {KILNSIZE CONVERGE}} {
            if {[dict size $active] == 0} { return -options $options $result }
            set reason "the sizing stops with it ($result)"
        } else {
            return -options $options $result
        }
        if {[dict size $active] == 0} break
        set name [lindex [stretch_order $active] 0]
        dict set dropped $name $reason
        dict unset active $name
    }
    dict set result stretch [stretch_report $result $limits $active $dropped]
    return $result
}

# stretch targets of the limits, row -> target in the figure's unit
proc sizing::stretch_targets {limits c} {
    set targets {}
    foreach row [dict get $limits spec] {
        if {![dict exists $row stretch] || [dict get $row stretch] ne "true"} { continue }
        set name [dict get $row name]
        switch -- [dict get $row figure] {
            ol.pm_deg      { dict set targets $name [expr {[dict get $row min] + [dict get $c pm_stretch]}] }
            psrr.psrr_db   { dict set targets $name [expr {[dict get $row min] + [dict get $c reject_margin]}] }
            cmrr.cmrr_db   { dict set targets $name [expr {[dict get $row min] + [dict get $c reject_margin]}] }
            noise.en_nv    { dict set targets $name [expr {[dict get $row max] * [dict get $c noise_margin]}] }
            slew.rise_v_us - slew.fall_v_us {
                dict set targets $name [expr {[dict get $row min] * [dict get $c slew_margin]}]
            }
        }
    }
    return $targets
}

# the stretch figures that the active targets need in the loop
proc sizing::stretch_figures {active} {
    set needed slew
    foreach {row figure} {psrr_1k psrr cmrr_1k cmrr noise_1m noise} {
        if {[dict exists $active $row]} { lappend needed $figure }
    }
    return $needed
}

# The costliest target goes first: noise in tail current and C_C, phase
# margin in output-stage current, the rejections in mirror width and phase
proc sizing::stretch_order {active} {
    set order {}
    foreach figure {noise_1m phase_margin_70 cmrr_1k psrr_1k slew_rise slew_fall} {
        if {[dict exists $active $figure]} { lappend order $figure }
    }
    foreach name [dict keys $active] {
        if {$name ni $order} { lappend order $name }
    }
    return $order
}

# The first binding row whose predicted margin at any corner is below
# binding_room of its limit, as words, or empty
proc sizing::binding_short {figures limits c corners} {
    foreach {row key} {dc_gain gain_db gbw gbw_mhz phase_margin pm_deg supply_current idd_ua
                       range_low low_vs_mid_db range_high high_vs_mid_db offset_sigma vos_sigma_mv} {
        set spec [spec::row $limits $row]
        dict for {corner f} $figures {
            if {$corner ni $corners} { continue }
            if {![dict exists $f $key]} { error "sizing: no predicted $key at $corner for row $row" }
            set v [dict get $f $key]
            foreach {bound sense} {min 1 max -1} {
                if {![dict exists $spec $bound]} { continue }
                set limit [dict get $spec $bound]
                set room [expr {$sense * (double($v) - $limit) / abs(double($limit))}]
                if {$room < [dict get $c binding_room]} {
                    return [format "%s at %s with %.2f %% of margin (%.4g against %g)" \
                        $row $corner [expr {100 * $room}] $v $limit]
                }
            }
        }
    }
    return ""
}

# Each stretch row with its target, worst predicted figure and outcome
proc sizing::stretch_report {result limits active dropped} {
    set figures [dict get $result figures]
    set locked [dict keys [dict get $result state corners]]
    set report {}
    foreach row [dict get $limits spec] {
        if {![dict exists $row stretch] || [dict get $row stretch] ne "true"} { continue }
        set name [dict get $row name]
        set key [lindex [split [dict get $row figure] .] 1]
        set sense [expr {[dict exists $row min] ? "min" : "max"}]
        set limit [dict get $row $sense]
        set entry [dict create limit $limit sense $sense]
        set values {}
        foreach corner $locked {
            if {[dict exists $figures $corner $key]} { lappend values [dict get $figures $corner $key] }
        }
        if {[llength $values] == 0} {
            dict set entry outcome "not predicted"
            dict set report $name $entry
            continue
        }
        set worst [expr {$sense eq "min" ? [tcl::mathfunc::min {*}$values] : [tcl::mathfunc::max {*}$values]}]
        dict set entry predicted $worst
        set met [expr {$sense eq "min" ? $worst >= $limit : $worst <= $limit}]
        if {[dict exists $dropped $name]} {
            dict set entry outcome "[expr {$met ? "met" : "missed"}], not sized for: [dict get $dropped $name]"
        } elseif {[dict exists $active $name]} {
            dict set entry target [dict get $active $name]
            set reached [expr {$sense eq "min" ? $worst >= [dict get $active $name] : $worst <= [dict get $active $name]}]
            if {$reached} {
                dict set entry outcome "met"
            } elseif {$met} {
                dict set entry outcome "met, short of its target"
            } else {
                set why [expr {[dict exists $result state stuck $name] ? [dict get $result state stuck $name] : "the loop ended short of it"}]
                dict set entry outcome "missed: $why"
            }
        } else {
            dict set entry outcome [expr {$met ? "met" : "missed"}]
        }
        dict set report $name $entry
    }
    return $report
}

proc sizing::size_once {tabs spec limits c crossings active} {
    variable pi
    foreach row {dc_gain gbw phase_margin range_low range_high} {
        set limit($row) [dict get [spec::row $limits $row] min]
    }
    set pm_target [expr {$limit(phase_margin) + [dict get $c pm_margin]}]
    if {[dict exists $active phase_margin_70]} {
        set pm_target [expr {max($pm_target, [dict get $active phase_margin_70])}]
    }
    set slew 0
    foreach row {slew_rise slew_fall} {
        if {[dict exists $active $row]} { set slew [expr {max($slew, [dict get $active $row] * 1e6)}] }
    }
    set state [dict create \
        f0 [expr {$limit(gbw) * 1e6 * [dict get $c gbw_margin]}] \
        pm_target $pm_target \
        gain_target [expr {$limit(dc_gain) + [dict get $c gain_margin]}] \
        range_target [expr {max($limit(range_low), $limit(range_high)) + [dict get $c range_margin]}] \
        supply_max [dict get [spec::row $limits supply_current] max] \
        slew $slew \
        stretch $active stuck {} corners [dict map {k v} $tabs { list }] \
        slow [slow_corner $tabs] \
        l_pair [lindex [lengths $tabs $c] 0] \
        l_mirror [lindex [lengths $tabs $c [dict get $c mirror_length]] 0] \
        l_out [lindex [lengths $tabs $c] 0] \
        sigma [expr {tan($pm_target * $pi / 180)}] \
        cc 0.0 \
        v_tail [expr {[dict get $spec vload] / 4.0}] \
        gbw_scale 1.0 wn_scale 1.0 wp_scale 1.0 iq_floor 0.0 area_scale 1.0 driver phase_margin \
        balance 1.0]
    dict set state sigma_start [dict get $state sigma]
    dict set state cc_noise [noise_cc $tabs $limits $c [dict get $state f0]]

    # C_C starts at the noise row's or a quarter of C_L, whichever is more,
    # and the loop sets it from the node-X capacitance
    dict set state cc [expr {max([dict get $state cc_noise], [dict get $spec cload] / 4.0)}]

    # One loop: each pass sizes the whole amplifier from the state,
    # predicts it at every corner and corrects the state.
    set converged 0
    for {set pass 1} {$pass <= [dict get $c passes]} {incr pass} {
        dict set state pass $pass
        if {![dict exists $state stage_l] || [dict get $state stage_l] != [dict get $state l_out]} {
            dict set state stage [output_densities $tabs $crossings $spec $c [dict get $state l_out]]
            dict set state stage_l [dict get $state l_out]
        }
        lassign [build $tabs $crossings $spec $c $state] s currents
        set figures [all_corners $tabs $s $spec [stretch_figures $active]]
        lassign [correct $tabs $s $spec $c $state $figures $currents] state converged
        if {$converged} break
    }
    if {!$converged} {
        return -code error -errorcode {KILNSIZE CONVERGE} "sizing: the loop did not converge in [dict get $c passes] passes\
            (sigma [format %.3g [dict get $state sigma]], worst phase margin\
            [format %.1f [worst $figures pm_deg]] deg against [dict get $state pm_target])"
    }
    dict set state passes $pass

    # servo capacitor, in whole units, for the servo loop's phase margin
    set tt [lindex $tabs 1]
    set unit [mim $tt 1.8e-12 [dict get $c cs_side]]
    for {set units 1} {$units <= [dict get $c cs_units_max]} {incr units} {
        dict set unit units $units
        dict set s CS $unit
        set servo_pm 1e9
        foreach {name tab} [dict merge $tabs $crossings] {
            set op [predict::op $tab $s $spec]
            set servo_pm [expr {min($servo_pm, [dict get [predict::servo $tab $s $spec $op] pm_deg])}]
        }
        if {$servo_pm >= [dict get $c servo_pm]} break
    }
    if {$servo_pm < [dict get $c servo_pm]} {
        infeasible "servo" "the servo loop reaches [format %.1f $servo_pm] deg with [dict get $c cs_units_max] capacitor units"
    }

    # figures of the sized amplifier; the named crossings have no rows
    set figures [all_corners $tabs $s $spec]
    check_rows $figures $limits
    foreach {name tab} $crossings {
        dict set figures $name [predict::figures $tab $s $spec "" 0]
    }
    dict for {name f} $figures {
        dict set figures $name sigma_chosen [dict get $state sigma]
        dict set figures $name sizing_passes [dict get $state passes]
    }

    # range_high with MP at half width, the planted fault's case
    set half $s
    dict set half MP w [expr {[dict get $s MP w] / 2.0}]
    foreach {name tab} $tabs {
        set rows [predict::range_rows $tab $half $spec]
        dict set figures $name mp_half_high_vs_mid_db [dict get $rows high_vs_mid_db]
    }
    return [dict create sizes $s figures $figures choices $c state $state]
}

# ==================================================================
# One pass
# ==================================================================

proc sizing::build {tabs crossings spec c state} {
    variable pi
    set tt [lindex $tabs 1]
    set slow [dict get $state slow]
    set vdd [dict get $spec vdd]
    set ib [dict get $spec ibias]
    set s {}

    # Bias and tail length: the tail copies its diode from the diode's own
    # V_GS down to the tail node, the largest V_DS step of any mirror here.
    set lb [copy_length $tabs $c [dict get $state v_tail]]
    set wb [width_at_gmid $tt nfet $lb [dict get $c gmid_bias] $ib]
    set wpb [width_at_gmid $tt pfet $lb [dict get $c gmid_bias] $ib]
    dict set s MB   [fet $wb $lb]
    dict set s MBN  [fet $wb $lb]
    dict set s MPB  [fet $wpb $lb]
    dict set s MPD5 [fet $wpb $lb]

    # tail diode at tail_overdrive or less at every corner
    set wd $wb
    while 1 {
        set ok 1
        foreach {name tab} $tabs {
            set p [tables::at_id $tab nfet $lb [expr {$ib / $wd}] 0.6 0]
            if {[dict get $p vgs] - [dict get $p vth] > [dict get $c tail_overdrive]} { set ok 0 }
        }
        if {$ok} break
        set wd [expr {$wd * 1.25}]
        if {$wd > 100 * $wb} {
            infeasible "headroom" "the tail diode cannot reach [dict get $c tail_overdrive] V of overdrive"
        }
    }
    dict set s MD5 [fet $wd $lb]

    # Input stage. C_C comes from the last pass (pole split or noise),
    # g_m1 from C_C for GBW at the slow corner, and the pair runs at the
    # gm/ID of weak inversion, or lower where the slew row asks for it.
    set lp [dict get $state l_pair]
    set gmid [pair_gmid $tabs $c $spec $state $lb [expr {$ib / [dict get $s MD5 w]}]]
    set gm1 [expr {2 * $pi * [dict get $state f0] * [dict get $state cc] * [dict get $state gbw_scale]}]
    set id1 [expr {$gm1 / $gmid}]

    # The pair's gate area for its share of the offset target, by width so
    # that the pair stays fast. It is longer only where its source would
    # leave the V_SB axis of the tables.
    set area [expr {2 * pow([dict get $predict::avt nfet] / (0.8 * [dict get $c sigma_target]), 2) * [dict get $state area_scale]}]
    while 1 {
        set p [tables::at_gmid [dict get $tabs $slow] nfet $lp $gmid 0.5 0.2]
        set w1 [expr {$id1 / [dict get $p id]}]
        set next [next_length [lengths $tabs $c] $lp]
        if {[tail_inside $tabs $spec $lp [dict get $p id]] || $next eq ""} break
        set lp $next
    }
    set w1 [expr {max($w1, $area / $lp)}]
    foreach name {M1 M2} { dict set s $name [fet $w1 $lp 1 2] }
    dict set s MDP [dummy [dict get $s M1]]

    # tail by whole fingers of its diode
    set nf5 [expr {max(1, round(2 * $id1 / $ib * [dict get $s MD5 nf]))}]
    set wf5 [expr {double([dict get $s MD5 w]) / [dict get $s MD5 nf]}]
    dict set s M5 [dict create w [expr {$wf5 * $nf5}] l $lb nf $nf5 units 1]

    # Output stage. The densities hold the battery floor at every corner
    # and crossing by the square law, with MP and MN at equal fitted beta,
    # and the current gives g_m2 for f2 = sigma f0 at every corner.
    set lo [dict get $state l_out]
    lassign [dict get $state stage] density ratio
    lassign [quiescent $tabs $spec $c $state $density $ratio $lo] iq iq_sigma

    # replica ratio for a replica current near replica_ratio I_BIAS, so the
    # servo loop keeps its speed whatever I_Q is
    set k [expr {max(1, round($iq / ([dict get $c replica_ratio] * $ib)))}]
    dict set s MN [fet [expr {$iq / $density * [dict get $state wn_scale]}] $lo $k 1 [dict get $c finger_out]]
    dict set s MP [fet [expr {$iq / $density * $ratio * [dict get $state wp_scale]}] $lo $k 1 [dict get $c finger_out]]
    replica s $k

    # replica currents I_Q/k from the bias
    set iqk [expr {$iq / $k}]
    dict set s MQR [fet [expr {$wpb * $iqk / $ib}] $lb]
    dict set s MSK [fet [expr {$wb * $iqk / $ib}] $lb]

    # mirror load, longer where its offset needs it at this pair
    set lm [dict get $state l_mirror]
    while {[catch {mirror_width $tabs $spec $c $state $id1 $lp [dict get $s M1 w] $lm $density $ratio $lo} mirror]} {
        set lm [next_length [lengths $tabs $c] $lm]
        if {$lm eq ""} { error $mirror $::errorInfo $::errorCode }
    }
    lassign $mirror wm mirror_limited
    foreach name {M3 M4} { dict set s $name [fet $wm $lm 1 2] }
    dict set s MDL [dummy [dict get $s M3]]

    # Battery sources at moderate inversion for the largest I_F, long
    # enough that their g_ds loads X and Y less than M2 and M4 do.
    # Each pair of them (MFX and MFD, MFY and MFC) puts a current error on X
    # or Y that the pair reads as (g_m/g_m1) sqrt(2) A_VT/sqrt(WL), and that
    # error takes a quarter of the offset target at most, by length.
    set ifmax [expr {[dict get $c if_ratio] * $ib}]
    foreach {type names} {pfet {MFX MFXR MFD} nfet {MFY MFYR MFC}} {
        set lf [expr {min([battery_length $tabs $c $type $ifmax $id1 $lp [dict get $s M1 w] $lm [dict get $s M3 w]],
            [dict get $c source_length])}]
        set share [expr {[dict get $c gmid_source] * $ifmax / $gm1 * sqrt(2) * [dict get $predict::avt $type] \
            / (0.25 * [dict get $c sigma_target])}]
        while 1 {
            set wf [width_at_gmid $tt $type $lf [dict get $c gmid_source] $ifmax]
            set next [next_length [lengths $tabs $c] $lf]
            if {$next ne "" && $next > [dict get $c source_length]} { set next "" }
            if {$wf * $lf >= $share * $share * [dict get $state area_scale] || $next eq ""} break
            set lf $next
        }
        foreach name $names { dict set s $name [fet $wf $lf] }
    }

    # battery resistor for the largest V_F at I_F max, bypass on MN's gate
    set vf_high 0
    foreach {name tab} [dict merge $tabs $crossings] {
        set vf_high [expr {max($vf_high, [predict::battery $tab $s $spec])}]
    }
    dict set s RF [resistor $tt sky130_fd_pr__res_xhigh_po_0p35 [expr {$vf_high / $ifmax}]]
    dict set s RFR [dict get $s RF]
    set mn [tables::at_id $tt nfet $lo $density [expr {$vdd / 2}] 0]
    dict set s CF [mim $tt [expr {[dict get $c cf_ratio] * [dict get $mn cgg] * [dict get $s MN w]}]]
    dict set s CS [mim $tt 1.8e-12 [dict get $c cs_side]]

    # Miller capacitor, and R_Z with its zero on f2 at tt
    dict set s CC [mim $tt [dict get $state cc]]
    lassign [second_pole $tt $s $spec] f2 gm2
    set cc [predict::capacitance $tt $s CC]
    dict set s RZ [rz $tt [expr {1.0 / $gm2 + 1.0 / (2 * $pi * $f2 * $cc)}]]

    # MFC sits below fd, one V_SG of MFD under the supply, which at the
    # low-supply crossing left it 49 mV out of saturation; the pfet sources
    # widen together until it keeps the battery floor of headroom everywhere
    for {set i 0} {$i < 12} {incr i} {
        set least 1e9
        foreach {name tab} [dict merge $tabs $crossings] {
            if {[catch {predict::op $tab $s $spec} op]} { set least -1; break }
            set least [expr {min($least, [dict get $op vds MFC] - [dict get $op devices MFC vdsat])}]
        }
        if {$least >= [dict get $c vf_cross_min]} break
        foreach name {MFX MFXR MFD} {
            dict set s $name [fet [expr {[dict get $s $name w] * 1.2}] [dict get $s $name l]]
        }
    }
    return [list $s [dict create iq $iq iq_sigma $iq_sigma mirror_limited $mirror_limited]]
}

# Current per um of MP and MN, which start at equal width, the narrowest
# that holds the battery floor at every corner and crossing. Each is
# widened later only as far as its end of the output range needs, so the
# node-X capacitance stays the least that the rows allow.
proc sizing::output_densities {tabs crossings spec c lo} {
    return [list [battery_density $tabs $crossings $spec $c $lo 1.0] 1.0]
}

proc sizing::battery_density {tabs crossings spec c lo ratio} {
    set density 1e9
    dict for {name tab} [dict merge $tabs $crossings] {
        set floor [dict get $c [expr {[dict exists $crossings $name] ? "vf_cross_min" : "vf_min"}]]
        if {[catch {stage_density $tab [predict::supply $tab $spec] $floor $ratio $lo} d]} {
            infeasible "range_low" "the output stage cannot hold the battery floor at $name: $d"
        }
        set density [expr {min($density, $d)}]
    }
    return $density
}

# Quiescent current for g_m2 = g_mp + g_mn that puts f2 at sigma times
# the GBW of each corner, and the current that the loop asks for, which
# the DC gain may hold higher. The node-X capacitance grows with the
# current, so the two settle together; past the output devices' own speed
# they never do, and the current that comes out is then above any supply.
proc sizing::quiescent {tabs spec c state density ratio lo} {
    variable pi
    set vo [expr {[dict get $spec vdd] / 2}]
    set cl [dict get $spec cload]
    set cc [dict get $state cc]
    set wn [expr {[dict get $state wn_scale] / $density}]
    set wp [expr {[dict get $state wp_scale] * $ratio / $density}]
    set iq 10e-6
    for {set i 0} {$i < 12} {incr i} {
        set need 0
        dict for {name tab} $tabs {
            set n [tables::at_id $tab nfet $lo $density $vo 0]
            set p [tables::at_id $tab pfet $lo [expr {$density / $ratio}] $vo 0]
            set gmid [expr {([dict get $n gm] + [dict get $p gm]) / $density}]
            set c1 [expr {$iq * ($wn * [dict get $n cgg] + $wp * [dict get $p cgg]) / $density * $density + $predict::cx_wiring}]
            set c2 [expr {$cl + $iq * ($wn * [dict get $n cgd] + $wp * [dict get $p cgd])}]
            set f2 [expr {[dict get $state sigma] * [dict get $state f0] * [pair_ratio $tabs $state $name]}]
            set gm2 [expr {2 * $pi * $f2 * ($c1 * $c2 + $cc * ($c1 + $c2)) / $cc}]
            set need [expr {max($need, $gm2 / $gmid)}]
        }
        if {$need > 1e-6 * [dict get $state supply_max]} {
            infeasible phase_margin "f2 at sigma [format %.3g [dict get $state sigma]] times the GBW\
                needs more than the supply row's [dict get $state supply_max] uA in the output stage"
        }
        if {abs($need / $iq - 1) < 1e-3} break
        set iq $need
    }
    return [list [expr {max($need, [dict get $state iq_floor])}] $need]
}

# GBW of a corner against the slow corner's, from the pair's transconductance
proc sizing::pair_ratio {tabs state name} {
    set lp [dict get $state l_pair]
    set slow [dict get [tables::at_id [dict get $tabs [dict get $state slow]] nfet $lp 1e-7 0.5 0.2] gm]
    set here [dict get [tables::at_id [dict get $tabs $name] nfet $lp 1e-7 0.5 0.2] gm]
    return [expr {$here / $slow}]
}

# second pole of the sized amplifier at tt from its operating point
proc sizing::second_pole {tab s spec} {
    variable pi
    set op [predict::op $tab $s $spec]
    set d [dict get $op devices]
    set gm2 [expr {[dict get $d MP gm] + [dict get $d MN gm]}]
    set c1 [expr {[dict get $d MP cgg] + [dict get $d MN cgg] + $predict::cx_wiring}]
    set c2 [expr {[dict get $spec cload] + [dict get $d MP cgd] + [dict get $d MN cgd]}]
    set cc [predict::capacitance $tab $s CC]
    return [list [expr {$gm2 * $cc / (2 * $pi * ($c1 * $c2 + $cc * ($c1 + $c2)))}] $gm2]
}

# ==================================================================
# Corrections between passes
# ==================================================================

# The state for the next pass, and whether this pass meets every target
proc sizing::correct {tabs s spec c state figures currents} {
    variable pi
    set tt [lindex $tabs 1]
    set converged 1
    set lengths [lengths $tabs $c]
    set slow [dict get $state slow]
    set op [predict::op [dict get $tabs $slow] $s $spec]
    set d [dict get $op devices]
    dict set state v_tail [dict get $op nodes tail]
    dict set state l_mirror [dict get $s M3 l]
    dict set state l_pair [dict get $s M1 l]

    # Phase margin by sigma, from the single non-dominant pole case. Sigma
    # starts at tan of the target and is only raised: the zero of R_Z
    # cancels f2 at tt alone, so a margin above the target is kept rather
    # than traded for current.
    set pm [worst $figures pm_deg]
    set target [dict get $state pm_target]
    if {$pm < $target} {
        set converged 0
        set goal [expr {$target + [dict get $c pm_step]}]
        set factor [expr {tan($goal * $pi / 180) / tan(min(max($pm, 1.0), 89.0) * $pi / 180)}]
        # where the DC gain holds the current above sigma's, sigma starts
        # from the one that current stands for
        set held [expr {[dict get $currents iq] / [dict get $currents iq_sigma]}]
        dict set state sigma [expr {[dict get $state sigma] * $held * min(1.5, max(1.05, $factor))}]
        dict set state driver phase_margin
    }

    # GBW at the slow corner, from f0 up to gbw_band above it; the band
    # holds the step of one finger of the tail
    set error [expr {[dict get $state f0] / ([dict get $figures $slow gbw_mhz] * 1e6)}]
    if {$error > 1.0 || $error < 1.0 / (1 + [dict get $c gbw_band])} {
        set converged 0
        dict set state gbw_scale [expr {[dict get $state gbw_scale] * $error * (1 + 0.3 * [dict get $c gbw_band])}]
    }

    # C_C against the node-X capacitance
    set c1 [expr {[dict get $d MP cgg] + [dict get $d MN cgg] + $predict::cx_wiring}]
    set cc [expr {max([dict get $c cc_ratio] * $c1, [dict get $state cc_noise])}]
    set settled [expr {abs($cc / [dict get $state cc] - 1) <= 0.05}]
    if {!$settled} {
        set converged 0
        dict set state cc $cc
    }

    # The square law sets the battery floor; where the servo leaves V_F a
    # little under it at a locked corner, both output devices widen.
    if {[worst $figures vf_v] < [dict get $c vf_min]} {
        set converged 0
        foreach scale {wn_scale wp_scale} { dict set state $scale [expr {[dict get $state $scale] * 1.02}] }
    }

    # offset: a larger pair, whose share of the target the area sets
    set vos [worst $figures vos_sigma_mv max]
    if {$vos > 1e3 * [dict get $c sigma_target]} {
        set converged 0
        dict set state area_scale [expr {[dict get $state area_scale] * max(1.1, pow($vos / (1e3 * [dict get $c sigma_target]), 2))}]
        dict set state driver offset_sigma
    }

    # range ends, by wider output devices at the same current
    foreach {key scale} {low_vs_mid_db wn_scale high_vs_mid_db wp_scale} {
        set short [expr {[dict get $state range_target] - [worst $figures $key]}]
        if {$short > 0} {
            set converged 0
            dict set state $scale [expr {[dict get $state $scale] * ($short > 1 ? 1.3 : 1.1)}]
            dict set state driver [expr {$key eq "low_vs_mid_db" ? "range_low" : "range_high"}]
        }
    }

    # largest output currents against the load at the range ends
    set vload [dict get $spec vload]
    set rload [dict get $spec rload]
    set vdd [dict get $spec vdd]
    set margin [dict get $c drive_margin]
    if {[worst $figures iop_max_ua] * 1e-6 < $margin * ($vdd - 0.2 - $vload) / $rload} {
        set converged 0
        dict set state wp_scale [expr {[dict get $state wp_scale] * 1.1}]
    }
    if {[worst $figures ion_max_ua] * 1e-6 < $margin * ($vload - 0.2) / $rload} {
        set converged 0
        dict set state wn_scale [expr {[dict get $state wn_scale] * 1.1}]
    }

    # DC gain: the longer of the pair and mirror where g_ds at X is larger,
    # where the phase that its slower pole costs fits in the margin above
    # the target at every corner, then longer output devices where their
    # own resistance is below R_L, then more output-stage current
    set gain [worst $figures gain_db]
    if {$gain < [dict get $state gain_target]} {
        set converged 0
        lassign [longer_costs $tabs $s $spec $figures $target] pair_fits mirror_fits
        set pair [next_length $lengths [dict get $state l_pair]]
        set mirror [next_length $lengths [dict get $state l_mirror]]
        if {!$pair_fits} { set pair "" }
        if {!$mirror_fits} { set mirror "" }
        set out [next_length $lengths [dict get $state l_out]]
        set rout [expr {1.0 / ([dict get $d MP gds] + [dict get $d MN gds])}]
        if {$pair ne "" && ($mirror eq "" || [dict get $d M2 gds] >= [dict get $d M4 gds])} {
            dict set state l_pair $pair
        } elseif {$mirror ne ""} {
            dict set state l_mirror $mirror
        } elseif {$out ne "" && $rout < [dict get $spec rload]} {
            # the output devices, not the load, set the second stage's gain
            dict set state l_out $out
        } else {
            set short [expr {[dict get $state gain_target] - $gain}]
            set iq [expr {[dict get $d MP id] * pow(10, $short / 20.0) * 1.02}]
            dict set state iq_floor [expr {max([dict get $state iq_floor], $iq)}]
            dict set state driver dc_gain
        }
    }

    # Stretch rows. Noise falls with g_m1, so C_C and the tail rise at the
    # same GBW. The rejections rise as V_SG3 nears V_SGp, which brings the
    # V_DS, and so the g_ds, of M1 and M2 together.
    set stretch [dict get $state stretch]
    dict set state stuck {}
    if {[dict exists $stretch noise_1m]} {
        set en [worst $figures en_nv max]
        if {$en > [dict get $stretch noise_1m]} {
            set converged 0
            # The tail grows with g_m1 as the square of the noise ratio, so
            # a row beyond the supply is dropped without the passes that
            # would only confirm it
            set need [expr {pow($en / [dict get $stretch noise_1m], 2)}]
            set estimate [expr {[worst $figures idd_ua max] + [worst $figures itail_ua max] * ($need - 1)}]
            set in_band [expr {$error <= 1.0 && $error >= 1.0 / (1 + [dict get $c gbw_band])}]
            if {$in_band && $estimate > [dict get $state supply_max]} {
                infeasible noise_1m "g_m1 must rise [format %.2f $need] times, which puts about\
                    [format %.0f $estimate] uA on the supply row's [dict get $state supply_max] uA"
            }
            # only a pass at its GBW tells the noise of its g_m1
            if {$in_band} {
                dict set state cc_noise [expr {max([dict get $state cc_noise], [dict get $state cc]) \
                    * min(1.5, pow($en / [dict get $stretch noise_1m], 2)) * 1.02}]
            }
        }
    }
    set short {}
    foreach {row key} {cmrr_1k cmrr_db psrr_1k psrr_db} {
        if {[dict exists $stretch $row] && [worst $figures $key] < [dict get $stretch $row]} { lappend short $row }
    }
    # A mirror that its bounds stop short of the rows goes back to its own
    # width, because the width it would take buys nothing that a row counts.
    if {[llength $short] && ![dict exists $state given_up]} {
        if {![dict get $currents mirror_limited]} {
            set converged 0
            dict set state balance [expr {[dict get $state balance] * 0.5}]
        } else {
            set converged 0
            set reached {}
            foreach {row key} {cmrr_1k cmrr_db psrr_1k psrr_db} {
                if {$row in $short} { lappend reached "[format %.1f [worst $figures $key]] dB" }
            }
            dict set state given_up "the mirror reached its pole or g_m3/g_m1 bound at pass [dict get $state pass]\
                with [join $reached { and }], so it keeps the width of the offset rule"
            dict set state given_up_rows $short
            dict set state balance 1.0
        }
    }
    if {[dict exists $state given_up]} {
        foreach row [dict get $state given_up_rows] { dict set state stuck $row [dict get $state given_up] }
    }

    # The supply row stops a loop that would buy its margins with current,
    # once C_C has settled (a C_C still on its way can take current back).
    # With a stretch target it stops at once, so that the target is dropped
    # without the passes that would only confirm it.
    set idd [worst $figures idd_ua max]
    if {$idd > [dict get $state supply_max] && ($settled || [dict size $stretch])} {
        infeasible [dict get $state driver] "a pass reaches [format %.1f $pm] deg and [format %.3g $gain] dB\
            with [format %.0f $idd] uA, above the supply row's [dict get $state supply_max] uA"
    }
    return [list $state $converged]
}

# Whether the pair and the mirror can each take the next length: a doubled
# length puts the pair's transit frequency and the mirror pole at a
# quarter, and the phase that this adds at each corner's GBW must fit in
# that corner's margin above the target. The pair lags by atan(f/(3 f_T))
# (its drain takes a third of the channel charge), the mirror by its
# pole-zero doublet, atan(f/f_m) - atan(f/(2 f_m)).
proc sizing::longer_costs {tabs s spec figures target} {
    variable pi
    set pair 1
    set mirror 1
    dict for {name tab} $tabs {
        set d [dict get [predict::op $tab $s $spec] devices]
        set f [expr {[dict get $figures $name gbw_mhz] * 1e6}]
        set room [expr {([dict get $figures $name pm_deg] - $target) * $pi / 180}]
        set ft [expr {[dict get $d M1 gm] / (2 * $pi * [dict get $d M1 cgg])}]
        set cd1 [expr {[dict get $d M3 cgg] + [dict get $d M4 cgg] + [dict get $d M1 cgd]}]
        set fm [expr {[dict get $d M3 gm] / (2 * $pi * $cd1)}]
        set lag_pair [expr {atan($f / (3 * $ft / 4)) - atan($f / (3 * $ft))}]
        set lag_mirror [expr {atan($f / ($fm / 4)) - atan($f / ($fm / 2)) - atan($f / $fm) + atan($f / (2 * $fm))}]
        if {$lag_pair > $room} { set pair 0 }
        if {$lag_mirror > $room} { set mirror 0 }
    }
    return [list $pair $mirror]
}

proc sizing::next_length {lengths l} {
    foreach length $lengths {
        if {$length > $l + 1e-9} { return $length }
    }
    return ""
}

# ==================================================================
# Parts of a pass
# ==================================================================

# Shortest length at which a copy at gmid_bias carries copy_error less
# current at the tail node than its diode does, at every corner
proc sizing::copy_length {tabs c v_tail} {
    foreach l [lengths $tabs $c] {
        set ok 1
        foreach {name tab} $tabs {
            set p [tables::at_gmid $tab nfet $l [dict get $c gmid_bias] 0.6 0]
            set diode [tables::at_id $tab nfet $l [dict get $p id] [dict get $p vgs] 0]
            set copy [tables::lookup $tab nfet $l id [dict get $diode vgs] [expr {max($v_tail, 0.05)}] 0]
            if {1 - $copy / [dict get $diode id] > [dict get $c copy_error]} { set ok 0; break }
        }
        if {$ok} { return $l }
    }
    return [lindex [lengths $tabs $c] end]
}

proc sizing::width_at_gmid {tab type l gmid current} {
    set p [tables::at_gmid $tab $type $l $gmid 0.6 0]
    return [expr {$current / [dict get $p id]}]
}

# gm/ID of the pair at the slow corner: weak inversion, or lower for the
# slew row (I_tail/C_C = 4 pi f0/(gm/ID)). The slew figure is checked
# once against the tail's headroom; where that fails, gm/ID goes back up
# until the tail fits and the slew row is left to be reported as missed.
proc sizing::pair_gmid {tabs c spec state lb density_tail} {
    variable pi
    set plateau [tables::gmid_max [dict get $tabs [dict get $state slow]] nfet [dict get $state l_pair] 0.5 0.2]
    set gmid [expr {[dict get $c inversion] * $plateau}]
    if {[dict get $state slew] > 0} {
        set gmid [expr {min($gmid, 4 * $pi * [dict get $state f0] / [dict get $state slew])}]
    }
    while {![tail_fits $tabs $c $spec $state $lb $gmid $density_tail]} {
        set gmid [expr {$gmid * 1.05}]
        if {$gmid > 0.98 * $plateau} {
            infeasible "headroom" "the tail keeps no [dict get $c headroom_min] V at any gm/ID of the pair"
        }
    }
    return $gmid
}

# M5 keeps headroom_min beyond V_DSsat at every corner with the pair at
# the density of its gm/ID at the slow corner
proc sizing::tail_fits {tabs c spec state lb gmid density_tail} {
    set lp [dict get $state l_pair]
    set p [tables::at_gmid [dict get $tabs [dict get $state slow]] nfet $lp $gmid 0.5 0.2]
    set density [dict get $p id]
    dict for {name tab} $tabs {
        set v_tail [dict get [pair_point $tab $spec $lp $density] tail]
        if {$v_tail <= 0.05} { return 0 }
        set m5 [tables::at_id $tab nfet $lb $density_tail [expr {min($v_tail, [lindex [dict get $tab vsb] end])}] 0]
        if {$v_tail - [dict get $m5 vdsat] < [dict get $c headroom_min]} { return 0 }
    }
    return 1
}

# Mirror width: the narrowest that leaves M1 its headroom at every corner,
# which keeps the mirror pole highest, then wider for the systematic
# offset as far as the mirror pole allows, and whether a bound stopped it
# short. No row limits the systematic offset (the offset row is a sigma),
# and the tool reports it. The same V_SG3 - V_SGp leaves M1 and M2 at
# unequal V_DS, whose unequal g_ds set CMRR and most of PSRR, so those
# rows push the goal down by the state's balance.
proc sizing::mirror_width {tabs spec c state id1 lp w1 lm density ratio lo} {
    set f0 [dict get $state f0]
    set tt [lindex $tabs 1]
    set vdd [dict get $spec vdd]

    # narrowest width for M1's headroom at every corner
    set least 0
    dict for {name tab} $tabs {
        set cvdd [predict::supply $tab $spec]
        set m1 [pair_point $tab $spec $lp [expr {$id1 / $w1}]]
        set top [expr {$cvdd - [dict get $m1 tail] - [dict get $m1 vdsat] - [dict get $c headroom_min]}]
        set floor [expr {$top > 0 ? [tables::lookup $tab pfet $lm id $top $top 0] : 0}]
        if {$floor <= 0} { error "sizing: the mirror leaves M1 no headroom at $name" }
        set least [expr {max($least, $id1 / $floor)}]
    }
    if {![mirror_fits $tabs $spec $c $id1 $lp $w1 $lm $least]} {
        error "sizing: at L = $lm the mirror needs [format %.1f $least] um for M1's headroom,\
            above the width that keeps g_m3/g_m1 and the offset"
    }

    # Systematic offset (V_SG3 - V_SGp)(g_ds2 + g_ds4)/g_m1 at tt with X
    # one V_SG of MP below VDD; the mirror widens towards d1 on X while
    # that is above the offset target, its pole stays mirror_pole above
    # the fastest corner's GBW, and it fits the offset bounds.
    set vsgp [dict get [tables::at_id $tt pfet $lo [expr {$density / $ratio}] [expr {$vdd / 2}] 0] vgs]
    set m1 [pair_point $tt $spec $lp [expr {$id1 / $w1}]]
    set fast 0
    dict for {name tab} $tabs { set fast [expr {max($fast, $f0 * [pair_ratio $tabs $state $name])}] }
    set wm $least
    set limited 1
    set goal [expr {[dict get $c sigma_target] * [dict get $state balance]}]
    while 1 {
        set m3 [tables::at_id $tt pfet $lm [expr {$id1 / $wm}] 1.0 0]
        set m4 [tables::at_id $tt pfet $lm [expr {$id1 / $wm}] $vsgp 0]
        set sys [expr {([dict get $m3 vgs] - $vsgp) * ([dict get $m1 gds] * $w1 + [dict get $m4 gds] * $wm) \
            / ([dict get $m1 gm] * $w1)}]
        if {$sys <= $goal} { set limited 0; break }
        set next [expr {$wm * 1.1}]
        if {[catch {tables::at_id $tt pfet $lm [expr {$id1 / $next}] 1.0 0} wider]} break
        set pole [expr {[dict get $wider gm] / (4 * acos(-1) * [dict get $wider cgg])}]
        if {$pole < [dict get $c mirror_pole] * $fast} break
        if {![mirror_fits $tabs $spec $c $id1 $lp $w1 $lm $next]} break
        set wm $next
    }
    return [list $wm $limited]
}

# g_m3/g_m1 and the offset sigma of pair and mirror within bounds at every corner
proc sizing::mirror_fits {tabs spec c id1 lp w1 lm wm} {
    set pair [expr {sqrt(2) * [dict get $predict::avt nfet] / sqrt($w1 * $lp)}]
    dict for {name tab} $tabs {
        set m1 [pair_point $tab $spec $lp [expr {$id1 / $w1}]]
        if {[catch {tables::at_id $tab pfet $lm [expr {$id1 / $wm}] 1.0 0} m3]} { return 0 }
        set gm_ratio [expr {[dict get $m3 gm] * $wm / ([dict get $m1 gm] * $w1)}]
        set mirror [expr {$gm_ratio * sqrt(2) * [dict get $predict::avt pfet] / sqrt($wm * $lm)}]
        if {$gm_ratio > [dict get $c gm3_gm1_max] || hypot($pair, $mirror) > [dict get $c sigma_target]} {
            return 0
        }
    }
    return 1
}

# pair device per um at a density, with its tail node; {gm vgs vdsat tail}
# are per um of width where scaled
proc sizing::pair_point {tab spec lp density} {
    set top [lindex [dict get $tab vsb] end]
    set v_tail 0.2
    for {set i 0} {$i < 4} {incr i} {
        set p [tables::at_id $tab nfet $lp $density 0.5 [expr {min(max($v_tail, 0), $top)}]]
        set v_tail [expr {[dict get $spec vload] - [dict get $p vgs]}]
    }
    dict set p tail $v_tail
    return $p
}

# whether the pair's source stays inside the V_SB axis of the tables at
# every corner, at a density
proc sizing::tail_inside {tabs spec lp density} {
    dict for {name tab} $tabs {
        if {[dict get [pair_point $tab $spec $lp $density] tail] >= [lindex [dict get $tab vsb] end]} { return 0 }
    }
    return 1
}

# Battery length of one type: g_ds of its source (MFX or MFY) at I_F max
# against that of M2 and M4 together, at every corner, each type taking
# half of load_fraction. The shortest such length keeps the servo's
# mirror pole on fd high.
proc sizing::battery_length {tabs c type ifmax id1 lp w1 lm wm} {
    set tt [lindex $tabs 1]
    set vds [expr {$type eq "pfet" ? 0.9 : 0.6}]
    foreach l [lengths $tabs $c] {
        set ok 1
        set density [dict get [tables::at_gmid $tt $type $l [dict get $c gmid_source] 0.6 0] id]
        dict for {name tab} $tabs {
            set source [tables::at_id $tab $type $l $density $vds 0]
            set load [expr {$ifmax * [dict get $source gds] / $density}]
            set m2 [tables::at_id $tab nfet $lp [expr {$id1 / $w1}] 0.6 0.2]
            set m4 [tables::at_id $tab pfet $lm [expr {$id1 / $wm}] 0.9 0]
            set first [expr {[dict get $m2 gds] * $w1 + [dict get $m4 gds] * $wm}]
            if {$load > 0.5 * [dict get $c load_fraction] * $first} { set ok 0; break }
        }
        if {$ok} { return $l }
    }
    return [lindex [lengths $tabs $c] end]
}

# C_C for the g_m1 that the thermal noise of the pair and mirror needs,
# 2 4kT (2/3)(1 + g_m3/g_m1)/g_m1 below the noise row at the hottest corner
proc sizing::noise_cc {tabs limits c f0} {
    variable pi
    set row ""
    foreach r [dict get $limits spec] {
        if {[dict get $r name] eq "noise_1m" && [dict exists $r max]} { set row $r }
    }
    if {$row eq ""} { return 0 }
    set en [expr {[dict get $row max] * 1e-9}]
    set hot [tcl::mathfunc::max {*}[lmap {name tab} $tabs { dict get $tab corner temp }]]
    set kt4 [expr {4 * 1.380649e-23 * ($hot + 273.15)}]
    set gm1 [expr {2 * $kt4 * 2.0 / 3 * (1 + [dict get $c gm3_gm1_max]) / ($en * $en)}]
    return [expr {$gm1 / (2 * $pi * $f0)}]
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

proc sizing::check_rows {figures limits} {
    foreach {row key} {dc_gain gain_db gbw gbw_mhz phase_margin pm_deg supply_current idd_ua
                       range_low low_vs_mid_db range_high high_vs_mid_db offset_sigma vos_sigma_mv} {
        set spec [spec::row $limits $row]
        dict for {corner f} $figures {
            set v [dict get $f $key]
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
