# ------------------------------------------------------------------
# predict.tcl   operating point and figures from the tables
# ------------------------------------------------------------------

namespace eval predict {
    variable pi [expr {acos(-1)}]
    # mismatch coefficients of the kit, V um (models_global.spice)
    variable avt {nfet 3.356e-3 pfet 5.856e-3}
    # wiring capacitance on X until an extraction is read back (F)
    variable cx_wiring 50e-15
}

# ==================================================================
# Device look-ups, scaled to the drawn width
# ==================================================================

# supply of the table's own corner, which is below the specification's at
# a low-supply crossing
proc predict::supply {tab spec} {
    if {[dict exists $tab corner vdd]} { return [dict get $tab corner vdd] }
    return [dict get $spec vdd]
}

proc predict::size {sizes name key} {
    return [dict get $sizes $name $key]
}

# all small-signal quantities of a device carrying current id
proc predict::at_id {tab name sizes id vds vsb} {
    set type [topology::kind $name]
    set w [size $sizes $name w]
    set l [size $sizes $name l]
    if {$id <= 0} { error "predict: $name carries no current" }
    set point [tables::at_id $tab $type $l [expr {$id / $w}] $vds $vsb]
    return [scale $point $w]
}

proc predict::at_vgs {tab name sizes vgs vds vsb} {
    set type [topology::kind $name]
    set w [size $sizes $name w]
    set l [size $sizes $name l]
    set point [dict create vgs $vgs]
    foreach q $tables::quantities {
        dict set point $q [tables::lookup $tab $type $l $q $vgs $vds $vsb]
    }
    return [scale $point $w]
}

proc predict::scale {point w} {
    foreach q $tables::scaled {
        dict set point $q [expr {[dict get $point $q] * $w}]
    }
    return $point
}

# drain current of a device at its gate and drain voltages
proc predict::current {tab name sizes vgs vds {vsb 0}} {
    set type [topology::kind $name]
    set id [tables::lookup $tab $type [size $sizes $name l] id $vgs $vds $vsb]
    return [expr {$id * [size $sizes $name w]}]
}

# V_GS of a diode-connected device (V_DS = V_GS)
proc predict::diode {tab name sizes id {vsb 0}} {
    set type [topology::kind $name]
    set l [size $sizes $name l]
    set density [expr {$id / [size $sizes $name w]}]
    set vds 0.6
    for {set i 0} {$i < 6} {incr i} {
        set vds [tables::vgs_at_id $tab $type $l $density $vds $vsb]
    }
    return [at_id $tab $name $sizes $id $vds $vsb]
}

# ==================================================================
# Passives
# ==================================================================

proc predict::resistance {tab sizes name} {
    set model [size $sizes $name model]
    set l [size $sizes $name l]
    set passives [dict get $tab passives]
    if {![dict exists $passives $model]} { error "predict: no table entry for $model" }
    lassign [dict get $passives $model] per_um ends
    return [expr {$per_um * $l + $ends}]
}

proc predict::capacitance {tab sizes name} {
    set w [size $sizes $name w]
    set l [size $sizes $name l]
    set units [size $sizes $name units]
    lassign [dict get $tab passives mim] area perimeter
    return [expr {$units * ($area * $w * $l + $perimeter * 2 * ($w + $l))}]
}

# ==================================================================
# Operating point
# ==================================================================

# Output stage with the battery vf, output vo and load current il into OUT.
# The search uses I_D alone, and the full points are looked up once.
proc predict::output_stage {tab sizes vdd vf vo il} {
    set lo [expr {$vf + 0.05}]
    set hi [expr {$vdd - 0.05}]
    set flo [stage_error $tab $sizes $vdd $vf $vo $il $lo]
    set fhi [stage_error $tab $sizes $vdd $vf $vo $il $hi]
    if {$flo > 0 || $fhi < 0} {
        error "predict: output stage cannot hold [format %.2f $vo] V"
    }

    # regula falsi, with the retained end's value halved (Illinois)
    set side 0
    for {set i 0} {$i < 60 && $hi - $lo > 1e-7} {incr i} {
        set vx [expr {($lo * $fhi - $hi * $flo) / ($fhi - $flo)}]
        set f [stage_error $tab $sizes $vdd $vf $vo $il $vx]
        if {$f > 0} {
            set hi $vx
            set fhi $f
            if {$side == 1} { set flo [expr {$flo / 2.0}] }
            set side 1
        } else {
            set lo $vx
            set flo $f
            if {$side == -1} { set fhi [expr {$fhi / 2.0}] }
            set side -1
        }
        if {$f == 0} break
    }
    set pn [at_vgs $tab MN $sizes [expr {$vx - $vf}] $vo 0]
    set pp [at_vgs $tab MP $sizes [expr {$vdd - $vx}] [expr {$vdd - $vo}] 0]
    return [dict create vx $vx vy [expr {$vx - $vf}] mp $pp mn $pn]
}

# current of MN less that of MP and the load, with X at vx
proc predict::stage_error {tab sizes vdd vf vo il vx} {
    set n [tables::lookup $tab nfet [size $sizes MN l] id [expr {$vx - $vf}] $vo 0]
    set p [tables::lookup $tab pfet [size $sizes MP l] id [expr {$vdd - $vx}] [expr {$vdd - $vo}] 0]
    return [expr {$n * [size $sizes MN w] - $p * [size $sizes MP w] - $il}]
}

proc predict::op {tab sizes spec {vo {}}} {
    set vdd [supply $tab $spec]
    set ib [dict get $spec ibias]
    set vcm [dict get $spec vload]
    if {$vo eq ""} { set vo $vcm }
    set il [expr {([dict get $spec vload] - $vo) / [dict get $spec rload]}]
    set w [dict map {k v} $sizes { expr {[dict exists $v w] ? [dict get $v w] : 0} }]
    set d {}

    # Bias branch. Each copy carries the current of its own drain voltage at
    # the gate voltage of its diode, which the drain voltages of the
    # diodes below settle in a few rounds.
    dict set d MB [diode $tab MB $sizes $ib]
    set v_nb [dict get $d MB vgs]
    set v_nbp [expr {$vdd / 2.0}]
    set v_nt [expr {$vdd / 3.0}]
    set v_yr [expr {$vdd / 3.0}]
    for {set i 0} {$i < 4} {incr i} {
        set i_mbn [current $tab MBN $sizes $v_nb $v_nbp]
        dict set d MPB [diode $tab MPB $sizes $i_mbn]
        set v_nbp [expr {$vdd - [dict get $d MPB vgs]}]
        set i_pd5 [current $tab MPD5 $sizes [expr {$vdd - $v_nbp}] [expr {$vdd - $v_nt}]]
        dict set d MD5 [diode $tab MD5 $sizes $i_pd5]
        set v_nt [dict get $d MD5 vgs]
        set i_qr [current $tab MQR $sizes [expr {$vdd - $v_nbp}] [expr {$vdd - $v_yr}]]
        dict set d MNR [diode $tab MNR $sizes $i_qr]
        set v_yr [dict get $d MNR vgs]
    }

    # servo replica
    set rf [resistance $tab $sizes RF]
    set v_sv [expr {$vdd / 2.0}]
    set v_y [expr {$vdd / 3.0}]
    for {set i 0} {$i < 8} {incr i} {
        set i_sk [current $tab MSK $sizes $v_nb $v_sv]
        dict set d MPR [at_id $tab MPR $sizes $i_sk [expr {$vdd - $v_sv}] 0]
        set v_xr [expr {$vdd - [dict get $d MPR vgs]}]
        set vf [expr {$v_xr - $v_yr}]
        if {$vf <= 0.005} {
            error "predict: battery V_F is [format %.3f $vf] V, the servo has no range"
        }
        set i_f [expr {$vf / $rf}]
        dict set d MFY [at_id $tab MFY $sizes $i_f $v_y 0]
        set v_sv [dict get $d MFY vgs]
        set stage [output_stage $tab $sizes $vdd $vf $vo $il]
        set v_y [dict get $stage vy]
    }
    set v_x [dict get $stage vx]
    dict set d MP [dict get $stage mp]
    dict set d MN [dict get $stage mn]
    dict set d MFYR [at_id $tab MFYR $sizes $i_f $v_yr 0]
    dict set d MFC [at_id $tab MFC $sizes [expr {$i_f * [dict get $w MFC] / [dict get $w MFY]}] 0.9 0]
    set i_fd [dict get $d MFC id]
    dict set d MFD [diode $tab MFD $sizes $i_fd]
    set v_fd [expr {$vdd - [dict get $d MFD vgs]}]
    dict set d MFC [at_id $tab MFC $sizes $i_fd $v_fd 0]
    set i_fx [expr {$i_fd * [dict get $w MFX] / [dict get $w MFD]}]
    dict set d MFX [at_id $tab MFX $sizes $i_fx [expr {$vdd - $v_x}] 0]
    dict set d MFXR [at_id $tab MFXR $sizes $i_fx [expr {$vdd - $v_xr}] 0]

    # input stage, with the tail at its own drain voltage
    set v_tail [expr {$vdd / 9.0}]
    for {set i 0} {$i < 8} {incr i} {
        set i_tail [current $tab M5 $sizes $v_nt [expr {max($v_tail, 0.05)}]]
        set i_d1 [expr {$i_tail / 2.0}]
        dict set d M3 [diode $tab M3 $sizes $i_d1]
        set v_d1 [expr {$vdd - [dict get $d M3 vgs]}]
        dict set d M1 [at_id $tab M1 $sizes $i_d1 [expr {max($v_d1 - $v_tail, 0.05)}] $v_tail]
        set v_tail [expr {$vcm - [dict get $d M1 vgs]}]
    }
    dict set d M2 [at_id $tab M2 $sizes $i_d1 [expr {max($v_x - $v_tail, 0.05)}] $v_tail]
    dict set d M4 [at_id $tab M4 $sizes $i_d1 [expr {max($vdd - $v_x, 0.05)}] 0]
    dict set d M5 [at_id $tab M5 $sizes $i_tail [expr {max($v_tail, 0.05)}] 0]

    # mirrors that feed the bias
    dict set d MBN [at_id $tab MBN $sizes $i_mbn $v_nbp 0]
    dict set d MPD5 [at_id $tab MPD5 $sizes $i_pd5 [expr {$vdd - $v_nt}] 0]
    dict set d MQR [at_id $tab MQR $sizes $i_qr [expr {$vdd - $v_yr}] 0]
    dict set d MSK [at_id $tab MSK $sizes $i_sk $v_sv 0]

    # drain-source voltage of every device, for the headroom report
    set vds [dict create \
        MB $v_nb MBN $v_nbp MPB [expr {$vdd - $v_nbp}] MPD5 [expr {$vdd - $v_nt}] \
        MD5 $v_nt M5 $v_tail M1 [expr {$v_d1 - $v_tail}] M2 [expr {$v_x - $v_tail}] \
        M3 [expr {$vdd - $v_d1}] M4 [expr {$vdd - $v_x}] MP [expr {$vdd - $vo}] MN $vo \
        MFX [expr {$vdd - $v_x}] MFY $v_y MPR [expr {$vdd - $v_sv}] MNR $v_yr \
        MFXR [expr {$vdd - $v_xr}] MFYR $v_yr MQR [expr {$vdd - $v_yr}] MSK $v_sv \
        MFC $v_fd MFD [expr {$vdd - $v_fd}]]

    set idd [expr {$ib + $i_mbn + $i_pd5 + $i_tail + $i_qr + $i_sk + $i_fd + 2 * $i_fx \
        + [dict get $d MP id]}]

    return [dict create devices $d vds $vds vf $vf i_f $i_f rf $rf idd $idd \
        nodes [dict create X $v_x Y $v_y XR $v_xr YR $v_yr sv $v_sv tail $v_tail d1 $v_d1 \
            fd $v_fd nt $v_nt nbp $v_nbp IBIAS $v_nb OUT $vo] \
        currents [dict create tail $i_tail q [dict get $d MP id] qn [dict get $d MN id] \
            replica $i_qr servo $i_sk f $i_f]]
}

# ==================================================================
# Square law of the output stage
# ==================================================================

# Square-law equivalent of a table point (notes, section "Class-AB
# common-source output stages: quiescent current"): V_t = V_GS - 2 I_D/g_m
# and beta = g_m^2/(2 I_D), so the law holds exactly at the point.
proc predict::fit {point} {
    set id [dict get $point id]
    set gm [dict get $point gm]
    if {$id <= 0 || $gm <= 0} { error "predict: no square-law fit without current" }
    return [dict create vt [expr {[dict get $point vgs] - 2 * $id / $gm}] \
        beta [expr {$gm * $gm / (2 * $id)}]]
}

# Gate voltages and current of two devices in series across vdd - vf with
# equal currents, for fitted {vt beta} of each: sqrt(beta_n) (V_GSn - V_tn)
# = sqrt(beta_p) (V_GSp - V_tp) and V_GSp + V_GSn = vdd - vf.
proc predict::square_law {vdd vf n p} {
    set headroom [expr {$vdd - $vf - [dict get $n vt] - [dict get $p vt]}]
    if {$headroom <= 0} {
        error "predict: V_tn + V_tp leave [format %.3f $headroom] V for the battery's [format %.3f $vf] V"
    }
    set rn [expr {sqrt([dict get $n beta])}]
    set rp [expr {sqrt([dict get $p beta])}]
    set ovn [expr {$headroom * $rp / ($rn + $rp)}]
    set ovp [expr {$headroom * $rn / ($rn + $rp)}]
    return [dict create vgsn [expr {[dict get $n vt] + $ovn}] vgsp [expr {[dict get $p vt] + $ovp}] \
        iq [expr {[dict get $n beta] / 2.0 * $ovn * $ovn}]]
}

# ==================================================================
# Small-signal open-loop gain
# ==================================================================

# v(OUT)/v(INP) at frequency f, INN held at AC ground by the DC servo.
# Each transconductance lags by its transcapacitance, gm - j w cm.
proc predict::gain {tab sizes spec op f {cx_extra 0}} {
    variable pi
    set d [dict get $op devices]
    set s [expr {2 * $pi * $f}]
    set c [linear::circuit {d1 X Y nc OUT tail}]
    foreach name {M1 M2 M3 M4 MP MN} {
        set lag($name) [expr {-$s * [dict get $d $name cm]}]
    }
    foreach {n q} {g1 gm gds1 gds} { set $n [dict get $d M1 $q] }
    set g2 [dict get $d M2 gm]
    set gds2 [dict get $d M2 gds]

    # input pair and tail
    linear::vccs c d1 tail 0 tail $g1 $lag(M1)
    linear::admittance c d1 tail [list $gds1 0]
    linear::vccs c X tail 0 tail $g2 $lag(M2)
    linear::admittance c X tail [list $gds2 0]
    linear::inject c X [list [expr {-$g2}] [expr {-$lag(M2)}]]
    linear::inject c tail [list $g2 $lag(M2)]
    linear::admittance c tail 0 [list [dict get $d M5 gds] 0]

    # mirror
    set g3 [dict get $d M3 gm]
    linear::admittance c d1 0 [list [expr {$g3 + [dict get $d M3 gds]}] $lag(M3)]
    linear::vccs c 0 X 0 d1 [dict get $d M4 gm] $lag(M4)
    linear::admittance c X 0 [list [dict get $d M4 gds] 0]
    set cd1 [expr {[dict get $d M3 cgg] + [dict get $d M4 cgg] - [dict get $d M4 cgd] + [dict get $d M1 cgd]}]
    linear::admittance c d1 0 [list 0 [expr {$s * $cd1}]]
    linear::admittance c d1 X [list 0 [expr {$s * [dict get $d M4 cgd]}]]

    # battery and its current sources
    linear::admittance c X Y [list [expr {1.0 / [dict get $op rf]}] [expr {$s * [capacitance $tab $sizes CF]}]]
    linear::admittance c X 0 [list [dict get $d MFX gds] 0]
    linear::admittance c Y 0 [list [dict get $d MFY gds] 0]

    # output devices
    set cgdp [dict get $d MP cgd]
    set cgdn [dict get $d MN cgd]
    linear::admittance c X 0 [list 0 [expr {$s * ([dict get $d MP cgg] - $cgdp + [dict get $d M2 cgd] + $cx_extra)}]]
    linear::admittance c X OUT [list 0 [expr {$s * $cgdp}]]
    linear::admittance c Y 0 [list 0 [expr {$s * ([dict get $d MN cgg] - $cgdn)}]]
    linear::admittance c Y OUT [list 0 [expr {$s * $cgdn}]]
    linear::vccs c 0 OUT 0 X [dict get $d MP gm] $lag(MP)
    linear::vccs c OUT 0 Y 0 [dict get $d MN gm] $lag(MN)
    linear::admittance c OUT 0 [list [expr {[dict get $d MP gds] + [dict get $d MN gds] + 1.0 / [dict get $spec rload]}] \
        [expr {$s * [dict get $spec cload]}]]

    # Miller branch
    linear::admittance c X nc [list 0 [expr {$s * [capacitance $tab $sizes CC]}]]
    linear::admittance c nc OUT [list [expr {1.0 / [resistance $tab $sizes RZ]}] 0]

    return [dict get [linear::solve $c] OUT]
}

# DC gain, unity-gain frequency and phase margin at beta = 1
proc predict::loop {tab sizes spec op {cx_extra 0}} {
    return [crossing [list apply {{tab sizes spec op cx_extra f} {
        predict::gain $tab $sizes $spec $op $f $cx_extra
    }} $tab $sizes $spec $op $cx_extra]]
}

# DC gain, unity-gain frequency, phase margin and the frequency at which
# the phase has fallen by 135 deg (the second pole of a two-pole loop) of
# a loop gain whose phase starts at 0; the command takes the frequency as
# its last word. A scan of five points a decade brackets each crossing and
# bisection in log f refines it.
proc predict::crossing {command} {
    variable pi
    set a0 [{*}$command 1.0]
    set gain_db [expr {20 * log10([linear::mag $a0])}]
    if {$gain_db <= 0} { error "predict: no unity-gain crossing, the DC gain is [format %.1f $gain_db] dB" }
    set target [expr {-0.75 * $pi}]
    set last [list 1.0 $gain_db [linear::phase $a0]]
    set result [dict create gain_db $gain_db]
    for {set k 0} {$k <= 45} {incr k} {
        set point [unwrapped $command [expr {pow(10, 1 + $k / 5.0)}] [lindex $last 2]]
        if {![dict exists $result f2_hz] && [lindex $point 2] <= $target} {
            dict set result f2_hz [refine $command $last $point 2 $target]
        }
        if {![dict exists $result gbw_hz] && [lindex $point 1] <= 0} {
            set unity [refine $command $last $point 1 0.0 1]
            dict set result gbw_hz [lindex $unity 0]
            dict set result pm_deg [expr {180.0 + [lindex $unity 2] * 180 / $pi}]
        }
        if {[dict exists $result gbw_hz] && [dict exists $result f2_hz]} { break }
        set last $point
    }
    if {![dict exists $result gbw_hz]} { error "predict: no unity-gain crossing below 10 GHz" }
    return $result
}

# frequency, gain in dB and phase unwrapped against the phase before
proc predict::unwrapped {command f before} {
    variable pi
    set a [{*}$command $f]
    set p [linear::phase $a]
    while {$p - $before > $pi} { set p [expr {$p - 2 * $pi}] }
    while {$p - $before < -$pi} { set p [expr {$p + 2 * $pi}] }
    return [list $f [expr {20 * log10([linear::mag $a])}] $p]
}

# Bisection between two scan points on field 1 (gain) or 2 (phase) for
# the level; gives the frequency, or the whole point with 'whole'
proc predict::refine {command low high field level {whole 0}} {
    for {set i 0} {$i < 10} {incr i} {
        set f [expr {sqrt([lindex $low 0] * [lindex $high 0])}]
        set point [unwrapped $command $f [lindex $low 2]]
        if {[lindex $point $field] > $level} { set low $point } else { set high $point }
    }
    set a [lindex $low $field]
    set b [lindex $high $field]
    set t [expr {$a != $b ? ($a - $level) / ($a - $b) : 0.0}]
    set point {}
    foreach x [lindex $low] y [lindex $high] i {0 1 2} {
        lappend point [expr {$i == 0 ? pow(10, log10($x) + $t * (log10($y) - log10($x))) : $x + $t * ($y - $x)}]
    }
    return [expr {$whole ? $point : [lindex $point 0]}]
}

# Servo loop broken at the gates of MFY, MFYR and MFC, which stay as load
# on sv. The direct path through MFYR into YR is positive feedback once the
# MFC-MFD mirror lags, so both paths are in the network.
proc predict::servo_gain {tab sizes spec op f} {
    variable pi
    set d [dict get $op devices]
    set s [expr {2 * $pi * $f}]
    set c [linear::circuit {sv fd XR YR}]
    foreach name {MFC MFYR MFD MFXR MNR MPR} {
        set lag($name) [expr {-$s * [dict get $d $name cm]}]
    }

    # injected gate voltage of 1 V on MFC and MFYR
    linear::inject c fd [list [expr {-[dict get $d MFC gm]}] [expr {-$lag(MFC)}]]
    linear::inject c YR [list [expr {-[dict get $d MFYR gm]}] [expr {-$lag(MFYR)}]]

    # mirror node
    set cfd [expr {[dict get $d MFD cgg] + [dict get $d MFX cgg] + [dict get $d MFXR cgg]}]
    linear::admittance c fd 0 [list [expr {[dict get $d MFD gm] + [dict get $d MFD gds] + [dict get $d MFC gds]}] \
        [expr {$s * $cfd + $lag(MFD)}]]

    # replica battery
    linear::vccs c 0 XR 0 fd [dict get $d MFXR gm] $lag(MFXR)
    linear::admittance c XR 0 [list [dict get $d MFXR gds] [expr {$s * ([dict get $d MPR cgg] - [dict get $d MPR cgd])}]]
    linear::admittance c XR YR [list [expr {1.0 / [resistance $tab $sizes RFR]}] 0]
    linear::admittance c YR 0 [list [expr {[dict get $d MNR gm] + [dict get $d MNR gds] + [dict get $d MFYR gds] \
        + [dict get $d MQR gds]}] [expr {$s * [dict get $d MNR cgg] + $lag(MNR)}]]

    # servo node with its capacitor and the gates beyond the break
    set csv [expr {[capacitance $tab $sizes CS] + [dict get $d MFY cgg] + [dict get $d MFYR cgg] + [dict get $d MFC cgg]}]
    linear::vccs c 0 sv 0 XR [dict get $d MPR gm] $lag(MPR)
    linear::admittance c sv 0 [list [expr {[dict get $d MPR gds] + [dict get $d MSK gds]}] [expr {$s * $csv}]]
    linear::admittance c sv XR [list 0 [expr {$s * [dict get $d MPR cgd]}]]

    set v [dict get [linear::solve $c] sv]
    return [list [expr {-[lindex $v 0]}] [expr {-[lindex $v 1]}]]
}

proc predict::servo {tab sizes spec op} {
    return [crossing [list apply {{tab sizes spec op f} {
        predict::servo_gain $tab $sizes $spec $op $f
    }} $tab $sizes $spec $op]]
}

# ==================================================================
# Figures at one corner
# ==================================================================

# key and value of the least value of a dict
proc predict::least {values} {
    if {[dict size $values] == 0} { error "predict: nothing to compare" }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < [lindex $best 1]} { set best [list $key $value] }
    }
    return $best
}

# gain with the output held at 0.2 and 1.6 V, against mid-rail
proc predict::range_rows {tab sizes spec {op {}}} {
    if {$op eq ""} { set op [op $tab $sizes $spec] }
    set mid [linear::mag [gain $tab $sizes $spec $op 1.0]]
    set result {}
    foreach {name vo} {low_vs_mid_db 0.2 high_vs_mid_db 1.6} {
        if {[catch {op $tab $sizes $spec $vo} end]} {
            dict set result $name -99.0
            continue
        }
        set a [linear::mag [gain $tab $sizes $spec $end 1.0]]
        dict set result $name [expr {20 * log10($a / $mid)}]
    }
    return $result
}

# Random offset from the pair, the mirror and the battery current
# sources (an error between MFX and MFY lands on X), and the systematic
# offset from the unequal drain voltages of the mirror.
proc predict::offset {tab sizes spec op} {
    variable avt

    set d [dict get $op devices]
    set n [dict get $op nodes]
    set gm1 [dict get $d M1 gm]
    set result {}
    foreach name {M1 M3 MFX MFD MFY MFC} {
        set type [topology::kind $name]
        set sv($name) [expr {[dict get $avt $type] / sqrt([size $sizes $name w] * [size $sizes $name l])}]
    }
    set pair [expr {sqrt(2) * $sv(M1)}]
    set ratio [expr {[dict get $d M3 gm] / $gm1}]
    set mirror [expr {$ratio * sqrt(2) * $sv(M3)}]
    set battery 0
    foreach {a b} {MFX MFD MFY MFC} {
        set g [expr {[dict get $d $a gm] / $gm1}]
        set battery [expr {$battery + $g * $g * ($sv($a) * $sv($a) + $sv($b) * $sv($b))}]
    }
    dict set result gm3_gm1 $ratio
    dict set result vos_pair_mv [expr {1e3 * $pair}]
    dict set result vos_mirror_mv [expr {1e3 * $mirror}]
    dict set result vos_battery_mv [expr {1e3 * sqrt($battery)}]
    dict set result vos_sigma_mv [expr {1e3 * sqrt($pair * $pair + $mirror * $mirror + $battery)}]
    # X above d1 leaves M4 short of what M2 draws, so X falls and OUT rises
    # above INP: the figure is V(OUT) - V(INP) of a follower.
    set dv [expr {[dict get $n X] - [dict get $n d1]}]
    dict set result vos_sys_mv [expr {1e3 * ([dict get $d M4 gds] + [dict get $d M2 gds]) * $dv / $gm1}]
    return $result
}

# Battery of the replica alone, from the bias copies at their own drain
# voltages, before the rest of the amplifier is solved
proc predict::battery {tab sizes spec} {
    set vdd [supply $tab $spec]
    set ib [dict get $spec ibias]
    set v_nb [dict get [diode $tab MB $sizes $ib] vgs]
    set v_nbp [expr {$vdd / 2.0}]
    set v_yr [expr {$vdd / 3.0}]
    set v_sv [expr {$vdd / 2.0}]
    for {set i 0} {$i < 4} {incr i} {
        set i_mbn [current $tab MBN $sizes $v_nb $v_nbp]
        set v_nbp [expr {$vdd - [dict get [diode $tab MPB $sizes $i_mbn] vgs]}]
        set i_qr [current $tab MQR $sizes [expr {$vdd - $v_nbp}] [expr {$vdd - $v_yr}]]
        set v_yr [dict get [diode $tab MNR $sizes $i_qr] vgs]
    }
    set i_sk [current $tab MSK $sizes $v_nb $v_sv]
    set mpr [at_id $tab MPR $sizes $i_sk [expr {$vdd - $v_sv}] 0]
    return [expr {$vdd - [dict get $mpr vgs] - $v_yr}]
}

# Quiescent point of the output stage by the square law: V_t and beta of
# MN and MP fitted at the operating points of their replicas, scaled by
# width, and the battery that the driver sets
proc predict::quiescent {tab sizes spec op} {
    set vdd [supply $tab $spec]
    set d [dict get $op devices]
    set n [fit [dict get $d MNR]]
    set p [fit [dict get $d MPR]]
    dict set n beta [expr {[dict get $n beta] * [size $sizes MN w] / [size $sizes MNR w]}]
    dict set p beta [expr {[dict get $p beta] * [size $sizes MP w] / [size $sizes MPR w]}]
    return [square_law $vdd [dict get $op vf] $n $p]
}

# Largest currents that MP and MN give 0.2 V from their rails (notes,
# section "Class-AB common-source output stages: maximum output
# currents"), with the gate drive that the driver reaches: X down to the
# tail node plus V_DSsat of M2, up to V_DSsat of M4 below VDD, and Y one
# battery below X
proc predict::drive {tab sizes spec op} {
    set vdd [supply $tab $spec]
    set d [dict get $op devices]
    set x_low [expr {[dict get $op nodes tail] + [dict get $d M2 vdsat]}]
    set x_high [expr {$vdd - [dict get $d M4 vdsat]}]
    return [dict create \
        iop_max [current $tab MP $sizes [expr {$vdd - $x_low}] 0.2] \
        ion_max [current $tab MN $sizes [expr {$x_high - [dict get $op vf]}] 0.2]]
}

# Every predicted figure at one corner; without 'rows' the range rows,
# which need the rails of a locked corner, are left out
proc predict::figures {tab sizes spec {cx_extra ""} {rows 1} {stretch {psrr cmrr noise slew}}} {
    variable cx_wiring
    if {$cx_extra eq ""} { set cx_extra $cx_wiring }

    set op [op $tab $sizes $spec]
    set loop [loop $tab $sizes $spec $op $cx_extra]
    set mid [dict get $loop gain_db]
    set vdd [supply $tab $spec]
    set result [dict create \
        gain_db $mid \
        gbw_mhz [expr {[dict get $loop gbw_hz] / 1e6}] \
        pm_deg [dict get $loop pm_deg] \
        idd_ua [expr {[dict get $op idd] * 1e6}] \
        vf_v [dict get $op vf] \
        iq_ua [expr {[dict get $op currents q] * 1e6}] \
        itail_ua [expr {[dict get $op currents tail] * 1e6}] \
        if_ua [expr {[dict get $op currents f] * 1e6}]]
    if {[dict exists $loop f2_hz]} {
        dict set result f2_mhz [expr {[dict get $loop f2_hz] / 1e6}]
        dict set result sigma [expr {[dict get $loop f2_hz] / [dict get $loop gbw_hz]}]
    }

    if {$rows} { set result [dict merge $result [range_rows $tab $sizes $spec $op]] }

    # quiescent current by the square law, and the drive at the rails
    set square [quiescent $tab $sizes $spec $op]
    dict set result vgsn_v [dict get $square vgsn]
    dict set result vgsp_v [dict get $square vgsp]
    dict set result iq_square_ua [expr {[dict get $square iq] * 1e6}]
    dict set result iq_table_ua [expr {[dict get $op currents q] * 1e6}]
    set drive [drive $tab $sizes $spec $op]
    dict set result iop_max_ua [expr {[dict get $drive iop_max] * 1e6}]
    dict set result ion_max_ua [expr {[dict get $drive ion_max] * 1e6}]
    set servo [servo $tab $sizes $spec $op]
    dict set result servo_ugf_mhz [expr {[dict get $servo gbw_hz] / 1e6}]
    dict set result servo_pm_deg [dict get $servo pm_deg]

    set result [dict merge $result [offset $tab $sizes $spec $op]]

    # stretch rows
    if {"psrr" in $stretch} { dict set result psrr_db [psrr $tab $sizes $spec $op] }
    if {"cmrr" in $stretch} { dict set result cmrr_db [cmrr $tab $sizes $spec $op] }
    if {"noise" in $stretch} { dict set result en_nv [expr {1e9 * [noise $tab $sizes $spec $op]}] }
    if {"slew" in $stretch} { set result [dict merge $result [slew $tab $sizes $spec $op]] }

    # unloaded gain and output impedance, for the twoload bench
    set result [dict merge $result [output $tab $sizes $spec $op]]
    set d [dict get $op devices]
    set n [dict get $op nodes]

    # input common-mode range
    dict set result icmr_low_v [expr {[dict get $d M1 vgs] + [dict get $d M5 vdsat]}]
    # M1 leaves saturation once its source rises within V_DSsat of the
    # mirror diode, which sits below X, so d1 and not X sets the top. The
    # stated end keeps 50 mV more across M1, because the loop gain of a
    # follower falls well before V_DS reaches V_DSsat.
    dict set result icmr_high_v [expr {min([dict get $n X], [dict get $n d1]) \
        + [dict get $d M1 vgs] - [dict get $d M1 vdsat] - 0.05}]

    # headroom of every device
    set margins {}
    foreach {name v} [dict get $op vds] {
        set margin [expr {$v - [dict get $d $name vdsat]}]
        dict set result headroom_$name $margin
        dict set margins $name $margin
    }
    lassign [least $margins] worst_name worst
    dict set result headroom_worst_v $worst
    dict set result headroom_worst_device $worst_name
    return $result
}

# ==================================================================
# Whole-cell small-signal network
# ==================================================================

# Every device of the topology at its operating point, at frequency f.
# The nets in 'fixed' are held by ideal sources at the complex values
# given, the nets in 'aliases' are joined to another net (INN to OUT for
# a follower), and OUT carries the specification's load to AC ground, or
# none where 'loaded' is 0.
proc predict::network {tab sizes spec op f fixed {aliases {}} {loaded 1}} {
    variable pi
    variable cx_wiring
    set s [expr {2 * $pi * $f}]
    set d [dict get $op devices]

    set nets {}
    foreach {name kind pins} $topology::devices {
        foreach net $pins {
            if {[dict exists $aliases $net]} { set net [dict get $aliases $net] }
            if {$net ne "VSS" && ![dict exists $fixed $net] && $net ni $nets} { lappend nets $net }
        }
    }
    set c [linear::circuit $nets]
    dict for {net value} $fixed { linear::fix c $net $value }

    foreach {name kind pins} $topology::devices {
        set pins [lmap net $pins {
            if {[dict exists $aliases $net]} { set net [dict get $aliases $net] }
            expr {$net eq "VSS" ? 0 : $net}
        }]
        switch -- $kind {
            nfet - pfet {
                # the dummies sit on the rails
                if {![dict exists $d $name]} { continue }
                lassign $pins drain gate source bulk
                set p [dict get $d $name]
                linear::vccs c $drain $source $gate $source [dict get $p gm] [expr {-$s * [dict get $p cm]}]
                linear::admittance c $drain $source [list [dict get $p gds] 0]
                linear::admittance c $gate $drain [list 0 [expr {$s * [dict get $p cgd]}]]
                linear::admittance c $gate $source [list 0 [expr {$s * ([dict get $p cgg] - [dict get $p cgd])}]]
                if {$bulk ne $source} {
                    linear::vccs c $drain $source $bulk $source [body $tab $name $sizes $op] 0
                }
            }
            res { linear::admittance c {*}$pins [list [expr {1.0 / [resistance $tab $sizes $name]}] 0] }
            mim { linear::admittance c {*}$pins [list 0 [expr {$s * [capacitance $tab $sizes $name]}]] }
        }
    }
    set x [expr {[dict exists $aliases X] ? [dict get $aliases X] : "X"}]
    linear::admittance c $x 0 [list 0 [expr {$s * $cx_wiring}]]
    if {$loaded} {
        linear::admittance c OUT 0 [list [expr {1.0 / [dict get $spec rload]}] [expr {$s * [dict get $spec cload]}]]
    }
    return $c
}

# Body transconductance of a device whose source sits above its bulk, by
# a central difference of the table current in V_SB
proc predict::body {tab name sizes op} {
    set type [topology::kind $name]
    set p [dict get $op devices $name]
    set vds [dict get $op vds $name]
    set vsb [dict get $op nodes tail]
    set top [lindex [dict get $tab vsb] end]
    set step 0.02
    set low [expr {max($vsb - $step, 0)}]
    set high [expr {min($vsb + $step, $top)}]
    set l [size $sizes $name l]
    set a [tables::lookup $tab $type $l id [dict get $p vgs] $vds $low]
    set b [tables::lookup $tab $type $l id [dict get $p vgs] $vds $high]
    return [expr {($a - $b) / ($high - $low) * [size $sizes $name w]}]
}

# Unloaded open-loop gain and open-loop output impedance at f, 1 Hz as
# in the twoload bench. At DC the impedance is 1/(g_ds of MP + g_ds of
# MN), as RZ in series with C_C and the gate-drain capacitances of MP
# and MN are open there.
proc predict::output {tab sizes spec op {f 1.0}} {
    set gain [network $tab $sizes $spec $op $f {VDD {0 0} INP {1 0} INN {0 0}} {} 0]
    set c [network $tab $sizes $spec $op $f {VDD {0 0} INP {0 0} INN {0 0}} {} 0]
    linear::inject c OUT {1.0 0.0}
    return [dict create \
        gain_open_db [db [dict get [linear::solve $gain] OUT]] \
        zout_ohm [linear::mag [dict get [linear::solve $c] OUT]]]
}

proc predict::db {value} {
    return [expr {20 * log10([linear::mag $value])}]
}

# Supply rejection at 1 kHz as a follower: VDD ripple against the ripple
# that it leaves on OUT
proc predict::psrr {tab sizes spec op {f 1e3}} {
    set c [network $tab $sizes $spec $op $f {VDD {1 0} INP {0 0}} {INN OUT}]
    return [expr {-[db [dict get [linear::solve $c] OUT]]}]
}

# Differential against common-mode gain at 1 kHz, open loop
proc predict::cmrr {tab sizes spec op {f 1e3}} {
    set common [network $tab $sizes $spec $op $f {VDD {0 0} INP {1 0} INN {1 0}}]
    set differential [network $tab $sizes $spec $op $f {VDD {0 0} INP {1 0} INN {0 0}}]
    return [expr {[db [dict get [linear::solve $differential] OUT]] - [db [dict get [linear::solve $common] OUT]]}]
}

# Input-referred noise density at the tables' noise frequency as a
# follower: the drain noise of every transistor, each carried to OUT by
# the network, over the gain from INP. The kit's resistors are noiseless
# in ngspice, so they add nothing here either.
proc predict::noise {tab sizes spec op} {
    set f $tables::noise_frequency
    set signal [network $tab $sizes $spec $op $f {VDD {0 0} INP {1 0}} {INN OUT}]
    set gain [linear::mag [dict get [linear::solve $signal] OUT]]
    set c [network $tab $sizes $spec $op $f {VDD {0 0} INP {0 0}} {INN OUT}]

    set nodes [dict get $c nodes]
    set sides {}
    set powers {}
    foreach {name kind pins} $topology::devices {
        if {$kind ni {nfet pfet} || ![dict exists $op devices $name]} { continue }
        lassign $pins drain gate source
        if {$drain eq "INN"} { set drain OUT }
        set side [lrepeat [llength $nodes] {0.0 0.0}]
        foreach {net sign} [list $drain 1.0 $source -1.0] {
            set i [lsearch -exact $nodes $net]
            if {$i >= 0} { lset side $i [list $sign 0.0] }
        }
        set w [size $sizes $name w]
        set density [expr {[dict get $op devices $name id] / $w}]
        set n [tables::noise_at [dict get $tab noise] $kind [size $sizes $name l] $density]
        lappend sides $side
        lappend powers [expr {([dict get $n thermal] + [dict get $n flicker]) * $w}]
    }
    set total 0.0
    foreach result [linear::solve_each $c $sides] power $powers {
        set total [expr {$total + pow([linear::mag [dict get $result OUT]], 2) * $power}]
    }
    return [expr {sqrt($total) / $gain}]
}

# Slew rates of the inverting stage of gain -1 about vload, with R_L as
# its input and feedback resistors: the tail current, at the tail voltage
# that the one conducting input leaves it, over C_C. A rising output has M2
# alone take the tail, a falling one has INN half a step high on M1,
# mirrored onto X by M4. X moves against OUT by the load current's change
# over g_m2, 1.5/R_L per volt of output, and C_C takes that step as well.
proc predict::slew {tab sizes spec op {step 1.0}} {
    set vdd [supply $tab $spec]
    set vcm [dict get $spec vload]
    set v_nt [dict get $op nodes nt]
    set d [dict get $op devices]
    set gm2 [expr {[dict get $d MP gm] + [dict get $d MN gm]}]
    set cc [expr {[capacitance $tab $sizes CC] * (1 + 1.5 / ([dict get $spec rload] * $gm2))}]
    set result {}
    foreach {edge gate device} [list rise $vcm M2 fall [expr {$vcm + $step / 2.0}] M1] {
        set v_tail [dict get $op nodes tail]
        for {set i 0} {$i < 8} {incr i} {
            set tail [current $tab M5 $sizes $v_nt [expr {max($v_tail, 0.05)}]]
            set top [lindex [dict get $tab vsb] end]
            set p [at_id $tab $device $sizes $tail 0.5 [expr {min(max($v_tail, 0), $top)}]]
            set v_tail [expr {$gate - [dict get $p vgs]}]
        }
        if {$edge eq "fall"} {
            # M3 carries the whole tail, M4 copies it at the V_SG of M3
            set m3 [diode $tab M3 $sizes $tail]
            set tail [current $tab M4 $sizes [dict get $m3 vgs] [expr {$vdd - [dict get $op nodes X]}]]
        }
        dict set result ${edge}_v_us [expr {$tail / $cc / 1e6}]
    }
    return $result
}
