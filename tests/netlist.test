# ------------------------------------------------------------------
# netlist.test   sizes reader and schematic netlist writer
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases netlist]
foreach file {topology spec tables linear predict sizing netlist nodesets report check} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# ==================================================================
# Helpers
# ==================================================================

# The cases are variants of good.tcl, each with one edit, written to a
# scratch folder so that the full set of sizes stands in one file.
set variants {
    broken.tcl     {"\n\}" "\n"}
    no_rz.tcl      {"    RZ    {model sky130_fd_pr__res_xhigh_po_1p41 l 0.95 units 1}\n" ""}
    no_sizes.tcl   {"set sizes \{" "set size \{"}
    units_zero.tcl {"MB    {w 4 l 2 nf 1 units 1}" "MB    {w 4 l 2 nf 1 units 0}"}
    no_width.tcl   {"MB    {w 4 l 2 nf 1 units 1}" "MB    {l 2 nf 1 units 1}"}
    wide_mp.tcl    {"MP    {w 404 l 0.5 nf 50 units 1}" "MP    {w 1004.3 l 0.5 nf 110 units 1}"}
}

proc case {name} {
    set good [file join $::cases good.tcl]
    if {![dict exists $::variants $name]} { return [file join $::cases $name] }
    set fh [open $good]
    set text [read $fh]
    close $fh
    set edited [string map [dict get $::variants $name] $text]
    if {$edited eq $text} { error "case $name: the edit does not apply to good.tcl" }
    set path [file join [scratch] $name]
    set fh [open $path w]
    puts -nonewline $fh $edited
    close $fh
    return $path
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

# Lines of the netlist written from a sizes case
proc netlist_of {name} {
    set path [file join [scratch] kiln_opamp.spice]
    netlist::write [netlist::read_sizes [case $name]] $path
    set fh [open $path]
    set lines [split [string trimright [read $fh] \n] \n]
    close $fh
    return $lines
}

# Instance lines by name
proc instances {lines} {
    set result {}
    foreach line $lines {
        if {[string match X* $line]} { dict set result [lindex $line 0] $line }
    }
    return $result
}

# Parameter NAME=value of an instance line
proc parameter {line name} {
    if {![regexp "\\y$name=(\\S+)" $line -> value]} { error "no $name= in '$line'" }
    return $value
}

set allowed {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8 sky130_fd_pr__cap_mim_m3_1
             sky130_fd_pr__res_xhigh_po_*}

# ==================================================================
# Sizes reader
# ==================================================================

test read-good {a complete sizes file reads with every device} -body {
    set sizes [netlist::read_sizes [case good.tcl]]
    list [expr {[lsort [dict keys $sizes]] eq [lsort [topology::names]]}] [dict get $sizes M1]
} -result {1 {w 54 l 2 nf 6 units 2}}

test read-missing {missing file fails} -body {
    failure { netlist::read_sizes [case no_such.tcl] }
} -match glob -result {sizes: cannot read *no_such.tcl}

test read-no-sizes {a file that sets no sizes fails} -body {
    failure { netlist::read_sizes [case no_sizes.tcl] }
} -match glob -result {sizes: *no_sizes.tcl sets no sizes}

test read-no-device {a file without RZ fails} -body {
    failure { netlist::read_sizes [case no_rz.tcl] }
} -result {sizes: no entry for RZ}

test read-broken {a file that is not valid Tcl fails} -body {
    failure { netlist::read_sizes [case broken.tcl] }
} -match glob -result {sizes: *broken.tcl: missing close-brace}

# ==================================================================
# Netlist writer
# ==================================================================

set lines [netlist_of good.tcl]
set found [instances $lines]

test write-first-line {the netlist names its generator first} -body {
    lindex $lines 0
} -result {* kilnsize netlist: generated from sizes.tcl, do not edit}

test write-subckt {subcircuit header and end} -body {
    list [lsearch -all -inline -glob $lines .subckt*] [lsearch -all -inline -glob $lines .ends*] \
        [lindex $lines end]
} -result {{{.subckt kiln_opamp VDD VSS INP INN OUT IBIAS}} {{.ends kiln_opamp}} {.ends kiln_opamp}}

test write-line-count {one line per finger of each transistor unit, one per passive unit} -body {
    set sizes [netlist::read_sizes [case good.tcl]]
    set lines_expected 0
    foreach name [topology::names] {
        set size [dict get $sizes $name]
        set fingers [expr {[dict exists $size nf] ? [dict get $size nf] : 1}]
        incr lines_expected [expr {[dict get $size units] * $fingers}]
    }
    list $lines_expected [dict size $found] [llength [lsearch -all -glob $lines X*]]
} -result {159 159 159}

test write-units {two units of six fingers give XM1_1_1 to XM1_2_6 at w/12 each} -body {
    set result {}
    foreach name {XM1_1_1 XM1_1_6 XM1_2_1 XM1_2_6 XM3_1_1 XM3_2_4 XMDL_1 XMDL_2} {
        set line [dict get $found $name]
        lappend result [parameter $line W] [parameter $line nf]
    }
    list $result [lmap name {XM1 XM1_1 XM1_3 XM1_1_7 XM1_3_1 XMDL XMDL_1_1} { dict exists $found $name }]
} -result {{4.5 1 4.5 1 4.5 1 4.5 1 4.88 1 4.88 1 4.88 1 4.88 1} {0 0 0 0 0 0 0}}

test write-units-odd {MDP at 9 um in two units gives 4.5 um each} -body {
    lmap name {XMDP_1 XMDP_2} { parameter [dict get $found $name] W }
} -result {4.5 4.5}

test write-units-mim {three capacitor units each keep the full plate} -body {
    lmap name {XCC_1 XCC_2 XCC_3} {
        set line [dict get $found $name]
        list [parameter $line W] [parameter $line L]
    }
} -result {{27.6 27.6} {27.6 27.6} {27.6 27.6}}

test write-one-unit {a single unit of one finger keeps its name and width} -body {
    set line [dict get $found XMB]
    list [lrange $line 1 5] [parameter $line W] [parameter $line L] [parameter $line nf]
} -result {{IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8} 4 2 1}

test write-one-unit-fingers {MP in one unit of 50 fingers gives XMP_1 to XMP_50 at 8.08 um} -body {
    set names [lsort -dictionary [lmap name [dict keys $found] {
        if {[string match XMP_* $name]} { set name } else continue
    }]]
    set shapes [lsort -unique [lmap name $names {
        set line [dict get $found $name]
        list [lrange $line 1 5] [parameter $line W] [parameter $line L] [parameter $line nf]
    }]]
    list [llength $names] [lindex $names 0] [lindex $names end] $shapes [dict exists $found XMP]
} -result {50 XMP_1 XMP_50 {{{OUT X VDD VDD sky130_fd_pr__pfet_01v8} 8.08 0.5 1}} 0}

test write-finger-widths {the fingers of every transistor add up to its width} -body {
    set sizes [netlist::read_sizes [case good.tcl]]
    set bad {}
    foreach name [topology::names] {
        if {[topology::kind $name] ni {nfet pfet}} continue
        set total 0.0
        dict for {instance line} $found {
            if {[regexp "^X${name}(_\\d+)*\$" $instance]} {
                set total [expr {$total + [parameter $line W]}]
            }
        }
        set w [dict get $sizes $name w]
        if {abs($total - $w) > 1e-9 * $w} { lappend bad [list $name $w $total] }
    }
    set bad
} -result {}

test write-nf-one {every transistor line has nf=1} -body {
    set bad {}
    dict for {instance line} $found {
        if {[regexp {sky130_fd_pr__[np]fet_01v8} $line] && [parameter $line nf] ne "1"} { lappend bad $instance }
    }
    set bad
} -result {}

test write-resistor {a resistor has its ends, the VSS body and its length} -body {
    dict get $found XRZ
} -result {XRZ nc OUT VSS sky130_fd_pr__res_xhigh_po_1p41 L=0.95}

test write-no-m {no m= anywhere} -body {
    lsearch -all -inline -regexp -nocase $lines {\ym\s*=}
} -result {}

test write-models {every instance uses one allowed kit model} -body {
    set bad {}
    dict for {name line} $found {
        set models [lsearch -all -inline -glob $line sky130*]
        set ok [expr {[llength $models] == 1}]
        foreach model $models {
            if {![llength [lmap pattern $::allowed {
                    if {[string match $pattern $model]} { set pattern } else continue }]]} {
                set ok 0
            }
        }
        if {!$ok} { lappend bad $line }
    }
    set bad
} -result {}

test write-nets {every instance is on the nets of its device} -body {
    set bad {}
    dict for {instance line} $found {
        regsub {(_[0-9]+)+$} [string range $instance 1 end] "" name
        set nets [topology::nets $name]
        if {[lrange $line 1 [llength $nets]] ne $nets} { lappend bad $instance }
    }
    set bad
} -result {}

test write-no-width {a transistor without a width fails and leaves no file} -body {
    set path [file join [scratch] kiln_opamp.spice]
    set sizes [netlist::read_sizes [case no_width.tcl]]
    list [expr {[failure { netlist::write $sizes $path }] ne "no error"}] [file exists $path]
} -result {1 0}

test write-units-zero {a device in no units fails} -body {
    set path [file join [scratch] kiln_opamp.spice]
    set sizes [netlist::read_sizes [case units_zero.tcl]]
    failure { netlist::write $sizes $path }
} -match glob -result {*MB*}

# 1004.3 um in 110 fingers is 9.13 um a finger
test write-wide-width {a 1004.3 um MP is written as 110 fingers of 9.13 um} -body {
    set wide [instances [netlist_of wide_mp.tcl]]
    set widths {}
    dict for {instance line} $wide {
        if {[string match XMP_* $instance]} { lappend widths [parameter $line W] }
    }
    list [llength $widths] [lsort -unique $widths] [format %.6g [tcl::mathop::+ {*}$widths]]
} -result {110 9.13 1004.3}

# ==================================================================
# Instance names
# ==================================================================

# MP in three fingers, M1 in two units of two fingers, MB alone, and
# neighbours whose names start with the same letters
set small {* small netlist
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
XMPB_1 nbp nbp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1
* XMN_1 OUT Y VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1
.ends kiln_opamp
}

test instances-fingers {one unit of three fingers} -body {
    netlist::instances $small MP
} -result {XMP_1 XMP_2 XMP_3}

test instances-units-fingers {two units of two fingers} -body {
    netlist::instances $small M1
} -result {XM1_1_1 XM1_1_2 XM1_2_1 XM1_2_2}

test instances-single {a single device, not its neighbours} -body {
    list [netlist::instances $small MB] [netlist::instances $small MPB] [netlist::instances $small MPR]
} -result {XMB XMPB_1 XMPR}

test instances-absent {a device that is not in the netlist, or only in a comment, has no instance} -body {
    list [netlist::instances $small MN] [netlist::instances $small M2]
} -result {{} {}}

test instances-written {the instances of a written netlist are its lines for the device} -body {
    set text [join $lines \n]
    list [llength [netlist::instances $text MP]] [llength [netlist::instances $text M1]] \
        [netlist::instances $text MD5] [netlist::instances $text CC]
} -result {50 12 {XMD5_1 XMD5_2 XMD5_3} {XCC_1 XCC_2 XCC_3}}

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
