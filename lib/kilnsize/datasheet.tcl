# ------------------------------------------------------------------
# datasheet.tcl   kiln_opamp datasheet from a signoff run
# ------------------------------------------------------------------

namespace eval datasheet {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable config signoff/opamp.toml
    variable spec_file specs/reference.tcl
    variable cell kiln_opamp
    variable file_name kiln_opamp_datasheet.rst

    # pin, direction, function
    variable pins {
        VDD    supply  "positive supply, @VDD@"
        VSS    ground  "ground, 0 V, and the substrate tie"
        INP    input   "non-inverting input; the input range is given in section 3"
        INN    input   "inverting input"
        OUT    output  "output, rail to rail in open loop; a follower's output stays inside the input range"
        IBIAS  input   "bias reference, sinks @IBIAS@ fed from VDD"
    }

    # plot, file, caption
    variable plots {
        bode        kiln_opamp_bode.png
            "Open-loop gain and phase with the specification's load at the three corners (ol bench)."
        step_small  kiln_opamp_step_small.png
            "Unity-gain follower with the specification's load, small input step at 0.9 V."
        step_large  kiln_opamp_step_large.png
            "Unity-gain follower with the specification's load, large input step inside the input range."
        offset      kiln_opamp_offset.png
            "Input offset voltage of the mismatch samples, one colour a corner (offset bench)."
        layout      kiln_opamp_layout.png
            "Layout of kiln_opamp as drawn by layout/kiln_opamp.tcl."
    }

    # figures of the two-load logs: file, figure
    variable twoload_figures {
        post.log  rout_ohm
        post.log  aol_db
        post.log  rout_err_pct
        post.log  aol_err_db
        run.log   zout_ohm
        run.log   gain_open_db
    }

    # figures of the icmr bench's logs: file, figure. run.log holds the
    # followed ends, post.log their margins outside the sizing tool's
    # reported ends (benches/pred_err.tcl -icmr).
    variable icmr_figures {
        run.log   low_v
        run.log   high_v
        post.log  low_margin_mv
        post.log  high_margin_mv
    }

    # keys of tests/faults/damage.tcl in words
    variable damage_keys {w width l length nf fingers units units}
}

# ==================================================================
# Readers
# ==================================================================

proc datasheet::fail {message} {
    return -code error -errorcode {KILNSIZE DATASHEET} "datasheet: $message"
}

# A key of a dict, or DEFAULT
proc datasheet::value {dict keys {default ""}} {
    if {[dict exists $dict {*}$keys]} { return [dict get $dict {*}$keys] }
    return $default
}

proc datasheet::text {path} {
    return [runread::text datasheet $path]
}

proc datasheet::number {text where} {
    return [runread::number datasheet $text $where]
}

proc datasheet::read_report {path} {
    set report [runread::report datasheet $path]
    if {[catch {dict exists $report checks spec items} found] || !$found} {
        fail "$path has no spec check"
    }
    if {[catch {dict get $report verdict} verdict] || ![regexp {^[A-Z]+$} $verdict]} {
        fail "$path has no verdict"
    }
    return $report
}

# Lines of values.csv as a list of dicts: row, where, value, unit, line
proc datasheet::read_values {path} {
    return [runread::values datasheet $path]
}

# [[NAME]] blocks of a signoff configuration as a dict of NAME to a list
# of dicts, with the keys before the first table under "top". Single
# [tables] are read past.
proc datasheet::read_config {path} {
    set result {top {}}
    set current top
    set entry {}
    set number 0
    foreach line [split [text $path] \n] {
        incr number
        if {[regexp {^([^"#]*("[^"]*"[^"#]*)*)#} $line -> kept]} {
            set line $kept
        }
        set line [string trim $line]
        if {$line eq ""} { continue }
        if {[regexp {^\[\[([A-Za-z0-9_]+)\]\]$|^\[([A-Za-z0-9_]+)\]$} $line -> array single]} {
            if {$current eq "top"} {
                dict set result top $entry
            } elseif {$current ne ""} {
                dict lappend result $current $entry
            }
            set current $array
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "$path:$number: cannot read '$line'"
        }
        if {[catch {spec::parse_value $value "$path:$number"} parsed]} {
            fail "$path:$number: cannot read the value of $key"
        }
        if {[dict exists $entry $key]} { fail "$path:$number: $key given twice" }
        dict set entry $key $parsed
    }
    if {$current eq "top"} {
        dict set result top $entry
    } elseif {$current ne ""} {
        dict lappend result $current $entry
    }
    return $result
}

proc datasheet::log_figure {path name} {
    return [runread::log_figure datasheet $path $name]
}

# ==================================================================
# Rows
# ==================================================================

# A figure of the layout (CELL.area_um2) has one value, whose place in
# values.csv names the cell and no corner
proc datasheet::layout_row {row} {
    regexp {^[A-Za-z0-9_]+\.(area_um2|width_um|height_um)$} [dict get $row figure]
}

# Values of one row at each of its corners, as a list of corner and
# value, in the order of CORNERS; a layout row gives {layout value}.
# signoff runs mismatch samples at the typical corner unless the row
# names its corners.
proc datasheet::row_values {row values corners typical path} {
    set name [dict get $row name]
    set unit [value $row unit]
    set lines [lmap line $values {
        if {[dict get $line row] ne $name} { continue }
        set line
    }]
    foreach line $lines {
        if {[dict get $line unit] ne $unit} {
            fail "$path:[dict get $line line]: $name is in '[dict get $line unit]', not '$unit'"
        }
    }

    if {[layout_row $row]} {
        if {[llength $lines] != 1} {
            fail "$path gives $name [llength $lines] times, not once"
        }
        return [list layout [dict get [lindex $lines 0] value]]
    }

    if {[dict exists $row corners]} {
        set corners [dict get $row corners]
    } elseif {[dict exists $row samples]} {
        set corners [list $typical]
    }
    set result {}
    foreach corner $corners {
        set found {}
        foreach line $lines {
            regexp {^([^,]*)} [dict get $line where] -> place
            if {$place eq $corner} { lappend found $line }
        }
        if {[llength $found] == 0} { fail "$path has no $name value at $corner" }
        if {[llength $found] > 1} { fail "$path gives $name [llength $found] times at $corner" }
        lappend result $corner [dict get [lindex $found 0] value]
    }
    return $result
}

# What a place of values.csv says after its corner ("sigma of 40
# samples"), or ""
proc datasheet::qualifier {values name} {
    foreach line $values {
        if {[dict get $line row] eq $name && [regexp {^[^,]*, (.+)$} [dict get $line where] -> words]} {
            return $words
        }
    }
    return ""
}

# Least, typical and greatest value, the corner nearest a bound (the
# first of equals) and the outcome of a row over VALUES, a list of corner
# and value. A bound is met when the value reaches it.
proc datasheet::judge {row values typical} {
    set has_min [dict exists $row min]
    set has_max [dict exists $row max]
    if {!$has_min && !$has_max} { fail "row [dict get $row name] has no min and no max" }
    if {[llength $values] == 0} { fail "row [dict get $row name] has no value" }

    set worst ""
    set least ""
    foreach {corner value} $values {
        set margins {}
        if {$has_min} { lappend margins [expr {$value - [dict get $row min]}] }
        if {$has_max} { lappend margins [expr {[dict get $row max] - $value}] }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$least eq "" || $margin < $least} {
            set least $margin
            set worst $corner
        }
    }
    set figures [dict values $values]
    set outcome [expr {$least >= 0 ? "met" : "missed"}]
    if {[dict exists $row stretch] && [dict get $row stretch]} {
        set outcome "stretch, $outcome"
    }
    set typ [value $values $typical]
    return [dict create \
        min [tcl::mathfunc::min {*}$figures] \
        typ $typ \
        max [tcl::mathfunc::max {*}$figures] \
        worst $worst \
        outcome $outcome]
}

# The outcome that the run itself gave a row: the status of its item in
# the spec check, or the word of its stretch note
proc datasheet::run_outcome {report name stretch} {
    if {$stretch} {
        if {![dict exists $report checks spec notes]} { return "" }
        foreach note [dict get $report checks spec notes] {
            if {[regexp "^stretch row $name, (met|missed):" $note -> word]} { return "stretch, $word" }
        }
        return ""
    }
    foreach item [dict get $report checks spec items] {
        if {[catch {dict exists $item name} found] || !$found || [dict get $item name] ne $name} { continue }
        set words {pass met fail missed error error}
        if {![dict exists $item status] || ![dict exists $words [dict get $item status]]} { return "" }
        return [dict get $words [dict get $item status]]
    }
    return ""
}

# Every row of a list judged, as a list of dicts that also carry the
# row's name, unit, about and limit
proc datasheet::table_rows {rows values corners typical report values_path rows_path} {
    set result {}
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { fail "$rows_path: a \[\[spec\]\] row has no $key" }
        }
        set name [dict get $row name]
        set judged [judge $row [row_values $row $values $corners $typical $values_path] $typical]
        set stretch [expr {[dict exists $row stretch] && [dict get $row stretch]}]

        # The run must have judged the row the same way
        set said [run_outcome $report $name $stretch]
        if {$said eq ""} { fail "the spec check of the report has no outcome for $name" }
        if {$said ne [dict get $judged outcome]} {
            fail "$values_path gives $name as [dict get $judged outcome], the report's spec check as $said"
        }

        foreach key {unit about} {
            dict set judged $key [value $row $key]
        }
        dict set judged name $name
        dict set judged limit [limit_text $row]
        dict set judged qualifier [qualifier $values $name]
        dict set judged layout [layout_row $row]
        if {[dict get $judged layout]} { dict set judged typ [dict get $judged min] }
        lappend result $judged
    }
    return $result
}

proc datasheet::limit_text {row} {
    set parts {}
    foreach key {min max} {
        if {[dict exists $row $key]} { lappend parts "$key [dict get $row $key]" }
    }
    return [join $parts ", "]
}

# ==================================================================
# Two loads, faults, cell and run
# ==================================================================

# Figures of a bench's logs at each corner, as a dict of corner to a dict
# of figure to value; FIGURES is a list of file and figure
proc datasheet::bench_figures {run bench corners figures} {
    set result {}
    foreach corner $corners {
        foreach {file name} $figures {
            dict set result $corner $name [log_figure [file join $run spec $bench $corner $file] $name]
        }
    }
    return $result
}

proc datasheet::twoload {run corners} {
    variable twoload_figures
    return [bench_figures $run twoload $corners $twoload_figures]
}

# The follower's input range at each corner: the ends that the icmr bench
# followed, and the sizing tool's reported ends, which are the followed
# ones less their margins (low_margin_mv is the reported low end minus
# the followed one, high_margin_mv the followed high end minus the
# reported one). A range whose low end is not below its high end stops
# the writer.
proc datasheet::input_range {run corners} {
    variable icmr_figures
    set result {}
    dict for {corner figures} [bench_figures $run icmr $corners $icmr_figures] {
        set range [dict create \
            followed_low [dict get $figures low_v] \
            followed_high [dict get $figures high_v] \
            reported_low [expr {[dict get $figures low_v] + [dict get $figures low_margin_mv] / 1000.0}] \
            reported_high [expr {[dict get $figures high_v] - [dict get $figures high_margin_mv] / 1000.0}]]
        foreach kind {followed reported} {
            set low [dict get $range ${kind}_low]
            set high [dict get $range ${kind}_high]
            if {$low >= $high} { fail "the $kind input range at $corner runs from $low to $high V" }
        }
        dict set result $corner $range
    }
    return $result
}

# The range common to every corner: the greatest low end and the least
# high end of each kind, as a dict like a corner's
proc datasheet::common_range {ranges} {
    set result {}
    foreach kind {followed reported} {
        set lows {}
        set highs {}
        dict for {corner range} $ranges {
            lappend lows [dict get $range ${kind}_low]
            lappend highs [dict get $range ${kind}_high]
        }
        if {[llength $lows] == 0} { fail "no corner has an input range" }
        set low [tcl::mathfunc::max {*}$lows]
        set high [tcl::mathfunc::min {*}$highs]
        if {$low >= $high} { fail "the $kind input ranges of the corners have no common part" }
        dict set result ${kind}_low $low
        dict set result ${kind}_high $high
    }
    return $result
}

proc datasheet::damage {fault} {
    variable damage_keys
    set build [value $fault build]
    if {[regexp {^tclsh tests/faults/damage\.tcl (\S+) (\S+) (\S+)(?: &&|$)} $build -> device key factor]} {
        set word [value $damage_keys $key $key]
        return "$device $word times $factor"
    }
    set parts {}
    if {[dict exists $fault patch]} { lappend parts "patch [dict get $fault patch]" }
    if {$build ne ""} { lappend parts "then $build" }
    if {[llength $parts] == 0} { return "none given" }
    return [join $parts ", "]
}

# Items of the faults check beside the [[fault]] blocks of the
# configuration, in the order of the blocks and then of the items without
# a block, or "" for a run without a faults check
proc datasheet::faults {report blocks} {
    if {![dict exists $report checks faults]} { return "" }
    if {[catch {dict get $report checks faults items} items]} {
        fail "the faults check of the report has no items"
    }
    set found {}
    foreach item $items {
        foreach key {name status text} {
            if {[catch {dict exists $item $key} present] || !$present} {
                fail "an item of the faults check has no $key"
            }
        }
        set words {pass caught fail "not caught" error error}
        if {![dict exists $words [dict get $item status]]} {
            fail "fault [dict get $item name] has the status '[dict get $item status]' in the report"
        }
        dict set found [dict get $item name] [dict create \
            outcome [dict get $words [dict get $item status]] \
            pending [value $item pending] \
            text [dict get $item text]]
    }

    set result {}
    foreach block $blocks {
        set name [value $block name]
        set entry [dict create name $name damage [damage $block] fails [value $block fails]]
        if {[dict exists $found $name]} {
            lappend result [dict merge $entry [dict get $found $name]]
            dict unset found $name
        } else {
            lappend result [dict merge $entry {outcome "not in this run" pending "" text ""}]
        }
    }
    dict for {name item} $found {
        lappend result [dict merge [dict create name $name damage "no \[\[fault\]\] block" fails ""] $item]
    }
    return $result
}

# Width and height from the size item of the report's lef check; the
# area row must be their product within the two decimals printed
proc datasheet::cell_size {report cell area} {
    set size ""
    if {[dict exists $report checks lef items]} {
        foreach item [dict get $report checks lef items] {
            if {![catch {dict get $item name} name] && $name eq "$cell/size" && [dict exists $item text]} {
                set size [dict get $item text]
            }
        }
    }
    if {![regexp {^([0-9.]+) by ([0-9.]+) um$} $size -> width height]} {
        fail "the report has no lef check with the size of $cell"
    }
    set width [number $width "the lef check's size"]
    set height [number $height "the lef check's size"]
    set tolerance [expr {0.005 * ($width + $height) + 0.005 * 0.005}]
    if {abs($width * $height - $area) > $tolerance} {
        fail "the area row, $area um2, is not $width by $height um"
    }
    return [list $width $height]
}

# The commit of the project and whether its tree has local changes. The
# files that the writer itself writes are left out, so that a datasheet
# written again over a committed one does not count as a change.
proc datasheet::commit {{written {}}} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        fail "git rev-parse in $root: $hash"
    }
    if {[catch {exec git -C $root status --porcelain --untracked-files=all} changes]} {
        fail "git status in $root: $changes"
    }
    set own [lmap path $written { file normalize $path }]
    foreach line [split $changes \n] {
        if {$line eq ""} { continue }
        set path [string range $line 3 end]
        regexp { -> (.*)$} $path -> path
        if {[file normalize [file join $root $path]] ni $own} {
            return "$hash with local changes"
        }
    }
    return $hash
}

# Input files of the run that differ from the project's files now, or
# are missing, against all inputs
proc datasheet::inputs {report} {
    variable root
    if {![dict exists $report inputs]} { return "" }
    set inputs [dict get $report inputs]
    set changed {}
    dict for {path hash} $inputs {
        set file [file join $root $path]
        if {![file isfile $file]} {
            lappend changed $path
            continue
        }
        if {[catch {exec sha256sum $file} line]} { fail "sha256sum $file: $line" }
        if {[lindex $line 0] ne $hash} { lappend changed $path }
    }
    return [list [dict size $inputs] $changed]
}

# The verdict line that the Makefile keeps beside the run folder, or the
# report's verdict; a line older than the report belongs to another run
proc datasheet::verdict {run report name} {
    set normal [file normalize $run]
    set path [file join [file dirname $normal] [file tail $normal].verdict]
    set word [dict get $report verdict]
    if {![file exists $path]} { return "SIGNOFF $word $name" }
    set lines [lmap line [split [text $path] \n] {
        if {[string trim $line] eq ""} { continue }
        string trim $line
    }]
    if {[llength $lines] == 0} { fail "$path is empty" }
    set line [lindex $lines end]
    if {![regexp {^SIGNOFF ([A-Z]+) } $line -> said]} { fail "$path: '$line' is not a verdict line" }
    if {[file mtime $path] < [file mtime [file join $run report.json]]} {
        fail "$path is older than the report"
    }
    if {$said ne $word} { fail "$path says $said, the report $word" }
    return $line
}

# ==================================================================
# Plots
# ==================================================================

# plots::draw into a scratch folder; each plot must be a PNG file
proc datasheet::draw {run gds dir} {
    variable plots
    if {[info commands ::plots::draw] eq ""} { fail "plots::draw is not loaded (lib/kilnsize/plots.tcl)" }
    if {[catch {plots::draw $run $gds $dir} drawn]} { fail "plots::draw: $drawn" }
    if {[catch {dict size $drawn}]} { fail "plots::draw returned '$drawn', not a dict" }
    set result {}
    foreach {name file caption} $plots {
        if {![dict exists $drawn $name]} { fail "plots::draw gave no $name plot" }
        set path [dict get $drawn $name]
        if {![file isfile $path]} { fail "no file $path for the $name plot" }
        set channel [open $path rb]
        set head [read $channel 8]
        close $channel
        if {$head ne "\x89PNG\r\n\x1a\n"} { fail "$path of the $name plot is not a PNG file" }
        dict set result $name [list $path $file]
    }
    return $result
}

# ==================================================================
# Text
# ==================================================================

# Four significant digits, without an exponent
proc datasheet::figure {value} {
    if {$value == 0} { return 0 }
    set decimals [expr {max(0, min(9, 3 - int(floor(log10(abs($value))))))}]
    return [format %.${decimals}f $value]
}

# A value in an SI unit with its prefix, for the load and bias
proc datasheet::engineering {value unit} {
    foreach {scale prefix} {1e9 G 1e6 M 1e3 k 1 "" 1e-3 m 1e-6 u 1e-9 n 1e-12 p 1e-15 f} {
        if {abs($value) >= $scale * 0.9999999} {
            return "[format %.4g [expr {$value / $scale}]] $prefix$unit"
        }
    }
    return "[format %.4g $value] $unit"
}

# Inline markup characters of reStructuredText escaped
proc datasheet::escape {text} {
    set text [string map {\\ \\\\ * \\* ` \\` | \\|} $text]
    regsub -all {_(\s|$)} $text {\\_\1} text
    return $text
}

proc datasheet::heading {title {rule =}} {
    return [list $title [string repeat $rule [string length $title]] ""]
}

# A list-table; a cell in double backquotes stays literal, and every
# other cell is escaped
proc datasheet::table {widths header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" "   :widths: $widths" ""]
    foreach row [linsert $rows 0 $header] {
        set bullet "* -"
        foreach cell $row {
            set cell [string trim [string map {\n " " \r " "} $cell]]
            if {$cell eq ""} {
                set cell -
            }
            if {[regexp {^[[:punct:]]+$} $cell]} {
                set cell "\\$cell"
            } elseif {![regexp {^``[^`]+``$} $cell]} {
                set cell [escape $cell]
            }
            lappend lines "   $bullet $cell"
            set bullet "  -"
        }
    }
    lappend lines ""
    return $lines
}

# Lines of at most 96 characters
proc datasheet::paragraph {text} {
    set lines {}
    set line ""
    foreach word [regexp -all -inline {\S+} $text] {
        if {$line ne "" && [string length "$line $word"] > 96} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line ""
    return $lines
}

proc datasheet::performance_table {judged} {
    set rows {}
    foreach row $judged {
        set about [dict get $row about]
        if {[dict get $row qualifier] ne ""} { append about " ([dict get $row qualifier] at each corner)" }
        if {[dict get $row layout]} {
            set figures [list "" [figure [dict get $row typ]] ""]
        } else {
            set typ [dict get $row typ]
            if {$typ ne ""} { set typ [figure $typ] }
            set figures [list [figure [dict get $row min]] $typ [figure [dict get $row max]]]
        }
        lappend rows [list "``[dict get $row name]``" $about [dict get $row limit] \
            {*}$figures [dict get $row unit] [dict get $row worst] [dict get $row outcome]]
    }
    return [table "14 30 10 8 8 8 7 8 9" \
        {Row Description Limit Min Typ Max Unit "Worst corner" Status} $rows]
}

# ==================================================================
# Writer
# ==================================================================

# Everything the datasheet says, read and checked before anything is
# drawn or written
proc datasheet::gather {run out} {
    variable root
    variable config
    variable spec_file
    variable cell
    variable pins
    variable plots
    variable file_name

    set written [list [file join $out $file_name]]
    foreach {plot file caption} $plots {
        lappend written [file join $out $file]
    }

    set report_path [file join $run report.json]
    set values_path [file join $run spec values.csv]
    set config_path [file join $root $config]
    set report [read_report $report_path]
    set values [read_values $values_path]

    set blocks [read_config $config_path]
    if {![dict exists $blocks top include]} { fail "$config_path includes no limits file" }
    set limits_name [dict get $blocks top include]
    set limits [spec::read_limits [file join $root $limits_name]]
    set name [value $blocks {top name} [file rootname [file tail $config]]]

    set corner_list [spec::corners $limits]
    set corners [lmap corner $corner_list { dict get $corner name }]
    set typical ""
    foreach corner $corner_list {
        if {[dict get $corner process] eq "tt" && $typical eq ""} { set typical [dict get $corner name] }
    }
    if {$typical eq ""} { fail "$limits_name has no tt corner" }

    set names [lmap {pin direction function} $pins { set pin }]
    if {![info exists topology::ports]} { fail "topology.tcl is not loaded" }
    if {$topology::ports ne $names} {
        fail "the pins $names are not the ports of topology.tcl, $topology::ports"
    }

    set spec [spec::read_spec [file join $root $spec_file]]
    if {[dict get $spec limits] ne $limits_name} {
        fail "$spec_file names [dict get $spec limits], $config includes $limits_name"
    }

    set locked [value $limits spec]
    set own [value $blocks spec]
    set locked_rows [table_rows $locked $values $corners $typical $report $values_path $limits_name]
    set own_rows [table_rows $own $values $corners $typical $report $values_path $config]

    set area ""
    foreach row [concat $locked_rows $own_rows] {
        if {[dict get $row layout] && [dict get $row unit] eq "um2"} { set area $row }
    }
    if {$area eq ""} { fail "$limits_name has no area row of $cell" }
    set size [cell_size $report $cell [dict get $area typ]]

    set parasitics ""
    foreach block [value $blocks cell] {
        if {[dict exists $block name] && [dict get $block name] eq $cell && [dict exists $block parasitics]} {
            set parasitics [dict get $block parasitics]
        }
    }

    return [dict create \
        run $run name $name config $config limits_name $limits_name spec $spec \
        corners $corner_list typical $typical \
        locked $locked_rows own $own_rows area $area size $size \
        parasitics $parasitics \
        twoload [twoload $run $corners] \
        input_range [input_range $run $corners] \
        faults [faults $report [value $blocks fault]] \
        commit [commit $written] \
        date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1] \
        verdict [verdict $run $report $name] \
        inputs [inputs $report]]
}

proc datasheet::render {facts plot_files} {
    variable file_name
    variable pins
    variable plots
    set run [dict get $facts run]
    set spec [dict get $facts spec]
    set typical [dict get $facts typical]
    set ibias [engineering [dict get $spec ibias] A]

    set lines [list \
        ".. kilnsize datasheet -run $run: generated from the signoff run, do not edit" \
        ".. ------------------------------------------------------------------" \
        ".. $file_name   kiln_opamp datasheet" \
        ".. ------------------------------------------------------------------" \
        ""]
    set title "kiln_opamp two-stage CMOS operational amplifier"
    lappend lines [string repeat = [string length $title]] $title [string repeat = [string length $title]] ""

    # design
    lappend lines {*}[heading "1. Description"]
    lappend lines {*}[paragraph "kiln_opamp is a two-stage Miller operational amplifier for SKY130 at a\
        [format %g [dict get $spec vdd]] V supply. The first stage is an NMOS input pair with a PMOS\
        current-mirror load. The second stage is a class-AB common-source output stage (MP and MN),\
        whose gates are joined by a floating battery, RF bypassed by CF. A replica servo sets the\
        battery current, so the output stage holds its quiescent current at every corner of the\
        specification table; at ss, -40 C and 1.62 V the servo saturates and it does not\
        (signoff/pending). The amplifier is compensated by the Miller capacitor C_C with the\
        nulling resistor R_Z."]
    lappend lines {*}[paragraph "The layout is drawn in Magic from the sizes alone. Every transistor\
        and resistor has a guard ring of its own, the input pair and the mirror are each placed in\
        ABBA order between dummies, and the MIM capacitors are placed in columns over the\
        transistor rows."]

    # pins
    lappend lines {*}[heading "2. Pins"]
    lappend lines {*}[paragraph "The pins, in the order of the subcircuit's ports, are given in the\
        following table."]
    set rows {}
    foreach {pin direction function} $pins {
        lappend rows [list $pin $direction [string map [list @IBIAS@ $ibias @VDD@ "[format %g [dict get $spec vdd]] V"] $function]]
    }
    lappend lines {*}[table "12 12 50" {Pin Direction Function} $rows]

    # conditions
    lappend lines {*}[heading "3. Operating conditions"]
    set netlist "extracted netlist of kiln_opamp"
    switch -- [dict get $facts parasitics] {
        rc      { append netlist ", with wire resistance and capacitance" }
        c       { append netlist ", with wire capacitance" }
        ""      {}
        default { append netlist " (parasitics [dict get $facts parasitics])" }
    }
    lappend lines {*}[paragraph "Every figure of this datasheet was measured by signoff on the\
        $netlist. A row of the specification ([dict get $facts limits_name]) must hold at each\
        of its corners, which are given in the following table."]
    set rows {}
    foreach corner [dict get $facts corners] {
        set passives [dict get {nom typical high high low low} [dict get $corner res]]
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner temp] [dict get $corner vdd] $passives]
    }
    lappend lines {*}[table "14 12 16 12 24" \
        {Corner Process "Temperature (C)" "Supply (V)" "Resistors and capacitors"} $rows]
    set supplies [lsort -real -unique [lmap corner [dict get $facts corners] { dict get $corner vdd }]]
    lappend lines {*}[paragraph "The rows are measured at a supply of [join $supplies { and }] V only.\
        At ss, -40 C and 1.62 V the amplifier misses dc_gain and phase_margin and rings\
        (signoff/pending)."]
    lappend lines {*}[paragraph "The input range of the unity-gain follower with the specification's\
        load is read from the icmr bench (benches/icmr.sp) of the same run. The followed range is\
        where the bench finds OUT within 10 mV of INP. The sizing tool's reported range is where M5\
        and M1 stay in saturation, with 50 mV more across M1 at the top; the rows icmr_low_inside\
        and icmr_high_inside hold it inside the followed range. Both ranges at each corner, and the\
        part common to every corner, are given in the following table."]
    set ranges [dict get $facts input_range]
    set rows {}
    dict for {corner range} [dict merge $ranges [dict create "every corner" [common_range $ranges]]] {
        lappend rows [list $corner {*}[lmap key {followed_low followed_high reported_low reported_high} {
            format %.3f [dict get $range $key]
        }]]
    }
    lappend lines {*}[table "16 16 16 16 16" \
        {Corner "Followed, low (V)" "Followed, high (V)" "Reported, low (V)" "Reported, high (V)"} $rows]
    lappend lines {*}[paragraph "The load and bias of every testbench are given in the following table."]
    lappend lines {*}[table "20 40" {Condition Value} [list \
        [list "Load resistor R_L" "[engineering [dict get $spec rload] Ohm] to [format %g [dict get $spec vload]] V"] \
        [list "Load capacitor C_L" "[engineering [dict get $spec cload] F] to VSS"] \
        [list "Bias current" "$ibias from VDD into IBIAS"]]]

    # performance
    lappend lines {*}[heading "4. Performance"]
    lappend lines {*}[paragraph "Minimum, typical and maximum are taken over the corners of each row,\
        and the typical figure is the one at $typical. The worst corner is the one nearest the limit.\
        A row is met when every corner reaches its limit, and a stretch row gates nothing."]
    lappend lines {*}[heading "4.1 Specification" -]
    lappend lines {*}[paragraph "The rows of the specification table ([dict get $facts limits_name])\
        are given in the following table."]
    lappend lines {*}[performance_table [dict get $facts locked]]
    set names [lmap row [dict get $facts locked] { dict get $row name }]
    if {"range_low" in $names && "range_high" in $names} {
        lappend lines {*}[paragraph "range_low and range_high are measured open loop, with the input\
            common mode at 0.9 V; a unity-gain follower reaches only its input range (section 3)."]
    }
    lappend lines {*}[heading "4.2 Project rows" -]
    lappend lines {*}[paragraph "The project's own rows ([dict get $facts config]) check the sizing\
        tool's predictions and the behavioural model against the extracted cell, and bound the\
        input range, the start-up, the offset and the output limits. They are given in the\
        following table."]
    lappend lines {*}[performance_table [dict get $facts own]]

    # two loads
    lappend lines {*}[heading "5. Output resistance by two loads"]
    lappend lines {*}[paragraph "The open-loop gain at R_L and at R_L/5 gives R_out and A_OL by the\
        two-load method (benches/twoload.sp and benches/twoload.tcl). They are compared with the\
        output impedance Z_out and the unloaded gain of the same run in the following table."]
    set rows {}
    dict for {corner figures} [dict get $facts twoload] {
        lappend rows [list $corner \
            [figure [expr {[dict get $figures rout_ohm] / 1e3}]] \
            [figure [expr {[dict get $figures zout_ohm] / 1e3}]] \
            [figure [dict get $figures rout_err_pct]] \
            [figure [dict get $figures aol_db]] \
            [figure [dict get $figures gain_open_db]] \
            [figure [dict get $figures aol_err_db]]]
    }
    lappend lines {*}[table "12 14 12 12 14 14 12" \
        {Corner "R_out, two loads (kOhm)" "Z_out (kOhm)" "R_out error (%)" \
         "A_OL, two loads (dB)" "Unloaded gain (dB)" "A_OL error (dB)"} $rows]

    # faults
    lappend lines {*}[heading "6. Planted faults"]
    set faults [dict get $facts faults]
    if {$faults eq ""} {
        lappend lines {*}[paragraph "The faults check was not run in this signoff run, so no planted\
            fault is reported here."]
    } else {
        lappend lines {*}[paragraph "Each fault of [dict get $facts config] is planted in a copy of the\
            project by signoff's faults check, and must turn the named check from pass to fail. The\
            outcomes are given in the following table."]
        set rows {}
        set open {}
        foreach fault $faults {
            set outcome [dict get $fault outcome]
            if {[dict get $fault pending] ne ""} {
                append outcome ", open"
                lappend open $fault
            }
            lappend rows [list "``[dict get $fault name]``" [dict get $fault damage] \
                [dict get $fault fails] $outcome [dict get $fault text]]
        }
        lappend lines {*}[table "16 18 16 10 40" {Fault Damage "Must fail" Outcome "Signoff's finding"} $rows]
        foreach fault $open {
            lappend lines {*}[paragraph "[escape [dict get $fault name]] is open. It stands in the\
                pending list as follows: [escape [dict get $fault pending]]."]
        }
    }

    # area
    lappend lines {*}[heading "7. Area"]
    set area [dict get $facts area]
    lassign [dict get $facts size] width height
    lappend lines {*}[paragraph "The cell size is taken from the LEF check and the area from the\
        [escape [dict get $area name]] row of the same run, as given in the following table."]
    lappend lines {*}[table "14 14 16 16 16" \
        {"Width (um)" "Height (um)" "Area (um2)" "Limit (um2)" Status} \
        [list [list $width $height [figure [dict get $area typ]] [dict get $area limit] [dict get $area outcome]]]]

    # plots
    lappend lines {*}[heading "8. Plots"]
    lappend lines {*}[paragraph "The plots are drawn from the waveforms of the same run."]
    set index 0
    foreach {name file caption} $plots {
        incr index
        lappend lines ".. figure:: [lindex [dict get $plot_files $name] 1]" \
            "   :alt: $name" "   :width: 90%" "" "   Figure $index. [escape $caption]" ""
    }

    # run
    lappend lines {*}[heading "9. Signoff run"]
    lappend lines {*}[paragraph "This datasheet was written by kilnsize datasheet from the signoff run\
        given in the following table."]
    set inputs [dict get $facts inputs]
    if {$inputs eq ""} {
        set said "none listed in the report"
    } else {
        lassign $inputs count changed
        if {[llength $changed] == 0} {
            set said "all $count equal to the project's files"
        } else {
            set said "[llength $changed] of $count differ from the project's files or are missing:\
                [join $changed {, }]"
        }
    }
    lappend lines {*}[table "20 50" {Item Value} [list \
        [list "Run folder" $run] \
        [list "Commit" [dict get $facts commit]] \
        [list "Report date" [dict get $facts date]] \
        [list "Verdict" [dict get $facts verdict]] \
        [list "Input files" $said]]]

    return [join $lines \n]
}

# Nothing is written unless every input reads and every plot is drawn
proc datasheet::write {run out {gds build/opamp/kiln_opamp.gds}} {
    variable file_name
    set facts [gather $run $out]

    close [file tempfile stage]
    file delete $stage
    file mkdir $stage
    try {
        set drawn [draw $run $gds $stage]
        set content [render $facts $drawn]
        file mkdir $out
        dict for {name plot} $drawn {
            lassign $plot path file
            file copy -force $path [file join $out $file]
        }
        set target [file join $out $file_name]
        set channel [open $target.new w]
        puts -nonewline $channel $content
        close $channel
        file rename -force $target.new $target
    } finally {
        file delete -force $stage
    }
    return $target
}
