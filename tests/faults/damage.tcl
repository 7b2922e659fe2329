# ------------------------------------------------------------------
# damage.tcl   deliberate test bug: scales one value of sizes.tcl
# ------------------------------------------------------------------

# This script plants a deliberate test bug for signoff's faults check. It
# multiplies one value of one device in a built sizes file, in place, and
# never belongs in a product flow.

proc fail {message} {
    puts stderr "damage: $message"
    exit 1
}

set usage "usage: tclsh tests/faults/damage.tcl DEVICE KEY FACTOR ?SIZES?"
if {[llength $argv] < 3 || [llength $argv] > 4} {
    fail $usage
}
lassign $argv device key factor path
if {$path eq ""} {
    set path build/opamp/sizes.tcl
}

if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $factor]} {
    fail "factor '$factor' is not a number"
}
if {!([scan $factor %g] > 0) || [scan $factor %g] >= 1e300} {
    fail "factor $factor must be positive and finite"
}
set factor [scan $factor %g]

# ==================================================================
# Sizes as written
# ==================================================================

if {![file isfile $path]} {
    fail "no file $path"
}

# The file is read with the tool's own reader, so a garbled file is
# refused here and not by the view builders later.
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib kilnsize spec.tcl]
if {[catch {spec::read_variable $path sizes damage} sizes]} {
    fail [regsub {^damage: } $sizes ""]
}
set channel [open $path r]
set text [read $channel]
close $channel
if {[catch {dict size $sizes}]} {
    fail "$path: sizes is not a dict"
}
if {![dict exists $sizes $device]} {
    fail "$path has no device $device"
}
set size [dict get $sizes $device]
if {[catch {dict size $size}] || ![dict exists $size $key]} {
    fail "$device in $path has no key $key"
}
set old [dict get $size $key]
if {![string is double -strict $old]} {
    fail "$device $key is '$old', not a number"
}
set new [expr {$old * $factor}]
if {$key in {nf units} && $new != round($new)} {
    fail "$device $key would become $new, not a whole number"
}

# ==================================================================
# Damaged copy
# ==================================================================

# Only the device's own line is rewritten, so the generator line stays
# first and every other line keeps its text.
set lines [split $text \n]
set found {}
set index 0
foreach line $lines {
    if {[regexp {^(\s*)(\S+)(\s+)\{(.*)\}\s*$} $line -> indent name gap body] && $name eq $device} {
        lappend found $index
    }
    incr index
}
if {[llength $found] != 1} {
    fail "$path has [llength $found] lines for $device, not one"
}
set index [lindex $found 0]
regexp {^(\s*)(\S+)(\s+)\{(.*)\}\s*$} [lindex $lines $index] -> indent name gap body
if {[catch {dict get $body $key}] || [dict get $body $key] ne $old} {
    fail "$path: the line of $device does not hold $key $old"
}
dict set body $key [format %.6g $new]
lset lines $index "$indent$name$gap\{$body\}"

set note "# damaged by tests/faults/damage.tcl, a deliberate test bug: $device $key times [format %g $factor]"
set lines [linsert $lines 1 $note]

set channel [open $path w]
puts -nonewline $channel [join $lines \n]
close $channel
puts "damage: $path: $device $key $old -> [format %.6g $new]"
