# ------------------------------------------------------------------
# tables.tcl   gm/ID tables of the kit's 1.8 V FETs
# ------------------------------------------------------------------

namespace eval tables {
    # Grid (um, V)
    variable lengths    {0.15 0.25 0.5 1 2 4 8}
    variable width      5
    variable vsbs       {0 0.1 0.2 0.3 0.4}
    variable vgs_sweep  {0 1.8 0.025}
    variable vds_sweep  {0.05 1.8 0.05}

    variable models {
        nfet  sky130_fd_pr__nfet_01v8
        pfet  sky130_fd_pr__pfet_01v8
    }

    # Passives measured in the same run
    variable resistors {sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69
                        sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85
                        sky130_fd_pr__res_xhigh_po_5p73}
    variable resistor_lengths {5 10}
    variable mim_sides {10 20}

    # Drain noise measured in the same run, at V_DS 0.6 V and V_SB 0
    variable noise_vgs       {0.3 1.8 0.05}
    variable noise_frequency 1e6
    variable noise_vds       0.6

    # CSV layout
    variable columns    {type l vsb vds vgs id_per_um gm_per_um gds_per_um
                         vth vdsat cgg_per_um cgd_per_um cm_per_um}
    variable quantities {id gm gds vth vdsat cgg cgd cm}
    variable scaled     {id gm gds cgg cgd cm}

    # I_D must rise with V_GS above this current density (A/um)
    variable id_floor   1e-9
}

# ==================================================================
# Deck
# ==================================================================

proc tables::library {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "tables: PDK_ROOT is not set, cannot find the sky130A model library"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}

proc tables::corner_field {corner key} {
    if {![dict exists $corner $key]} {
        set name [expr {[dict exists $corner name] ? [dict get $corner name] : "?"}]
        error "tables: corner $name has no $key"
    }
    return [dict get $corner $key]
}

# Op-point vector of one device
proc tables::operating {type index param} {
    variable models
    set model [dict get $models $type]
    return "@m.x[string index $type 0]$index.m$model\[$param\]"
}

# Model lines of a corner: the kit's continuous models with the corner's
# own resistor and capacitor sets, which the .lib sections of the kit give
# at nominal only.
proc tables::models {corner} {
    set name [corner_field $corner name]
    set process [corner_field $corner process]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "nom"}]
    set combined [file dirname [library]]
    set continuous [file join $combined continuous]
    set word {nom typical high high low low}
    set lines {}
    foreach p {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1} {
        lappend lines ".param $p"
    }
    set files [list [file join $continuous parameters_fet_$process.spice] \
        [file join $continuous parameters_res_$res.spice] \
        [file join $continuous parameters_cap_$cap.spice]]
    foreach m {global fet bjt diodes resistors capacitors} {
        lappend files [file join $continuous models_$m.spice]
    }
    if {[dict exists $word $res] && [dict exists $word $cap]} {
        lappend files [file join $combined rescap res_[dict get $word $res]__cap_[dict get $word $cap].spice]
    }
    foreach file $files {
        if {![file exists $file]} { error "corner $name: the kit has no [file tail $file]" }
        lappend lines ".include $file"
    }
    return $lines
}

proc tables::deck {corner} {
    variable lengths
    variable width
    variable vsbs
    variable vgs_sweep
    variable vds_sweep
    variable models

    foreach key {name process vdd temp} {
        set $key [corner_field $corner $key]
    }
    library

    set out {}
    lappend out "* kilnsize tables: gm/ID sweep of corner $name\
        (sky130A $process, $vdd V, $temp C)"
    if {[catch {models $corner} lines]} { error "tables: $lines" }
    lappend out {*}$lines
    lappend out ".temp $temp"
    lappend out ""

    # Passives, two lengths of each resistor and two MIM squares
    variable resistors
    variable resistor_lengths
    variable mim_sides
    set index 0
    foreach model $resistors {
        foreach l $resistor_lengths {
            incr index
            lappend out "Vra$index ra$index 0 1"
            lappend out "Xr$index ra$index rb$index 0 $model L=$l"
            lappend out "Vrb$index rb$index 0 0"
        }
    }
    set index 0
    foreach side $mim_sides {
        incr index
        lappend out "Vc$index ca$index 0 dc 0 ac 1"
        lappend out "Xc$index ca$index 0 sky130_fd_pr__cap_mim_m3_1 W=$side L=$side"
    }
    lappend out ""

    # Bias sources
    # The PFET terminals mirror the NFET ones about its source at the
    # supply, so one sweep of vgs, vds and vsb gives both magnitudes.
    lappend out "Vgs  g  0  0 ac 1"
    lappend out "Vds  d  0  [lindex $vds_sweep 0]"
    lappend out "Vsb  0  bn 0"
    lappend out "Vdd  sp 0  $vdd"
    lappend out "Egp  gp sp g  0 -1"
    lappend out "Edp  dp sp d  0 -1"
    lappend out "Ebp  bp sp 0 bn  1"
    lappend out ""

    # Drain currents as voltages across 1 Ohm for the noise analysis;
    # controlled sources add no noise of their own
    lappend out "Hn   hn 0  Vds 1"
    lappend out "Hp   hp 0  Edp 1"
    lappend out "Es   hs 0  hn hp 1"
    lappend out ""

    # Devices
    set index 0
    foreach l $lengths {
        incr index
        lappend out "Xn$index d  g  0  bn [dict get $models nfet]\
            W=$width L=$l nf=1"
        lappend out "Xp$index dp gp sp bp [dict get $models pfet]\
            W=$width L=$l nf=1"
    }
    lappend out ""

    # Saved op-point values
    # BSIM4 reports cgg and cgd without the overlap terms, so they are
    # added here (cgd is dQg/dVd, hence the minus). At L = 0.5 um both
    # sums came within 2 % of an AC probe of the gate current. The
    # transcapacitance cm = dQg/dVd - dQd/dVg is the part of the drain
    # current that lags the gate beyond the gate-drain capacitance. It is
    # about a third of the intrinsic gate capacitance in saturation, and it
    # cost the pair 12 deg at 40 MHz on node X of the first build.
    set saves {v(g) v(d) v(bn)}
    set lets {}
    set writes {v(g) v(d) v(bn)}
    foreach type {nfet pfet} {
        for {set i 1} {$i <= [llength $lengths]} {incr i} {
            set tag [string index $type 0]$i
            foreach param {id gm gds vth vdsat cgg cgd cdg cgso cgdo cgbo} {
                lappend saves [operating $type $i $param]
            }
            foreach param {id gm gds vth vdsat} {
                lappend lets "let ${param}_$tag = [operating $type $i $param]"
            }
            lappend lets "let cgg_$tag = [operating $type $i cgg]\
                + [operating $type $i cgso] + [operating $type $i cgdo]\
                + [operating $type $i cgbo]"
            lappend lets "let cgd_$tag = [operating $type $i cgdo]\
                - [operating $type $i cgd]"
            lappend lets "let cm_$tag = [operating $type $i cgd]\
                - [operating $type $i cdg]"
            foreach param {id gm gds vth vdsat cgg cgd cm} {
                lappend writes ${param}_$tag
            }
        }
    }

    lappend out ".control"
    lappend out "set wr_singlescale"
    lappend out "set wr_vecnames"
    lappend out "option numdgt=10"
    foreach vector $saves {
        lappend out "save $vector"
    }
    for {set i 1} {$i <= [llength $resistors] * [llength $resistor_lengths]} {incr i} {
        lappend out "save i(vrb$i)"
    }
    for {set i 1} {$i <= [llength $mim_sides]} {incr i} {
        lappend out "save i(vc$i)"
    }
    lappend out "op"
    set currents {}
    for {set i 1} {$i <= [llength $resistors] * [llength $resistor_lengths]} {incr i} {
        lappend currents "i(vrb$i)"
    }
    lappend out "wrdata passive_r [join $currents]"
    lappend out "ac lin 1 1e6 1e6"
    set currents {}
    for {set i 1} {$i <= [llength $mim_sides]} {incr i} {
        lappend currents "mag(i(vc$i))/(2*pi*1e6)"
    }
    lappend out "wrdata passive_c [join $currents]"
    lappend out "foreach vsb $vsbs"
    lappend out "  alter vsb dc = \$vsb"
    lappend out "  dc vgs [join $vgs_sweep] vds [join $vds_sweep]"
    foreach line $lets {
        lappend out "  $line"
    }
    lappend out "  wrdata vsb_\$vsb [join $writes]"
    lappend out "end"

    # Thermal and flicker drain noise of every device at one frequency. The
    # noise analysis leaves its own plot current, which is dropped after
    # each point.
    variable noise_vgs
    variable noise_frequency
    variable noise_vds
    set vectors {}
    set noise_lets {}
    foreach type {nfet pfet} {
        set model [dict get $models $type]
        for {set i 1} {$i <= [llength $lengths]} {incr i} {
            set tag [string index $type 0]$i
            set device "m.x$tag.m$model"
            lappend noise_lets "  let id_$tag = [operating $type $i id]"
            lappend noise_lets "  let gm_$tag = [operating $type $i gm]"
            lappend vectors id_$tag gm_$tag onoise.$device.id onoise.$device.1overf
        }
    }
    # The saves of the sweep above would drop the noise contributions
    lappend out "save all"
    lappend out "alter vsb dc = 0"
    lappend out "alter vds dc = $noise_vds"
    lappend out "foreach vgs [axis {*}$noise_vgs]"
    lappend out "  alter vgs dc = \$vgs"
    lappend out "  noise v(hs) vgs lin 1 $noise_frequency $noise_frequency 1"
    lappend out {*}$noise_lets
    lappend out "  wrdata noise_\$vgs [join $vectors]"
    lappend out "  destroy \$curplot"
    lappend out "end"
    lappend out "quit"
    lappend out ".endc"
    lappend out ".end"
    return [join $out \n]\n
}

# ==================================================================
# Sweep
# ==================================================================

proc tables::axis {start stop step} {
    set points {}
    set count [expr {int(round(($stop - $start) / $step))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend points [expr {$start + $i * $step}]
    }
    return $points
}

proc tables::close_to {a b} {
    return [expr {abs($a - $b) <= 1e-6 * max(1.0, abs($a), abs($b))}]
}

proc tables::run_ngspice {name dir deck log} {
    set here [pwd]
    cd $dir
    set failed [catch {
        exec env OMP_NUM_THREADS=1 ngspice -b $deck >& $log
    } message options]
    cd $here

    set text ""
    if {[file readable [file join $dir $log]]} {
        set fh [open [file join $dir $log]]
        set text [::read $fh]
        close $fh
    }
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set reason "ngspice exited with status [lindex $code 2]"
        } else {
            set reason "ngspice did not run: $message"
        }
        if {[llength $errors]} { append reason " ([lindex $errors 0])" }
        error "tables: corner $name: $reason, see [file join $dir $log]"
    }
    if {[llength $errors]} {
        error "tables: corner $name: ngspice reported\
            '[lindex $errors 0]', see [file join $dir $log]"
    }
}

# One wrdata file, checked against the sweep grid
proc tables::read_raw {name path vsb vgs_points vds_points} {
    if {![file readable $path]} {
        error "tables: corner $name: ngspice wrote no [file tail $path]"
    }
    set fh [open $path]
    set lines [split [string trim [::read $fh]] \n]
    close $fh

    set names [lindex $lines 0]
    set rows [lrange $lines 1 end]
    set expected [expr {[llength $vgs_points] * [llength $vds_points]}]
    if {[llength $rows] != $expected} {
        error "tables: corner $name: [file tail $path] has [llength $rows]\
            points, expected $expected"
    }

    set bias {}
    foreach vector {v(g) v(d) v(bn)} {
        set position [lsearch -exact $names $vector]
        if {$position < 0} {
            error "tables: corner $name: no $vector in [file tail $path]"
        }
        lappend bias $position
    }

    set result [dict create names $names rows {}]
    set k 0
    foreach vds $vds_points {
        foreach vgs $vgs_points {
            set row [lindex $rows $k]
            incr k
            if {[llength $row] != [llength $names]} {
                error "tables: corner $name: [file tail $path] line [expr {$k + 1}]\
                    has [llength $row] fields, expected [llength $names]"
            }
            lassign [lmap position $bias {lindex $row $position}] g d bn
            if {![close_to $g $vgs] || ![close_to $d $vds] || ![close_to $bn [expr {-$vsb}]]} {
                error "tables: corner $name: [file tail $path] line [expr {$k + 1}]\
                    is at vgs $g vds $d vbn $bn, expected $vgs $vds [expr {-$vsb}]"
            }
            dict lappend result rows $row
        }
    }
    return $result
}

proc tables::sweep {corner dir} {
    variable lengths
    variable width
    variable vsbs
    variable vgs_sweep
    variable vds_sweep
    variable columns
    variable quantities
    variable scaled

    set name [corner_field $corner name]
    set text [deck $corner]
    file mkdir $dir

    # Stale output
    # A run that dies early must not leave an older table in place.
    set csv [file join $dir $name.csv]
    foreach vsb $vsbs {
        file delete -force [file join $dir vsb_$vsb]
    }
    file delete -force $csv

    set fh [open [file join $dir $name.sp] w]
    puts -nonewline $fh $text
    close $fh

    # The kit's ngspice settings are read from the working folder
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set ngbehavior=hsa"
    puts $fh "set ng_nomodcheck"
    puts $fh "set num_threads=1"
    close $fh

    run_ngspice $name $dir $name.sp $name.log

    set vgs_points [axis {*}$vgs_sweep]
    set vds_points [axis {*}$vds_sweep]

    set out {}
    lappend out "# kilnsize tables::sweep: corner $name, sky130A\
        [dict get $corner process], [dict get $corner vdd] V,\
        [dict get $corner temp] C, W = $width um, nf = 1"
    lappend out "# l in um, voltages in V, per-um values per um of W\
        (A, S, F), PFET values as magnitudes"
    lappend out [join $columns ,]

    # Rows ordered by type, L, V_SB, V_DS, V_GS
    set blocks {}
    foreach vsb $vsbs {
        dict set blocks $vsb [read_raw $name [file join $dir vsb_$vsb] \
            $vsb $vgs_points $vds_points]
    }
    foreach type {nfet pfet} {
        set index 0
        foreach l $lengths {
            incr index
            set tag [string index $type 0]$index
            foreach vsb $vsbs {
                set block [dict get $blocks $vsb]
                set names [dict get $block names]
                set positions {}
                foreach quantity $quantities {
                    set position [lsearch -exact $names ${quantity}_$tag]
                    if {$position < 0} {
                        error "tables: corner $name: no ${quantity}_$tag in vsb_$vsb"
                    }
                    lappend positions $position
                }
                set g_position [lsearch -exact $names v(g)]
                set d_position [lsearch -exact $names v(d)]
                foreach row [dict get $block rows] {
                    set g [lindex $row $g_position]
                    set d [lindex $row $d_position]
                    set line [list $type $l $vsb [format %.4g $d] [format %.4g $g]]
                    foreach quantity $quantities position $positions {
                        set value [lindex $row $position]
                        if {![string is double -strict $value]} {
                            error "tables: corner $name: ${quantity}_$tag is\
                                '$value' at vsb $vsb vds $d vgs $g"
                        }
                        if {$quantity in $scaled} {
                            set value [expr {$value / $width}]
                        }
                        lappend line [format %.6e $value]
                    }
                    lappend out [join $line ,]
                }
            }
        }
    }

    set fh [open $csv.part w]
    puts $fh [join $out \n]
    close $fh
    file rename -force $csv.part $csv

    # The raw dumps hold nothing that the CSV lacks
    foreach vsb $vsbs {
        file delete [file join $dir vsb_$vsb]
    }
    write_passives $name $dir
    write_noise $name $dir
    return $csv
}

# Last numbers of a one-point wrdata file
proc tables::read_point {name path count} {
    if {![file readable $path]} {
        error "tables: corner $name: ngspice wrote no [file tail $path]"
    }
    set fh [open $path]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    set values [lrange [lindex $lines end] end-[expr {$count - 1}] end]
    if {[llength $values] != $count} {
        error "tables: corner $name: [file tail $path] is short"
    }
    foreach value $values {
        if {![string is double -strict $value] || $value == 0} {
            error "tables: corner $name: [file tail $path] holds '$value'"
        }
    }
    return $values
}

# Resistance per um and end resistance of each resistor, MIM area and
# perimeter capacitance, from the two sizes of each
proc tables::write_passives {name dir} {
    variable resistors
    variable resistor_lengths
    variable mim_sides
    set currents [read_point $name [file join $dir passive_r] \
        [expr {[llength $resistors] * [llength $resistor_lengths]}]]
    set charges [read_point $name [file join $dir passive_c] [llength $mim_sides]]
    lassign $resistor_lengths l1 l2
    set out [list "# kilnsize tables::sweep: passives of corner $name" "part,slope,offset"]
    foreach model $resistors {
        set r1 [expr {1.0 / abs([lindex $currents 0])}]
        set r2 [expr {1.0 / abs([lindex $currents 1])}]
        set currents [lrange $currents 2 end]
        set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
        lappend out [format "%s,%.6e,%.6e" $model $slope [expr {$r1 - $slope * $l1}]]
    }
    lassign $mim_sides s1 s2
    lassign $charges c1 c2
    # c = area s^2 + perimeter 4 s at both sides
    set area [expr {($c2 / $s2 - $c1 / $s1) / ($s2 - $s1)}]
    set perimeter [expr {($c1 / $s1 - $area * $s1) / 4.0}]
    lappend out [format "mim,%.6e,%.6e" $area $perimeter]
    set fh [open [file join $dir $name.passives.csv] w]
    puts $fh [join $out \n]
    close $fh
    file delete [file join $dir passive_r] [file join $dir passive_c]
}

# Decimal numbers only, so nan, inf and hexadecimal are refused
proc tables::number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

# trimmed lines of a sidecar file
proc tables::read_lines {path} {
    if {![file exists $path]} { error "tables: $path: no such file" }
    set fh [open $path]
    set lines [split [string trim [::read $fh]] \n]
    close $fh
    return $lines
}

proc tables::read_passives {path} {
    variable resistors
    set lines [read_lines $path]
    set result {}
    set header 0
    foreach line $lines {
        if {[string match #* $line]} continue
        if {!$header} {
            if {$line ne "part,slope,offset"} { error "tables: $path: wrong header '$line'" }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 3} { error "tables: $path: cannot read '$line'" }
        lassign $fields part slope offset
        if {![string is double -strict $slope] || ![string is double -strict $offset] || $slope <= 0} {
            error "tables: $path: cannot read '$line'"
        }
        dict set result $part [list $slope $offset]
    }
    foreach part [concat $resistors mim] {
        if {![dict exists $result $part]} { error "tables: $path: no entry for $part" }
    }
    return $result
}

# ==================================================================
# Drain noise
# ==================================================================

# Thermal and flicker drain-current noise per um of W (A^2/Hz at the
# noise frequency) along V_GS, from the one-point noise runs
proc tables::write_noise {name dir} {
    variable lengths
    variable width
    variable noise_vgs
    variable noise_frequency
    set out [list "# kilnsize tables::sweep: drain noise of corner $name at\
        [format %g $noise_frequency] Hz, per um of W, PFET values as magnitudes" \
        "type,l,vgs,id_per_um,gm_per_um,thermal_per_um,flicker_per_um"]
    set files {}
    foreach vgs [axis {*}$noise_vgs] {
        set path [file join $dir noise_$vgs]
        lappend files $path
        if {![file readable $path]} { error "tables: corner $name: ngspice wrote no noise_$vgs" }
        set fh [open $path]
        set lines [split [string trim [::read $fh]] \n]
        close $fh
        if {[llength $lines] != 2} { error "tables: corner $name: noise_$vgs has [llength $lines] lines, expected 2" }
        lassign $lines names values
        foreach type {nfet pfet} {
            for {set i 1} {$i <= [llength $lengths]} {incr i} {
                set tag [string index $type 0]$i
                set row [list $type [lindex $lengths $i-1] [format %.4g $vgs]]
                set model [dict get $tables::models $type]
                foreach vector [list id_$tag gm_$tag onoise.m.x$tag.m$model.id onoise.m.x$tag.m$model.1overf] \
                        power {0 0 1 1} {
                    set position [lsearch -exact $names $vector]
                    if {$position < 0} { error "tables: corner $name: no $vector in noise_$vgs" }
                    set value [lindex $values $position]
                    if {![tables::number $value]} {
                        error "tables: corner $name: $vector is '$value' in noise_$vgs"
                    }
                    # densities are written as V/rtHz across 1 Ohm
                    set value [expr {$power ? $value * $value : abs($value)}]
                    lappend row [format %.6e [expr {$value / $width}]]
                }
                lappend out [join $row ,]
            }
        }
    }
    set fh [open [file join $dir $name.noise.csv] w]
    puts $fh [join $out \n]
    close $fh
    file delete {*}$files
}

# Rows of each type and length, ordered by current
proc tables::read_noise {path} {
    variable lengths
    set lines [read_lines $path]
    set header 0
    set result {}
    set number 0
    foreach line $lines {
        incr number
        if {[string match #* $line]} continue
        if {!$header} {
            if {$line ne "type,l,vgs,id_per_um,gm_per_um,thermal_per_um,flicker_per_um"} {
                error "tables: $path line $number: wrong header '$line'"
            }
            set header 1
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 7} { error "tables: $path line $number: cannot read '$line'" }
        lassign $fields type l vgs id gm thermal flicker
        if {$type ni {nfet pfet}} { error "tables: $path line $number: type '$type' is not nfet or pfet" }
        foreach field [lrange $fields 1 end] {
            if {![tables::number $field]} {
                error "tables: $path line $number: '$field' is not a number"
            }
        }
        if {$id <= 0 || $gm <= 0 || $thermal <= 0} {
            error "tables: $path line $number: current, g_m and thermal noise must be above 0"
        }
        if {$flicker < 0} { error "tables: $path line $number: flicker noise must not be negative" }
        dict lappend result [list $type [expr {double($l)}]] [list $id $gm $thermal $flicker]
    }
    if {!$header} { error "tables: $path: no header" }
    foreach type {nfet pfet} {
        foreach l $lengths {
            set key [list $type [expr {double($l)}]]
            if {![dict exists $result $key] || [llength [dict get $result $key]] < 2} {
                error "tables: $path: fewer than two rows for $type L $l"
            }
            set rows [lsort -real -index 0 [dict get $result $key]]
            foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
                if {[lindex $b 0] <= [lindex $a 0]} {
                    error "tables: $path: two rows of $type L $l at one current"
                }
            }
            dict set result $key $rows
        }
    }
    return $result
}

# Thermal and flicker drain noise per um at a current density, linear in
# log I_D between the rows of the device's length
proc tables::noise_at {noise type l id_per_um} {
    set key [list $type [expr {double($l)}]]
    if {![dict exists $noise $key]} { error "tables: no noise rows for $type L $l" }
    set rows [dict get $noise $key]
    set low [lindex $rows 0 0]
    set high [lindex $rows end 0]
    if {$id_per_um < $low || $id_per_um > $high} {
        error "tables: $type L $l at [format %.3g $id_per_um] A/um lies outside the noise rows\
            ([format %.3g $low] to [format %.3g $high])"
    }
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        if {$id_per_um <= [lindex $b 0]} break
    }
    set t [expr {log($id_per_um / [lindex $a 0]) / log([lindex $b 0] / [lindex $a 0])}]
    set result {}
    foreach name {thermal flicker} k {2 3} {
        set ya [lindex $a $k]
        set yb [lindex $b $k]
        # flicker may be zero at a row, so it is linear there
        if {$ya > 0 && $yb > 0} {
            dict set result $name [expr {$ya * pow($yb / $ya, $t)}]
        } else {
            dict set result $name [expr {$ya + $t * ($yb - $ya)}]
        }
    }
    return $result
}

# ==================================================================
# Read and check
# ==================================================================

proc tables::read {path} {
    variable columns
    variable quantities
    variable id_floor

    if {![file exists $path]} { error "tables: $path: no such file" }
    if {[catch {open $path} fh]} { error "tables: $path: $fh" }
    set text [::read $fh]
    close $fh

    # Header
    set lines [split $text \n]
    set number 0
    foreach line $lines {
        incr number
        if {![string match #* $line] && [string trim $line] ne ""} { break }
    }
    set header [string trim [lindex $lines $number-1]]
    if {$header ne [join $columns ,]} {
        if {[regexp {^[a-z_]+(,[a-z_]+)*$} $header]} {
            error "tables: $path line $number: header is '$header',\
                expected '[join $columns ,]'"
        }
        error "tables: $path: no header, expected '[join $columns ,]'"
    }

    # Rows
    # Points and axes are arrays, keyed by axis values normalized so that
    # 0.5 and 0.50 are one point.
    set width [llength $columns]
    set format "%4\[a-z\][string repeat ,%g [expr {$width - 1}]]%c"
    set sinks [lrepeat [expr {$width + 1}] ignored]
    foreach column {type l vsb vds vgs} { array set axis_$column {} }
    foreach line [lrange $lines $number end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "tables: $path line $number: [llength $fields] fields,\
                expected $width"
        }
        # A whole good line scans to exactly its fields and holds no letter
        # but the exponent's, so the field checks run only to name a fault.
        if {[scan $line $format {*}$sinks] != $width
                || [string range $line 0 4] ni {nfet, pfet,}
                || [regexp {[a-df-zA-DF-Z]} [string range $line 5 end]]} {
            set type [lindex $fields 0]
            if {$type ni {nfet pfet}} {
                error "tables: $path line $number: type '$type' is not nfet or pfet"
            }
            foreach column [lrange $columns 1 end] field [lrange $fields 1 end] {
                if {![string is double -strict $field]
                        || [string match -nocase *nan* $field]
                        || [string match -nocase *inf* $field]} {
                    error "tables: $path line $number: $column '$field' is not a number"
                }
            }
        }
        lassign $fields type l vsb vds vgs
        if {$vds <= 0} {
            error "tables: $path line $number: V_DS is $vds, the sweep\
                must start above 0"
        }
        if {$l <= 0} {
            error "tables: $path line $number: L is $l, must be above 0"
        }
        set l [expr {double($l)}]
        set vsb [expr {double($vsb)}]
        set vds [expr {double($vds)}]
        set vgs [expr {double($vgs)}]
        set axis_type($type) 1
        set axis_l($l) 1
        set axis_vsb($vsb) 1
        set axis_vds($vds) 1
        set axis_vgs($vgs) 1
        set key "$type $l $vsb $vds $vgs"
        if {[info exists points($key)]} {
            error "tables: $path line $number: second row for\
                $type L [lindex $fields 1] V_SB [lindex $fields 2] V_DS [lindex $fields 3] V_GS [lindex $fields 4]"
        }
        set points($key) [lrange $fields 5 end]
    }

    # Grid
    if {[array size points] == 0} { error "tables: $path: no rows" }
    foreach type {nfet pfet} {
        if {![info exists axis_type($type)]} {
            error "tables: $path: incomplete grid, no $type rows"
        }
    }
    foreach column {l vsb vds vgs} {
        set grid($column) [lsort -real [array names axis_$column]]
    }
    set expected [expr {2 * [llength $grid(l)] * [llength $grid(vsb)]
                        * [llength $grid(vds)] * [llength $grid(vgs)]}]
    if {[array size points] != $expected} {
        foreach type {nfet pfet} {
            foreach l $grid(l) {
                foreach vsb $grid(vsb) {
                    foreach vds $grid(vds) {
                        foreach vgs $grid(vgs) {
                            if {![info exists points([list $type $l $vsb $vds $vgs])]} {
                                error "tables: $path: incomplete grid, [array size points]\
                                    of $expected points, first missing $type L $l\
                                    V_SB $vsb V_DS $vds V_GS $vgs"
                            }
                        }
                    }
                }
            }
        }
    }

    # Curves
    # Each quantity of one type and L is a flat list indexed by
    # (V_SB, V_DS, V_GS), V_GS fastest.
    set data [dict create]
    foreach type {nfet pfet} {
        foreach l $grid(l) {
            foreach quantity $quantities { set flat($quantity) {} }
            foreach vsb $grid(vsb) {
                foreach vds $grid(vds) {
                    set previous ""
                    set reached 0
                    foreach vgs $grid(vgs) {
                        set values $points($type $l $vsb $vds $vgs)
                        foreach quantity $quantities value $values {
                            lappend flat($quantity) $value
                        }
                        set id [lindex $values 0]
                        if {$previous ne "" && $previous > $id_floor && $id < $previous} {
                            error "tables: $path: I_D of $type L $l V_SB $vsb V_DS $vds\
                                falls from $previous to $id A/um at V_GS $vgs,\
                                not monotonic above $id_floor A/um"
                        }
                        if {$id > $id_floor} { set reached 1 }
                        set previous $id
                    }
                    if {!$reached} {
                        error "tables: $path: I_D of $type L $l V_SB $vsb V_DS $vds\
                            never exceeds $id_floor A/um, so its monotonic check\
                            cannot run"
                    }
                }
            }
            foreach quantity $quantities {
                dict set data $type $l $quantity $flat($quantity)
            }
        }
    }

    return [dict create path $path lengths $grid(l) vsb $grid(vsb) \
        vds $grid(vds) vgs $grid(vgs) data $data]
}

# ==================================================================
# Lookups
# ==================================================================

# Interval of value on a sorted axis: index and fraction
proc tables::locate {axis value what} {
    set n [llength $axis]
    set first [lindex $axis 0]
    set last [lindex $axis end]
    set slack [expr {1e-9 * max(1.0, abs($first), abs($last))}]
    if {![string is double -strict $value] || $value < $first - $slack
            || $value > $last + $slack} {
        error "tables: $what $value is outside the table ($first to $last)"
    }
    if {$n == 1} { return {0 0.0} }
    set low 0
    set high [expr {$n - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $axis $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [lindex $axis $low]
    set b [lindex $axis $high]
    set fraction [expr {($value - $a) / ($b - $a)}]
    return [list $low [expr {min(1.0, max(0.0, $fraction))}]]
}

proc tables::curves {table type l} {
    if {$type ni {nfet pfet}} { error "tables: type '$type' is not nfet or pfet" }
    if {![string is double -strict $l]} { error "tables: L '$l' is not a number" }
    foreach length [dict get $table lengths] {
        if {abs($length - $l) <= 1e-9 * $length} {
            return [dict get $table data $type $length]
        }
    }
    error "tables: L $l um is not in the table ([join [dict get $table lengths] {, }] um)"
}

# Weights of the corners around (vds, vsb) as {offset weight} pairs
proc tables::plane {table vds vsb} {
    set nvgs [llength [dict get $table vgs]]
    set nvds [llength [dict get $table vds]]
    set nvsb [llength [dict get $table vsb]]
    lassign [locate [dict get $table vds] $vds V_DS] i fd
    lassign [locate [dict get $table vsb] $vsb V_SB] j fs
    set pairs {}
    foreach dj {0 1} ws [list [expr {1.0 - $fs}] $fs] {
        foreach di {0 1} wd [list [expr {1.0 - $fd}] $fd] {
            set weight [expr {$ws * $wd}]
            if {$weight == 0.0} { continue }
            set jj [expr {min($j + $dj, $nvsb - 1)}]
            set ii [expr {min($i + $di, $nvds - 1)}]
            lappend pairs [expr {($jj * $nvds + $ii) * $nvgs}] $weight
        }
    }
    return $pairs
}

# One quantity along the V_GS axis at (vds, vsb)
proc tables::along {flat pairs nvgs} {
    set result {}
    for {set k 0} {$k < $nvgs} {incr k} {
        set sum 0.0
        foreach {offset weight} $pairs {
            set sum [expr {$sum + $weight * [lindex $flat [expr {$offset + $k}]]}]
        }
        lappend result $sum
    }
    return $result
}

proc tables::lookup {table type l quantity vgs vds vsb} {
    variable quantities
    if {$quantity ni $quantities} {
        error "tables: unknown quantity '$quantity', expected one of $quantities"
    }
    set flat [dict get [curves $table $type $l] $quantity]
    set nvgs [llength [dict get $table vgs]]
    lassign [locate [dict get $table vgs] $vgs V_GS] k fg
    set pairs [plane $table $vds $vsb]
    set k1 [expr {min($k + 1, $nvgs - 1)}]
    set sum 0.0
    foreach {offset weight} $pairs {
        set a [lindex $flat [expr {$offset + $k}]]
        set b [lindex $flat [expr {$offset + $k1}]]
        set sum [expr {$sum + $weight * ($a + $fg * ($b - $a))}]
    }
    return $sum
}

proc tables::point {table type l vgs vds vsb} {
    variable quantities
    set result [dict create vgs $vgs]
    foreach quantity $quantities {
        dict set result $quantity [lookup $table $type $l $quantity $vgs $vds $vsb]
    }
    return $result
}

proc tables::at_id {table type l id_per_um vds vsb} {
    return [point $table $type $l [vgs_at_id $table $type $l $id_per_um $vds $vsb] $vds $vsb]
}

# V_GS at a current density, by bisection on the grid of V_GS where I_D
# rises above id_floor, and linear between the two points around it
proc tables::vgs_at_id {table type l id_per_um vds vsb} {
    variable id_floor
    if {![string is double -strict $id_per_um] || $id_per_um <= 0} {
        error "tables: I_D '$id_per_um' A/um must be a positive number"
    }
    set flat [dict get [curves $table $type $l] id]
    set axis [dict get $table vgs]
    set nvgs [llength $axis]
    set pairs [plane $table $vds $vsb]
    set high [expr {$nvgs - 1}]
    set top [sum_at $flat $pairs $high]
    if {$top > $id_floor && $id_per_um <= $top} {
        set low $high
        set bottom $top
        # the lowest grid point still above the floor and above the target
        set lower 0
        while {$high - $lower > 1} {
            set middle [expr {($high + $lower) / 2}]
            set value [sum_at $flat $pairs $middle]
            if {$value > $id_floor && $value >= $id_per_um} {
                set high $middle
            } else {
                set lower $middle
            }
        }
        set b [sum_at $flat $pairs $high]
        set a [sum_at $flat $pairs $lower]
        if {$a <= $id_per_um && $id_per_um <= $b && $b > $id_floor} {
            set t [expr {$b > $a ? ($id_per_um - $a) / ($b - $a) : 0.0}]
            set v [lindex $axis $lower]
            return [expr {$v + $t * ([lindex $axis $high] - $v)}]
        }
    }
    set id [along $flat $pairs $nvgs]
    for {set k [expr {$nvgs - 1}]} {$k > 0} {incr k -1} {
        if {[lindex $id $k] <= $id_floor} { break }
    }
    error "tables: I_D $id_per_um A/um of $type L $l is outside the table\
        at V_DS $vds V_SB $vsb ([format %.3g [lindex $id $k]] to\
        [format %.3g [lindex $id end]] A/um)"
}

# one quantity at grid index k of V_GS, weighted over the (vds, vsb) plane
proc tables::sum_at {flat pairs k} {
    set sum 0.0
    foreach {offset weight} $pairs {
        set sum [expr {$sum + $weight * [lindex $flat [expr {$offset + $k}]]}]
    }
    return $sum
}

# Greatest gm/ID above id_floor at (vds, vsb), the weak-inversion plateau
proc tables::gmid_max {table type l vds vsb} {
    variable id_floor
    set curve [curves $table $type $l]
    set nvgs [llength [dict get $table vgs]]
    set pairs [plane $table $vds $vsb]
    set most 0.0
    foreach id [along [dict get $curve id] $pairs $nvgs] gm [along [dict get $curve gm] $pairs $nvgs] {
        if {$id > $id_floor} { set most [expr {max($most, $gm / $id)}] }
    }
    if {$most <= 0} { error "tables: $type L $l carries no current above $id_floor A/um at V_DS $vds V_SB $vsb" }
    return $most
}

proc tables::at_gmid {table type l gmid vds vsb} {
    variable id_floor
    if {![string is double -strict $gmid] || $gmid <= 0} {
        error "tables: gm/ID '$gmid' /V must be a positive number"
    }
    set curve [curves $table $type $l]
    set axis [dict get $table vgs]
    set nvgs [llength $axis]
    set pairs [plane $table $vds $vsb]
    set id [along [dict get $curve id] $pairs $nvgs]
    set gm [along [dict get $curve gm] $pairs $nvgs]

    # Search down from strong inversion, where gm/ID is least
    set least ""
    set most ""
    for {set k [expr {$nvgs - 1}]} {$k > 0} {incr k -1} {
        set id1 [lindex $id $k]
        set id0 [lindex $id $k-1]
        if {$id0 <= $id_floor} { break }
        set gm1 [lindex $gm $k]
        set gm0 [lindex $gm $k-1]
        set r1 [expr {$gm1 / $id1}]
        set r0 [expr {$gm0 / $id0}]
        if {$least eq ""} { set least $r1 }
        set most [expr {max($most eq "" ? $r1 : $most, $r0)}]
        if {($r0 - $gmid) * ($r1 - $gmid) <= 0} {
            # gm and I_D are linear in V_GS on the interval
            set denominator [expr {($gm1 - $gm0) - $gmid * ($id1 - $id0)}]
            set t [expr {$denominator != 0 ? ($gmid * $id0 - $gm0) / $denominator : 0.0}]
            set t [expr {min(1.0, max(0.0, $t))}]
            set a [lindex $axis $k-1]
            set vgs [expr {$a + $t * ([lindex $axis $k] - $a)}]
            return [point $table $type $l $vgs $vds $vsb]
        }
    }
    if {$least eq ""} {
        error "tables: gm/ID $gmid /V of $type L $l: no current above\
            $id_floor A/um at V_DS $vds V_SB $vsb"
    }
    error "tables: gm/ID $gmid /V of $type L $l is outside the table at\
        V_DS $vds V_SB $vsb ([format %.3g $least] to [format %.3g $most] /V)"
}
