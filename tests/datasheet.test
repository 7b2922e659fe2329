# ------------------------------------------------------------------
# datasheet.test   datasheet writer on a cut-down signoff run
# ------------------------------------------------------------------

package require tcltest 2
namespace import ::tcltest::*

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
foreach file {topology spec runread datasheet} {
    source [file join $root lib kilnsize $file.tcl]
}
cd $root

# The case run was judged by the configuration of its own commit, whose
# rows and faults it holds
set datasheet::config tests/cases/datasheet/opamp.toml

# ==================================================================
# Helpers
# ==================================================================

proc failure {script} {
    if {[catch {uplevel 1 $script} message]} { return $message }
    return "no error"
}

# Tests that show a fault of the writer run only with -constraints knownBug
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

proc put {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc text {path} {
    set channel [open $path]
    set content [read $channel]
    close $channel
    return $content
}

# A copy of the case run, with each string map EDIT applied to its FILE;
# an edit that changes nothing is an error of the test
proc run_copy {args} {
    set run [file join [scratch] run]
    file copy [file join $::cases run] $run
    foreach {file edit} $args {
        set path [file join $run $file]
        set old [text $path]
        set new [string map $edit $old]
        if {$new eq $old} { error "the edit $edit changes nothing in $file" }
        put $path $new
    }
    return $run
}

# A copy of the case run with regsub PATTERN REPLACEMENT applied to the
# lines of values.csv; a pattern that matches nothing is an error of the
# test
proc values_copy {pattern replacement} {
    set run [run_copy]
    set path [file join $run spec values.csv]
    if {![regsub -line -all $pattern [text $path] $replacement new]} {
        error "$pattern matches nothing in values.csv"
    }
    put $path $new
    return $run
}

# A copy of the case run with report.json rewritten by a python3 snippet
# that changes the dict 'report'
proc report_copy {code} {
    set run [run_copy]
    set path [file join $run report.json]
    exec python3 -c "import json, sys\nreport = json.load(open(sys.argv\[1\]))\n$code\njson.dump(report, open(sys.argv\[1\], 'w'), indent=1)" $path
    return $run
}

# ==================================================================
# Plots stand-in
# ==================================================================

# A 1 by 1 grey PNG file
proc png_chunk {type data} {
    set body [encoding convertto ascii $type]$data
    return [binary format I [string length $data]]$body[binary format I [zlib crc32 $body]]
}
proc png {} {
    set header [binary format IIccccc 1 1 8 0 0 0 0]
    set pixels [zlib compress [binary format cc 0 128]]
    return "\x89PNG\r\n\x1a\n[png_chunk IHDR $header][png_chunk IDAT $pixels][png_chunk IEND {}]"
}

# plots::draw as the writer calls it. stub_fault names a plot and what
# goes wrong with it: absent from the dict, no file, an empty file, a
# text file, or an error of the whole call.
set stub_fault {}
set stub_calls {}
namespace eval plots {}
proc plots::draw {run gds out} {
    lappend ::stub_calls [list $run $gds $out]
    lassign $::stub_fault broken how
    if {$how eq "error"} { error "gnuplot exited 1 on $out/kiln_opamp_$broken.png" }
    set result {}
    foreach name {bode step_small step_large offset layout} {
        set path [file join $out kiln_opamp_$name.png]
        if {$name eq $broken} {
            switch -- $how {
                absent { continue }
                nofile { dict set result $name $path; continue }
                empty  { put $path "" }
                text   { put $path "set terminal png\n" }
            }
        } else {
            set channel [open $path wb]
            puts -nonewline $channel [png]
            close $channel
        }
        dict set result $name $path
    }
    return $result
}

# Error of the writer on RUN, and the files it left in a fresh OUT
proc refused {run {gds build/opamp/kiln_opamp.gds}} {
    set out [file join [scratch] doc]
    set message [failure { datasheet::write $run $out $gds }]
    return [list $message [lsort [glob -nocomplain -tails -directory $out *]]]
}

# The datasheet of RUN as text
proc written {run} {
    set out [file join [scratch] doc]
    text [datasheet::write $run $out]
}

# The list-tables of a datasheet, each a list of rows of cells, read
# apart from the writer's own code
proc tables {rst} {
    set result {}
    set table {}
    set inside 0
    foreach line [split $rst \n] {
        if {[string match ".. list-table::*" $line]} {
            set inside 1
            set table {}
            continue
        }
        if {!$inside} { continue }
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            lappend table [list $cell]
        } elseif {[regexp {^     - (.*)$} $line -> cell]} {
            lset table end [concat [lindex $table end] [list $cell]]
        } elseif {![regexp {^(   :|$)} $line]} {
            lappend result $table
            set inside 0
        }
    }
    if {$inside} { lappend result $table }
    return $result
}

# Rows of the tables whose header starts with FIRST and SECOND, by the
# first cell
proc rows {rst first {second ""}} {
    set result {}
    foreach table [tables $rst] {
        if {[lindex $table 0 0] ne $first} { continue }
        if {$second ne "" && [lindex $table 0 1] ne $second} { continue }
        foreach row [lrange $table 1 end] {
            dict set result [string trim [lindex $row 0] `] $row
        }
    }
    return $result
}

# The performance rows of a datasheet, by row name, as a dict of column
# to cell
proc performance {rst} {
    set result {}
    set columns {Row Description Limit Min Typ Max Unit Worst Status}
    dict for {name row} [rows $rst Row] {
        set cells {}
        foreach column $columns cell $row { dict set cells $column $cell }
        dict set result $name $cells
    }
    return $result
}

# Names of the [[spec]] rows of a TOML file, read line by line
proc spec_names {path} {
    set names {}
    set inside 0
    foreach line [split [text $path] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} { set inside [expr {$table eq "spec"}] }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { lappend names $name }
    }
    return $names
}

# Half a unit of the last digit of a printed figure
proc half_digit {printed} {
    if {[regexp {\.(\d+)$} $printed -> decimals]} {
        return [expr {0.5 * 10.0 ** -[string length $decimals]}]
    }
    return 0.5
}

set case_rst [written [file join $cases run]]

# ==================================================================
# Rows of the specification
# ==================================================================

test rows-every "every row of the limits file and of opamp.toml stands once in the performance tables" -body {
    set rows [performance $case_rst]
    set missing {}
    foreach name [concat [spec_names signoff/opamp.limits.toml] [spec_names $datasheet::config]] {
        if {![dict exists $rows $name]} { lappend missing $name }
    }
    list $missing [expr {[dict size $rows] == [llength [spec_names signoff/opamp.limits.toml]] + [llength [spec_names $datasheet::config]]}]
} -result {{} 1}

test rows-limits "limits and units are those of the limits file" -body {
    set rows [performance $case_rst]
    lmap name {dc_gain supply_current systematic_offset noise_1m area} {
        list [dict get $rows $name Limit] [dict get $rows $name Unit]
    }
} -result {{{min 60} dB} {{max 400} uA} {{min -5, max 5} mV} {{max 20} nV/rtHz} {{max 15000} um2}}

test rows-status "binding and stretch rows read met, missed, stretch met and stretch missed" -body {
    set rows [performance $case_rst]
    lmap name {dc_gain phase_margin_70 psrr_1k icmr_low_inside} { dict get $rows $name Status }
} -result {met {stretch, met} {stretch, missed} met}

test rows-area "the area row has its one value as typical, from the layout" -body {
    set row [dict get [performance $case_rst] area]
    list [dict get $row Min] [dict get $row Typ] [dict get $row Max] [dict get $row Worst]
} -result [list {\-} 13014 {\-} layout]

test rows-tt-only "a row judged at tt alone gives its one value three times" -body {
    set row [dict get [performance $case_rst] model_gbw]
    list [expr {[dict get $row Min] eq [dict get $row Typ] && [dict get $row Typ] eq [dict get $row Max]}] [dict get $row Worst]
} -result {1 tt}

test rows-missing-value "a row without its value at a corner stops the writer, and nothing is written" -body {
    set edits {
        {^gbw,ss_hot,.*\n} {}
        {^offset_sigma,"ff_cold, .*\n} {}
        {^area,.*\n} {}
        {^model_gbw,tt,} {model_gbw,ss_hot,}
    }
    set result {}
    foreach {pattern replacement} $edits {
        lappend result [refused [values_copy $pattern $replacement]]
    }
    set result
} -match glob -result {{{datasheet: */values.csv has no gbw value at ss_hot} {}} {{datasheet: */values.csv has no offset_sigma value at ff_cold} {}} {{datasheet: */values.csv gives area 0 times, not once} {}} {{datasheet: */values.csv has no model_gbw value at tt} {}}}

test rows-whole-row "a row of the limits file with no value at all stops the writer" -body {
    set run [run_copy]
    set path [file join $run spec values.csv]
    put $path [join [lsearch -all -inline -not [split [text $path] \n] slew_fall,*] \n]
    refused $run
} -match glob -result {{datasheet: */values.csv has no slew_fall value at tt} {}}

test rows-twice "a row given twice at a corner stops the writer" -body {
    refused [values_copy {^gbw,tt,.*$} "&\ngbw,tt,7.7,MHz,layout"]
} -match glob -result {{datasheet: */values.csv gives gbw 2 times at tt} {}}

test rows-unit "a value in another unit than its row stops the writer" -body {
    refused [values_copy {^(gbw,tt,[^,]*),MHz} {\1,kHz}]
} -match glob -result {{datasheet: */values.csv:5: gbw is in 'kHz', not 'MHz'} {}}

# ==================================================================
# Least, typical, greatest and worst
# ==================================================================

set min_row {name gbw min 5 unit MHz}
set max_row {name supply_current max 400 unit uA}
set both_row {name systematic_offset min -5 max 5 unit mV}

proc judged {row values} {
    set result [datasheet::judge $row $values tt]
    list [dict get $result min] [dict get $result typ] [dict get $result max] [dict get $result worst] [dict get $result outcome]
}

test worst-min "a min row's worst corner is its least value, in either order" -body {
    list [judged $min_row {tt 7 ss_hot 5.5 ff_cold 9}] [judged $min_row {tt 7 ss_hot 9 ff_cold 5.5}] \
        [judged $min_row {tt 5.5 ss_hot 9 ff_cold 7}]
} -result {{5.5 7 9 ss_hot met} {5.5 7 9 ff_cold met} {5.5 5.5 9 tt met}}

test worst-max "a max row's worst corner is its greatest value, in either order" -body {
    list [judged $max_row {tt 140 ss_hot 150 ff_cold 130}] [judged $max_row {tt 140 ss_hot 130 ff_cold 150}] \
        [judged $max_row {tt 150 ss_hot 130 ff_cold 140}]
} -result {{130 140 150 ss_hot met} {130 140 150 ff_cold met} {130 150 150 tt met}}

test worst-both "a row with both bounds is worst where it is nearest either bound" -body {
    list [judged $both_row {tt 1 ss_hot -4 ff_cold 4.5}] [judged $both_row {tt 1 ss_hot 4.5 ff_cold -4}] \
        [judged $both_row {tt 1 ss_hot -4.5 ff_cold 4}]
} -result {{-4 1 4.5 ff_cold met} {-4 1 4.5 ss_hot met} {-4.5 1 4 ss_hot met}}

test worst-equal "of equal values the first corner is named" -body {
    judged $min_row {tt 6 ss_hot 6 ff_cold 6}
} -result {6 6 6 tt met}

# ==================================================================
# Met and missed at the bounds
# ==================================================================

proc outcome {row value} {
    dict get [datasheet::judge $row [list ss_hot $value] tt] outcome
}

test bound-min "a min row is met at and just above its limit and missed just below" -body {
    list [outcome $min_row 5] [outcome $min_row 5.000001] [outcome $min_row 4.999999]
} -result {met met missed}

test bound-max "a max row is met at and just below its limit and missed just above" -body {
    list [outcome $max_row 400] [outcome $max_row 399.9999] [outcome $max_row 400.0001]
} -result {met met missed}

test bound-both "a row with both bounds is missed just past either one" -body {
    list [outcome $both_row -4.999999] [outcome $both_row -5.000001] \
        [outcome $both_row 4.999999] [outcome $both_row 5.000001]
} -result {met missed met missed}

test bound-stretch "a stretch row reads stretch, met or stretch, missed" -body {
    set row [dict merge $min_row {stretch true}]
    list [outcome $row 5.000001] [outcome $row 4.999999]
} -result {{stretch, met} {stretch, missed}}

test bound-none "a row without a bound stops the writer" -body {
    failure { datasheet::judge {name gbw unit MHz} {tt 7} tt }
} -result {datasheet: row gbw has no min and no max}

# The run's own verdict on each row must agree with the values, so a
# value moved past its limit reads missed only where the report says fail
test bound-written "dc_gain just past its limit reads missed, and just inside met, through the writer" -body {
    set below [values_copy {^dc_gain,ss_hot,[^,]*,} {dc_gain,ss_hot,59.99999,}]
    set path [file join $below report.json]
    exec python3 -c {
import json, sys
report = json.load(open(sys.argv[1]))
for item in report["checks"]["spec"]["items"]:
    if item["name"] == "dc_gain":
        item["status"] = "fail"
json.dump(report, open(sys.argv[1], "w"))
} $path
    set above [values_copy {^dc_gain,ss_hot,[^,]*,} {dc_gain,ss_hot,60.00001,}]
    list [dict get [performance [written $below]] dc_gain Status] [dict get [performance [written $below]] dc_gain Min] \
        [dict get [performance [written $above]] dc_gain Status] [dict get [performance [written $above]] dc_gain Min]
} -result {missed 60.00 met 60.00}

test bound-disagree "values that disagree with the report's spec check stop the writer" -body {
    list \
        [refused [values_copy {^dc_gain,ss_hot,[^,]*,} {dc_gain,ss_hot,59.99999,}]] \
        [refused [values_copy {^slew_rise,ss_hot,[^,]*,} {slew_rise,ss_hot,4.99,}]]
} -match glob -result {{{datasheet: */values.csv gives dc_gain as missed, the report's spec check as met} {}} {{datasheet: */values.csv gives slew_rise as stretch, missed, the report's spec check as stretch, met} {}}}

# ==================================================================
# Missing and garbled inputs
# ==================================================================

test report-missing "a run without report.json stops the writer" -body {
    set run [run_copy]
    file delete [file join $run report.json]
    refused $run
} -match glob -result {{datasheet: no file */report.json} {}}

test report-garbled "a report.json that does not parse or has no spec check stops the writer" -body {
    set truncated [string range [text [file join $cases run report.json]] 0 300]
    set result {}
    foreach content [list $truncated "" {["spec"]} {{"verdict": "OPEN", "checks": {"lef": {}}}} {{"checks": "spec"}}] {
        set run [run_copy]
        put [file join $run report.json] $content
        lappend result [lindex [refused $run] 0]
    }
    set result
} -match glob -result {{datasheet: */report.json is not JSON} {datasheet: */report.json is not JSON} {datasheet: */report.json has no spec check} {datasheet: */report.json has no spec check} {datasheet: */report.json has no spec check}}

test values-missing "a run without values.csv stops the writer" -body {
    set run [run_copy]
    file delete [file join $run spec values.csv]
    refused $run
} -match glob -result {{datasheet: no file */values.csv} {}}

test values-garbled "a values.csv with another header, a short line, an open quote or a word for a number stops the writer" -body {
    list \
        [lindex [refused [values_copy {^row,where,} {row,corner,}]] 0] \
        [lindex [refused [values_copy {^(gbw,tt,[^,]*),MHz,layout$} {\1}]] 0] \
        [lindex [refused [values_copy {"tt, sigma of 40 samples"} {"tt, sigma of 40 samples}]] 0] \
        [lindex [refused [values_copy {^gbw,tt,[^,]*,} {gbw,tt,nan,}]] 0] \
        [lindex [refused [values_copy {^gbw,tt,[^,]*,} {gbw,tt,,}]] 0] \
        [lindex [refused [values_copy {^row,where,value,unit,netlist$} {}]] 0]
} -match glob -result {{datasheet: *values.csv:1: header is 'row,corner,value,unit,netlist', not 'row,where,value,unit,netlist'} {datasheet: *values.csv:5: 'gbw,tt,*' does not have five fields} {datasheet: *values.csv:*: cannot read 'offset_sigma,"tt, sigma of 40 samples,*'} {datasheet: *values.csv:5: 'nan' is not a number} {datasheet: *values.csv:5: '' is not a number} {datasheet: *values.csv:2: header is 'dc_gain,tt,*,dB,layout', not 'row,where,value,unit,netlist'}}

test twoload-missing "a two-load log or one of its figures missing stops the writer" -body {
    set run [run_copy]
    file delete [file join $run spec twoload ff_cold post.log]
    list \
        [refused $run] \
        [refused [run_copy spec/twoload/ss_hot/run.log {zout_ohm {# zout}}]] \
        [refused [run_copy spec/twoload/tt/post.log {aol_err_db {aol_error_db}}]]
} -match glob -result {{{datasheet: no file */spec/twoload/ff_cold/post.log} {}} {{datasheet: */spec/twoload/ss_hot/run.log has no line 'zout_ohm = number'} {}} {{datasheet: */spec/twoload/tt/post.log has no line 'aol_err_db = number'} {}}}

test twoload-garbled "a two-load figure that is not a number, or given twice, stops the writer" -body {
    list \
        [lindex [refused [run_copy spec/twoload/tt/post.log {"rout_ohm = " "rout_ohm = nan\nrout_ohm = "}]] 0] \
        [lindex [refused [run_copy spec/twoload/ff_cold/run.log {"gain_open_db = " "gain_open_db = 85,68\n# "}]] 0] \
        [lindex [refused [run_copy spec/twoload/ss_hot/post.log {"aol_db = " "aol_db = 1\naol_db = "}]] 0]
} -match glob -result {{datasheet: */tt/post.log:1: 'nan' is not a number} {datasheet: */ff_cold/run.log:*: '85,68' is not a number} {datasheet: */ss_hot/post.log gives aol_db 2 times}}

test icmr-missing "an icmr log or one of its figures missing stops the writer" -body {
    set run [run_copy]
    file delete [file join $run spec icmr ss_hot run.log]
    list \
        [refused $run] \
        [refused [run_copy spec/icmr/tt/run.log {"low_v = " "# low_v "}]] \
        [refused [run_copy spec/icmr/ff_cold/post.log {high_margin_mv high_mv}]]
} -match glob -result {{{datasheet: no file */spec/icmr/ss_hot/run.log} {}} {{datasheet: */spec/icmr/tt/run.log has no line 'low_v = number'} {}} {{datasheet: */spec/icmr/ff_cold/post.log has no line 'high_margin_mv = number'} {}}}

test icmr-garbled "an icmr figure that is not a number, or given twice, stops the writer" -body {
    list \
        [lindex [refused [run_copy spec/icmr/tt/run.log {"high_v = 1.2375000000e+00" "high_v = nan"}]] 0] \
        [lindex [refused [run_copy spec/icmr/ss_hot/post.log {"low_margin_mv = 432.975" "low_margin_mv = 432,975"}]] 0] \
        [lindex [refused [run_copy spec/icmr/ff_cold/run.log {"low_v = " "low_v = 1\nlow_v = "}]] 0]
} -match glob -result {{datasheet: */tt/run.log:103: 'nan' is not a number} {datasheet: */ss_hot/post.log:2: '432,975' is not a number} {datasheet: */ff_cold/run.log gives low_v 2 times}}

test plot-missing "a plot that is absent, empty or not a PNG file, or a failed drawing, stops the writer and writes nothing" -body {
    set result {}
    foreach fault {{step_large absent} {offset nofile} {bode empty} {layout text} {step_small error}} {
        set ::stub_fault $fault
        try {
            lappend result [refused [file join $cases run]]
        } finally {
            set ::stub_fault {}
        }
    }
    set result
} -match glob -result {{{datasheet: plots::draw gave no step_large plot} {}} {{datasheet: no file */kiln_opamp_offset.png for the offset plot} {}} {{datasheet: */kiln_opamp_bode.png of the bode plot is not a PNG file} {}} {{datasheet: */kiln_opamp_layout.png of the layout plot is not a PNG file} {}} {{datasheet: plots::draw: gnuplot exited 1 on */kiln_opamp_step_small.png} {}}}

test plot-unloaded "the writer stops when plots::draw is not loaded" -body {
    rename plots::draw saved_draw
    try {
        refused [file join $cases run]
    } finally {
        rename saved_draw plots::draw
    }
} -result {{datasheet: plots::draw is not loaded (lib/kilnsize/plots.tcl)} {}}

test keep-old "a refused run leaves an existing datasheet and its plots as they were" -body {
    set out [file join [scratch] doc]
    put [file join $out kiln_opamp_datasheet.rst] "old\n"
    put [file join $out kiln_opamp_bode.png] "old\n"
    set run [run_copy]
    file delete [file join $run spec twoload tt run.log]
    list [string match "datasheet: no file*" [failure { datasheet::write $run $out }]] \
        [text [file join $out kiln_opamp_datasheet.rst]] [text [file join $out kiln_opamp_bode.png]] \
        [lsort [glob -tails -directory $out *]]
} -result {1 {old
} {old
} {kiln_opamp_bode.png kiln_opamp_datasheet.rst}}

test command-refused "kilnsize datasheet prints one line and exits 1 on a refused run" -body {
    set run [run_copy]
    file delete [file join $run report.json]
    set out [file join [scratch] doc]
    set code [catch {exec [info nameofexecutable] bin/kilnsize datasheet -run $run -out $out 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $code [llength [split $output \n]] [string match "kilnsize: datasheet: no file */report.json*" $output] [file exists $out]
} -result {1 1 1 0}

# ==================================================================
# Second reading
# ==================================================================

# report.json holds the worst figure of each row, so the typical dc_gain
# is read from values.csv by python3's csv module, and its least and
# greatest from the item text of the spec check
test second-reading "typical dc_gain, worst gbw and worst offset sigma agree with the run read by python3" -body {
    set script {
import csv, json, re, sys
run = sys.argv[1]
report = json.load(open(run + "/report.json"))
figures = report["figures"]
text = [item["text"] for item in report["checks"]["spec"]["items"] if item["name"] == "dc_gain"][0]
low, high = re.search(r"values from (\S+) to (\S+)$", text).groups()
typical = [line["value"] for line in csv.DictReader(open(run + "/spec/values.csv"))
           if line["row"] == "dc_gain" and line["where"] == "tt"][0]
print(typical, figures["spec.gbw"], figures["spec.offset_sigma"], low, high)
}
    lassign [exec python3 -c $script [file join $cases run]] typical gbw sigma low high
    set rows [performance $case_rst]
    set printed [list [dict get $rows dc_gain Typ] [dict get $rows gbw Min] [dict get $rows offset_sigma Max] \
        [dict get $rows dc_gain Min] [dict get $rows dc_gain Max]]
    set result {}
    foreach figure $printed read [list $typical $gbw $sigma $low $high] {
        # item text of five significant digits, so it holds to its own half digit as well
        lappend result [expr {abs($figure - $read) <= [half_digit $figure] + [half_digit $read]}]
    }
    list $result [dict get $rows gbw Worst] [dict get $rows offset_sigma Worst]
} -result {{1 1 1 1 1} ss_hot ss_hot}

test figure-digits "figures are printed to four significant digits without an exponent" -body {
    lmap value {67.58583 0.010446680979 13013.8806 -0.1799569417 0 9.06967 -4.5e-5 151.72159686} {
        datasheet::figure $value
    }
} -result {67.59 0.01045 13014 -0.1800 0 9.070 -0.00004500 151.7}

# ==================================================================
# Two loads, faults, cell and run
# ==================================================================

test twoload-table "the two-load table gives each corner's figures of its logs" -body {
    dict get [rows $case_rst Corner "R_out, two loads (kOhm)"] ss_hot
} -result {ss_hot 77.32 75.35 2.619 81.78 81.58 0.1939}

# The reported ends are the followed ones less their margins. The sizing
# tool's predict.txt of the run of 2ce9300 that gave the case's icmr logs
# holds icmr_low_v 0.7844 and icmr_high_v 1.09 at ff_cold, and 0.7842 and
# 1.116 at tt, so a margin added the wrong way would read 0.05 V or 1.31 V.
test icmr-table "the input range table gives each corner's followed and reported ends, and their common part" -body {
    set table [rows $case_rst Corner "Followed, low (V)"]
    list [dict get $table tt] [dict get $table ff_cold] [dict get $table "every corner"]
} -result {{tt 0.328 1.238 0.784 1.116} {ff_cold 0.417 1.200 0.784 1.090} {{every corner} 0.417 1.200 0.784 1.090}}

test icmr-common "the common range is the greatest low end and the least high end, in either order" -body {
    set a {followed_low 0.40 followed_high 1.20 reported_low 0.79 reported_high 1.10}
    set b {followed_low 0.35 followed_high 1.30 reported_low 0.78 reported_high 1.15}
    list [datasheet::common_range [dict create a $a b $b]] [datasheet::common_range [dict create b $b a $a]]
} -result {{followed_low 0.40 followed_high 1.20 reported_low 0.79 reported_high 1.10} {followed_low 0.40 followed_high 1.20 reported_low 0.79 reported_high 1.10}}

test icmr-common-none "corners whose ranges only touch stop the writer, and a sliver of overlap passes" -body {
    set a {followed_low 0.40 followed_high 0.80 reported_low 0.50 reported_high 0.70}
    list \
        [failure { datasheet::common_range [dict create a $a b {followed_low 0.80 followed_high 1.20 reported_low 0.60 reported_high 0.90}] }] \
        [dict get [datasheet::common_range [dict create a $a b {followed_low 0.799 followed_high 1.20 reported_low 0.60 reported_high 0.90}]] followed_low] \
        [failure { datasheet::common_range [dict create a $a b {followed_low 0.45 followed_high 1.20 reported_low 0.70 reported_high 0.90}] }]
} -result {{datasheet: the followed input ranges of the corners have no common part} 0.799 {datasheet: the reported input ranges of the corners have no common part}}

# At tt the case reads low_v 0.328125 and high_v 1.2375 V, with margins
# 456.042 and 121.21 mV, so the reported high end is 1.11629 V
proc tt_range {args} {
    set run [run_copy {*}[concat {*}[lmap {file edit} $args { list spec/icmr/tt/$file $edit }]]]
    if {[catch {datasheet::input_range $run tt} result]} { return $result }
    return [lmap {key value} [dict get $result tt] { format %.5f $value }]
}

test icmr-ends "a followed or reported range whose low end reaches its high end stops the writer, and one just below passes" -body {
    list \
        [tt_range run.log {"low_v = 3.2812500000e-01" "low_v = 1.2375"}] \
        [tt_range run.log {"low_v = 3.2812500000e-01" "low_v = 1.2374"} post.log {"low_margin_mv = 456.042" "low_margin_mv = -900"}] \
        [tt_range post.log {"low_margin_mv = 456.042" "low_margin_mv = 788.2"}] \
        [tt_range post.log {"low_margin_mv = 456.042" "low_margin_mv = 788.1"}]
} -match glob -result {{datasheet: the followed input range at tt runs from 1.2375 to 1.2375 V} {1.23740 1.23750 0.33740 1.11629} {datasheet: the reported input range at tt runs from 1.116325 to 1.11629 V} {0.32812 1.23750 1.11623 1.11629}}

test faults-table "every fault of opamp.toml is given in its order with its damage, and the open one is marked" -body {
    set faults [rows $case_rst Fault]
    set names {}
    set inside 0
    foreach line [split [text $datasheet::config] \n] {
        if {[regexp {^\[\[(\w+)\]\]} $line -> table]} { set inside [expr {$table eq "fault"}] }
        if {$inside && [regexp {^name\s*=\s*"([^"]+)"} $line -> name]} { lappend names $name }
    }
    list $names [dict keys $faults] \
        [lrange [dict get $faults mp_half] 1 3] [lrange [dict get $faults nc_short] 1 3] \
        [regexp {mp_half is open\. It stands in the pending list} $case_rst]
} -result {{mnr_quarter_width mfyr_four_length miller_quarter mp_half m1_four_length m4_four_length m2_quarter_width model_gbw_double nc_short} {mnr_quarter_width mfyr_four_length miller_quarter mp_half m1_four_length m4_four_length m2_quarter_width model_gbw_double nc_short} {{MP width times 0.5} spec:range_high {not caught, open}} {{patch tests/faults/nc_short.patch, then make redraw} lvs caught} 1}

test faults-not-run "a run without a faults check says so" -body {
    set rst [written [report_copy {del report["checks"]["faults"]}]]
    list [regexp {The faults check was not run in this signoff run} $rst] [dict size [rows $rst Fault]]
} -result {1 0}

test faults-absent "a fault of opamp.toml that the run's faults check lacks reads not in this run" -body {
    set rst [written [report_copy {report["checks"]["faults"]["items"] = [i for i in report["checks"]["faults"]["items"] if i["name"] != "nc_short"]}]]
    lindex [dict get [rows $rst Fault] nc_short] 3
} -result {not in this run}

test faults-status "a fault item of an unknown status stops the writer" -body {
    refused [report_copy {report["checks"]["faults"]["items"][0]["status"] = "skipped"}]
} -match glob -result {{datasheet: fault * has the status 'skipped' in the report} {}}

set size_report {checks {lef {items {{name kiln_opamp/size status pass text {128.38 by 101.37 um}}}}}}

test cell-size "the area row must be the LEF size's product within its two decimals, on both sides" -body {
    set tolerance [expr {0.005 * (128.38 + 101.37) + 0.005 * 0.005}]
    set product [expr {128.38 * 101.37}]
    set result {}
    foreach scale {0.99 -0.99 1.01 -1.01} {
        set area [expr {$product + $scale * $tolerance}]
        catch { datasheet::cell_size $size_report kiln_opamp $area } outcome
        lappend result $outcome
    }
    set result
} -match glob -result {{128.38 101.37} {128.38 101.37} {datasheet: the area row, * um2, is not 128.38 by 101.37 um} {datasheet: the area row, * um2, is not 128.38 by 101.37 um}}

test cell-size-missing "a run without the LEF check's size stops the writer" -body {
    list [failure { datasheet::cell_size {checks {spec {}}} kiln_opamp 13013.88 }] \
        [failure { datasheet::cell_size {checks {lef {items {{name kiln_opamp/size text {128.38 x 101.37 um}}}}}} kiln_opamp 13013.88 }] \
        [lindex [refused [report_copy {del report["checks"]["lef"]}]] 0]
} -result {{datasheet: the report has no lef check with the size of kiln_opamp} {datasheet: the report has no lef check with the size of kiln_opamp} {datasheet: the report has no lef check with the size of kiln_opamp}}

test area-table "the area table gives the cell size and the area row" -body {
    dict get [rows $case_rst "Width (um)"] 128.38
} -result {128.38 101.37 13014 {max 15000} {stretch, met}}

test pins "the pin table follows the subcircuit's ports, and another port list stops the writer" -body {
    set saved $topology::ports
    set topology::ports {VDD VSS INN INP OUT IBIAS}
    try {
        set message [lindex [refused [file join $cases run]] 0]
    } finally {
        set topology::ports $saved
    }
    list [dict keys [rows $case_rst Pin]] [lindex [dict get [rows $case_rst Pin] IBIAS] 2] $message
} -result {{VDD VSS INP INN OUT IBIAS} {bias reference, sinks 10 uA fed from VDD} {datasheet: the pins VDD VSS INP INN OUT IBIAS are not the ports of topology.tcl, VDD VSS INN INP OUT IBIAS}}

test conditions "the corners and the load are those of the limits file and the specification" -body {
    list [dict get [rows $case_rst Corner Process] ss_hot] [dict values [rows $case_rst Condition]]
} -result {{ss_hot ss 125 1.8 high} {{{Load resistor R_L} {10 kOhm to 0.9 V}} {{Load capacitor C_L} {10 pF to VSS}} {{Bias current} {10 uA from VDD into IBIAS}}}}

test crossing-words "the description and the conditions name the crossing where the servo saturates, and the range rows are said to be open loop" -body {
    regsub -all {\s+} $case_rst " " flat
    list \
        [string match "*holds its quiescent current at every corner of the specification table; at ss, -40 C and 1.62 V the servo saturates and it does not (signoff/pending).*" $flat] \
        [string match "*The rows are measured at a supply of 1.8 V only. At ss, -40 C and 1.62 V the amplifier misses dc_gain and phase_margin and rings (signoff/pending).*" $flat] \
        [string match "*range_low and range_high are measured open loop, with the input common mode at 0.9 V; a unity-gain follower reaches only its input range (section 3).*" $flat]
} -result {1 1 1}

# The case's verdict, read apart from the writer
regexp {"verdict": "([A-Z]+)"} [text [file join $cases run report.json]] -> case_verdict

test run-commit "the run table gives the project's commit and the report's verdict" -body {
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=all] ne ""} { append commit " with local changes" }
    set run [dict get [rows $case_rst Item] Commit]
    list [expr {[lindex $run 1] eq $commit}] [lindex [dict get [rows $case_rst Item] Verdict] 1]
} -result [list 1 "SIGNOFF $case_verdict opamp"]

test verdict-file "a verdict file beside the run is read, and a stale, other or empty one stops the writer" -body {
    set run [run_copy]
    set path $run.verdict
    set report [file join $run report.json]
    set line "SIGNOFF $case_verdict opamp (not signed off): 7 passed; open: faults"
    put $path "signoff 1.6c: opamp\n$line\n"
    file mtime $report [expr {[file mtime $path] - 10}]
    set used [lindex [dict get [rows [written $run] Item] Verdict] 1]
    file mtime $path [expr {[file mtime $report] - 1}]
    set stale [lindex [refused $run] 0]
    put $path "SIGNOFF PASS opamp\n"
    file mtime $report [expr {[file mtime $path] - 10}]
    set other [lindex [refused $run] 0]
    put $path "\n"
    set empty [lindex [refused $run] 0]
    list [expr {$used eq [datasheet::escape $line]}] $stale $other $empty
} -match glob -result [list 1 {datasheet: */run.verdict is older than the report} "datasheet: */run.verdict says PASS, the report $case_verdict" {datasheet: */run.verdict is empty}]

test verdict-edges "a verdict file as old as the report is read, and a line that is no verdict stops the writer" -body {
    set run [run_copy]
    set report [file join $run report.json]
    put $run.verdict "SIGNOFF $case_verdict opamp\n"
    file mtime $run.verdict [file mtime $report]
    set same [lindex [dict get [rows [written $run] Item] Verdict] 1]
    put $run.verdict "Traceback (most recent call last):\n"
    file mtime $run.verdict [expr {[file mtime $report] + 10}]
    list $same [lindex [refused $run] 0]
} -match glob -result [list "SIGNOFF $case_verdict opamp" {datasheet: */run.verdict: 'Traceback (most recent call last):' is not a verdict line}]

test report-verdict "a report without a verdict word stops the writer" -body {
    list [lindex [refused [report_copy {del report["verdict"]}]] 0] \
        [lindex [refused [report_copy {report["verdict"] = "open, mostly"}]] 0]
} -match glob -result {{datasheet: */report.json has no verdict} {datasheet: */report.json has no verdict}}

test report-row-outcome "a row that the report's spec check does not judge stops the writer" -body {
    list [lindex [refused [report_copy {report["checks"]["spec"]["items"] = [i for i in report["checks"]["spec"]["items"] if i["name"] != "gbw"]}]] 0] \
        [lindex [refused [report_copy {report["checks"]["spec"]["notes"] = [n for n in report["checks"]["spec"]["notes"] if "noise_1m" not in n]}]] 0] \
        [lindex [refused [report_copy {report["checks"]["spec"]["items"][0] = "dc_gain"}]] 0]
} -result {{datasheet: the spec check of the report has no outcome for gbw} {datasheet: the spec check of the report has no outcome for noise_1m} {datasheet: the spec check of the report has no outcome for dc_gain}}

test faults-unknown "a fault item without a fault block is given as such, and a garbled item stops the writer" -body {
    set rst [written [report_copy {report["checks"]["faults"]["items"].append({"name": "pending/gone", "status": "fail", "text": "nothing fails under the pending row"})}]]
    list [lrange [dict get [rows $rst Fault] pending/gone] 1 3] \
        [lindex [refused [report_copy {report["checks"]["faults"]["items"][1] = ["mp_half", "fail"]}]] 0]
} -result {{{no [[fault]] block} {\-} {not caught}} {datasheet: an item of the faults check has no name}}

test config-garbled "a configuration line that does not read, or a missing configuration, stops the writer" -body {
    set dir [scratch]
    put [file join $dir bad.toml] "include = \"signoff/opamp.limits.toml\"\n\[\[spec\]\]\nname = gbw\n"
    put [file join $dir odd.toml] "\[\[fault\]\]\nname: \"x\"\n"
    list [failure { datasheet::read_config [file join $dir bad.toml] }] \
        [failure { datasheet::read_config [file join $dir odd.toml] }] \
        [failure { datasheet::read_config [file join $dir none.toml] }]
} -match glob -result {{datasheet: */bad.toml:3: cannot read the value of name} {datasheet: */odd.toml:2: cannot read 'name: "x"'} {datasheet: no file */none.toml}}

test config-blocks "the configuration gives its top keys and its table arrays, single tables read past" -body {
    set blocks [datasheet::read_config signoff/opamp.toml]
    list [dict get $blocks top] [llength [dict get $blocks fault]] [dict get [lindex [dict get $blocks cell] 0] parasitics] \
        [dict exists $blocks library] [dict get [lindex [dict get $blocks fault] end] fails]
} -result {{include signoff/opamp.limits.toml name opamp} 9 rc 0 lvs}

test spec-file "a specification that names another limits file than the configuration stops the writer" -body {
    set dir [scratch]
    file copy signoff/opamp.limits.toml [file join $dir opamp.limits.toml]
    put [file join $dir reference.tcl] [string map [list signoff/opamp.limits.toml [file join $dir opamp.limits.toml]] [text specs/reference.tcl]]
    set saved $datasheet::spec_file
    set datasheet::spec_file [file join $dir reference.tcl]
    try {
        lindex [refused [file join $cases run]] 0
    } finally {
        set datasheet::spec_file $saved
    }
} -match glob -result {datasheet: */reference.tcl names */opamp.limits.toml, tests/cases/datasheet/opamp.toml includes signoff/opamp.limits.toml}

test samples-corner "a row of mismatch samples without corners is read at the typical corner alone" -body {
    set values [datasheet::read_values [file join $cases run spec values.csv]]
    list [datasheet::row_values {name offset_sigma figure offset.vos_mv samples 40 max 2 unit mV} $values {tt ss_hot ff_cold} tt values.csv] \
        [datasheet::row_values {name offset_sigma figure offset.vos_mv samples 40 max 2 unit mV corners {ff_cold tt}} $values {tt ss_hot ff_cold} tt values.csv]
} -match glob -result {{tt 1.5751274*} {ff_cold 1.5353635* tt 1.5751274*}}

test commit-changes "local changes are named, but not the files that the writer writes" -body {
    set dir [scratch]
    set git [list git -C $dir -c user.name=test -c user.email=test@localhost]
    exec {*}$git init -q
    put [file join $dir design.txt] "one\n"
    exec {*}$git add design.txt
    exec {*}$git commit -q -m one
    set hash [exec {*}$git rev-parse --short HEAD]
    set saved $datasheet::root
    set datasheet::root $dir
    try {
        set clean [datasheet::commit]
        put [file join $dir doc kiln_opamp_datasheet.rst] "written\n"
        set own [datasheet::commit [list [file join $dir doc kiln_opamp_datasheet.rst]]]
        put [file join $dir design.txt] "two\n"
        set changed [datasheet::commit [list [file join $dir doc kiln_opamp_datasheet.rst]]]
        file delete -force [file join $dir .git]
        set broken [failure { datasheet::commit }]
    } finally {
        set datasheet::root $saved
    }
    list [expr {$clean eq $hash}] [expr {$own eq $hash}] [expr {$changed eq "$hash with local changes"}] \
        [string match "datasheet: git rev-parse in *" $broken]
} -result {1 1 1 1}

test inputs "input files of the run are counted equal, changed or missing" -body {
    set dir [scratch]
    put [file join $dir same.txt] "same\n"
    put [file join $dir changed.txt] "now\n"
    set hash [lindex [exec sha256sum [file join $dir same.txt]] 0]
    set saved $datasheet::root
    set datasheet::root $dir
    try {
        datasheet::inputs [list inputs [list same.txt $hash changed.txt $hash gone.txt $hash]]
    } finally {
        set datasheet::root $saved
    }
} -result {3 {changed.txt gone.txt}}

test gds-passed "the writer hands the run and the GDS to plots::draw" -body {
    set ::stub_calls {}
    datasheet::write [file join $cases run] [file join [scratch] doc] layout.gds
    lrange [lindex $::stub_calls 0] 0 1
} -result [list [file join $cases run] layout.gds]

# ==================================================================
# Document
# ==================================================================

test generator-line "the datasheet's first line names its generator" -body {
    lindex [split $case_rst \n] 0
} -result ".. kilnsize datasheet -run [file join $cases run]: generated from the signoff run, do not edit"

test sections "the sections are numbered in order" -body {
    regexp -all -inline -line {^\d+\. [A-Z][^\n]*$} $case_rst
} -result {{1. Description} {2. Pins} {3. Operating conditions} {4. Performance} {5. Output resistance by two loads} {6. Planted faults} {7. Area} {8. Plots} {9. Signoff run}}

test figures "each plot is placed as a figure with a caption, and its file is written beside the datasheet" -body {
    set out [file join [scratch] doc]
    datasheet::write [file join $cases run] $out
    list [regexp -all -inline -line {^\.\. figure:: \S+$} $case_rst] [regexp -all {\n   Figure \d\. } $case_rst] \
        [lsort [glob -tails -directory $out *.png]]
} -result {{{.. figure:: kiln_opamp_bode.png} {.. figure:: kiln_opamp_step_small.png} {.. figure:: kiln_opamp_step_large.png} {.. figure:: kiln_opamp_offset.png} {.. figure:: kiln_opamp_layout.png}} 5 {kiln_opamp_bode.png kiln_opamp_layout.png kiln_opamp_offset.png kiln_opamp_step_large.png kiln_opamp_step_small.png}}

test tables-introduced "every table follows a sentence that introduces it" -body {
    set bad {}
    set count 0
    foreach {all paragraph} [regexp -all -inline {\n\n((?:[^\n]+\n)+)\n\.\. list-table::} $case_rst] {
        incr count
        regsub -all {\s+} [string trim $paragraph] " " paragraph
        if {![string match "*following table." $paragraph]} { lappend bad $paragraph }
    }
    list $count [llength [regexp -all -inline {\.\. list-table::} $case_rst]] $bad
} -result {10 10 {}}

# docutils reports nothing, not even an INFO, on the datasheet
test docutils "docutils reads the datasheet without a message" -body {
    set path [file join [scratch] datasheet.rst]
    put $path $case_rst
    exec python3 -c {
import io, sys
import docutils.core
messages = io.StringIO()
docutils.core.publish_doctree(open(sys.argv[1]).read(), settings_overrides={
    "report_level": 1, "halt_level": 5, "warning_stream": messages})
print(messages.getvalue() or "none")
} $path
} -result none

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
