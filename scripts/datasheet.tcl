# ==============================================================================
# datasheet.tcl -- datasheet tables with a worst-corner column
# ==============================================================================
package require csv

namespace eval datasheet {
    # Figures that no row gates but the datasheet reports, read from the
    # bench's printed output: bench, figure, label, unit, worst direction.
    variable extra_figures {
        {tones fast_power_mw "Supply power, fast mode"                  mW max}
        {model sndr_fast_db  "Model SNDR, fast mode, same kind of record" dB min}
        {model irr_fast_db   "Model image rejection, fast mode"          dB min}
    }
}

# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"$} $text -> string]} {
        return [string map {\\\" \" \\\\ \\} $string]
    }
    if {$text in {true false}} {
        return [expr {$text eq "true"}]
    }
    if {[string is double -strict $text] && ![string match -nocase *n* $text]} {
        return $text
    }
    if {[string index $text 0] eq "\[" && [string index $text end] eq "\]"} {
        set items {}
        set body [string trim [string range $text 1 end-1]]
        foreach item [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^,\s]+} $body] {
            lappend items [toml_value $item $where]
        }
        return $items
    }
    error "$where: unreadable value '$text'"
}

# Reads the few TOML forms that the sign-off configurations use: tables,
# arrays of tables, and key = value with strings, numbers, booleans and
# arrays of those. Anything else is an error, not a skipped line.
proc datasheet::read_toml {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [read [set fd [open $path]]][close $fd]
    set result [dict create include {} corners {} specs {} benches {}]
    set table ""
    set entry {}
    set pending ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {$pending ne ""} {
            set line "$pending $line"
            set pending ""
        }
        regsub {^\s*#.*$} $line "" line
        regsub {\s+#[^"\]]*$} $line "" line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> name] || [regexp {^\[(\w+)\]$} $line -> name]} {
            set result [store_entry $result $table $entry]
            set table $name
            set entry {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path line $number: not a table or key = value: '$line'"
        }
        if {[string index $value 0] eq "\[" && [string index $value end] ne "\]"} {
            set pending $line
            continue
        }
        dict set entry $key [toml_value $value "$path line $number"]
    }
    if {$pending ne ""} {
        error "$path: array left open at the end"
    }
    set result [store_entry $result $table $entry]
    dict set result file $path
    return $result
}

proc datasheet::store_entry {result table entry} {
    switch -- $table {
        "" {
            if {[dict exists $entry include]} {
                dict set result include [dict get $entry include]
            }
        }
        corner {
            if {![dict exists $entry name]} {
                error "a corner has no name"
            }
            dict lappend result corners [dict get $entry name]
        }
        spec {
            foreach key {name figure} {
                if {![dict exists $entry $key]} {
                    error "a spec row has no $key"
                }
            }
            dict lappend result specs $entry
        }
        bench {
            dict lappend result benches [dict get $entry name]
        }
    }
    return $result
}

# A configuration with its included files, each spec marked with the file
# that holds it.
proc datasheet::read_config {path} {
    set config [read_toml $path]
    set specs {}
    set corners [dict get $config corners]
    set benches [dict get $config benches]
    foreach include [dict get $config include] {
        set found $include
        if {![file readable $found]} {
            set found [file join [file dirname $path] [file tail $include]]
        }
        set part [read_toml $found]
        foreach spec [dict get $part specs] {
            lappend specs [dict merge $spec [list source $include]]
        }
        lappend corners {*}[dict get $part corners]
        lappend benches {*}[dict get $part benches]
    }
    foreach spec [dict get $config specs] {
        lappend specs [dict merge $spec [list source $path]]
    }
    if {[llength $corners] == 0} {
        error "$path names no corner"
    }
    set names {}
    foreach spec $specs {
        set name [dict get $spec name]
        if {$name in $names} {
            error "$path: row $name is given twice"
        }
        lappend names $name
    }
    return [dict create name [file rootname [file tail $path]] file $path \
        corners $corners benches $benches specs $specs]
}

# ------------------------------------------------------------------------------
# Values of a run
# ------------------------------------------------------------------------------
# Returns a dict from row name to a list of {where value} pairs. A file cut
# short, a line that is not five fields, a value that is not a number, or a
# row or corner the configuration does not know makes the whole file fail.
proc datasheet::read_values {path config} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [read [set fd [open $path]]][close $fd]
    if {$text eq ""} {
        error "$path is empty"
    }
    if {[string index $text end] ne "\n"} {
        error "$path does not end with a line break, so it is cut short"
    }
    set lines [split [string range $text 0 end-1] \n]
    set header [string trimright [lindex $lines 0] \r]
    if {$header ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '$header'"
    }

    set rows [dict create]
    foreach spec [dict get $config specs] {
        dict set rows [dict get $spec name] $spec
    }
    set corners [dict get $config corners]
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path line $number is not five fields: '$line'"
        }
        lassign $fields row where value unit
        if {![dict exists $rows $row]} {
            error "$path line $number: row '$row' is not in [dict get $config file]"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$path line $number: '$value' is not a number"
        }
        set corner [string trim [lindex [split $where ,] 0]]
        if {$corner ni $corners} {
            error "$path line $number: '$where' is not a corner of [dict get $config file]"
        }
        set statistic [dict exists [dict get $rows $row] statistic]
        if {!$statistic && [dict exists $values $row]} {
            foreach pair [dict get $values $row] {
                if {[lindex $pair 0] eq $where} {
                    error "$path line $number: row $row at $where is given twice"
                }
            }
        }
        dict lappend values $row [list $where $value]
    }
    if {$number == 1} {
        error "$path holds no values"
    }
    return $values
}

# Figure printed as "name = value" by a bench at one corner, or "" if the
# bench did not run there or did not print it
proc datasheet::printed_figure {folder bench corner name} {
    foreach log {command.log run.log post.log} {
        set path [file join $folder $bench $corner $log]
        if {![file readable $path]} {
            continue
        }
        set text [read [set fd [open $path]]][close $fd]
        if {[regexp -line "^[string map {. \\.} $name] = (\\S+)\\s*\$" $text -> value]} {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "$path prints $name as '$value'"
            }
            return $value
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# Netlist of each row
# ------------------------------------------------------------------------------
# In a configuration of kind models, values.csv reads schematic on every row,
# also where a layout key made the bench simulate an extracted netlist. The
# bench folder's cells.spice names what ran.
proc datasheet::netlist {folder bench corner} {
    set path [file join $folder $bench $corner cells.spice]
    if {![file readable $path]} {
        error "no cells.spice for bench $bench at $corner in $folder, so its netlist is unknown"
    }
    set text [read [set fd [open $path]]][close $fd]

    # The logic's benches hold no cell
    if {![regexp -nocase -line {^\s*\.subckt\s} $text]} {
        set logic {logic "RTL and model, Icarus" flow "RTL, routed on sky130hd"}
        if {![dict exists $logic $bench]} {
            error "bench $bench at $corner holds no cell in $path"
        }
        return [dict get $logic $bench]
    }
    set extracted {}
    foreach {-> cell by} [regexp -all -inline -line {^\* (\w+), extracted by (.+)$} $text] {
        lappend extracted "$cell extracted[expr {$by eq "Magic" ? ", Magic" : ", merged"}]"
    }
    if {[llength $extracted] == 0} {
        return schematic
    }
    return [join $extracted "; "]
}

proc datasheet::source_label {bench figure netlists} {
    set netlists [lsort -unique $netlists]
    if {[llength $netlists] == 0} {
        return "not yet run"
    }
    set netlist [join $netlists " or "]
    if {$bench eq "model"} {
        return "model ($netlist)"
    }
    if {[string match model_* [lindex [split $figure .] end]]} {
        return "model vs $netlist"
    }
    return $netlist
}

# ------------------------------------------------------------------------------
# Worst corner
# ------------------------------------------------------------------------------
# pairs is a list of {corner value}. A row with a lower limit is worst at its
# smallest value, one with an upper limit at its largest, and one with both
# at the value nearest either limit. The first of equal values is kept.
proc datasheet::worst {pairs min max} {
    if {[llength $pairs] == 0} {
        error "no values to pick from"
    }
    if {$min eq "" && $max eq ""} {
        error "a row without a limit has no worst value"
    }
    set best ""
    foreach pair $pairs {
        lassign $pair corner value
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "$corner: '$value' is not a number"
        }
        set margins {}
        if {$min ne ""} {
            lappend margins [expr {$value - $min}]
        }
        if {$max ne ""} {
            lappend margins [expr {$max - $value}]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        if {$best eq "" || $margin < [lindex $best 2]} {
            set best [list $corner $value $margin]
        }
    }
    return [lrange $best 0 1]
}

# ------------------------------------------------------------------------------
# Table text
# ------------------------------------------------------------------------------
proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    if {abs($value) >= 1000} {
        return [format %.0f $value]
    }
    if {abs($value) < 1e-3} {
        return [format %.3e $value]
    }
    return [format %.4g $value]
}

proc datasheet::limit_text {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "min [number [dict get $spec min]]"
    }
    if {[dict exists $spec max]} {
        lappend parts "max [number [dict get $spec max]]"
    }
    if {[llength $parts] == 0} {
        lappend parts none
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch]} {
        lappend parts stretch
    }
    return [join $parts ", "]
}

# One line of cells for a row: name, limit, unit, a cell a corner, worst, source
proc datasheet::row_cells {config folder spec values} {
    set name [dict get $spec name]
    set figure [dict get $spec figure]
    set bench [lindex [split $figure .] 0]
    set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    set gated [expr {[dict exists $spec corners] ? [dict get $spec corners] : [dict get $config corners]}]
    set found [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
    set statistic [dict exists $spec statistic]

    set cells {}
    set pairs {}
    set netlists {}
    foreach corner [dict get $config corners] {
        set here {}
        foreach pair $found {
            if {[string trim [lindex [split [lindex $pair 0] ,] 0]] eq $corner} {
                lappend here [lindex $pair 1]
            }
        }
        if {[llength $here]} {
            lappend netlists [netlist $folder $bench $corner]
            foreach value $here {
                lappend pairs [list $corner $value]
            }
            if {$statistic} {
                set low [tcl::mathfunc::min {*}$here]
                set high [tcl::mathfunc::max {*}$here]
                lappend cells "[number $low] to [number $high]"
            } else {
                lappend cells [number [lindex $here 0]]
            }
        } elseif {$corner in $gated && !$statistic} {
            lappend cells [expr {[llength $found] ? "not run" : "not yet run"}]
        } else {
            lappend cells n/a
        }
    }

    set ran [llength [lsort -unique [lmap pair $pairs {lindex $pair 0}]]]
    if {$ran == 0} {
        set worst "not yet run"
    } elseif {$min eq "" && $max eq ""} {
        set worst n/a
    } else {
        lassign [worst $pairs $min $max] corner value
        set worst "[number $value] ($corner)"
        if {$ran < [llength $gated]} {
            append worst ", $ran of [llength $gated] corners"
        }
    }
    set limit [limit_text $spec]
    if {$statistic} {
        set samples [expr {[dict exists $spec samples] ? " of [dict get $spec samples] samples" : ""}]
        append limit ", [dict get $spec statistic]$samples"
    }
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    return [list $name $limit $unit {*}$cells $worst [source_label $bench $figure $netlists]]
}

proc datasheet::extra_cells {config folder extra} {
    lassign $extra bench name label unit kind
    set cells {}
    set pairs {}
    set netlists {}
    foreach corner [dict get $config corners] {
        set value [printed_figure $folder $bench $corner $name]
        if {$value eq ""} {
            lappend cells "not yet run"
            continue
        }
        lappend cells [number $value]
        lappend pairs [list $corner $value]
        lappend netlists [netlist $folder $bench $corner]
    }
    if {[llength $pairs] == 0} {
        set worst "not yet run"
    } else {
        lassign [worst $pairs [expr {$kind eq "min" ? 0 : ""}] [expr {$kind eq "max" ? 0 : ""}]] corner value
        set worst "[number $value] ($corner)"
    }
    return [list $name none $unit {*}$cells $worst [source_label $bench $name $netlists]]
}

# RST simple table, every column as wide as its widest cell
proc datasheet::simple_table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule]
    foreach row [list $header] {
        lappend lines [format_row $row $widths]
    }
    lappend lines $rule
    foreach row $rows {
        lappend lines [format_row $row $widths]
    }
    lappend lines $rule
    return [join $lines \n]
}

proc datasheet::format_row {row widths} {
    set cells {}
    foreach cell $row width $widths {
        lappend cells [format %-*s $width $cell]
    }
    return [string trimright [join $cells "  "]]
}

# ------------------------------------------------------------------------------
# Tables of one configuration
# ------------------------------------------------------------------------------
proc datasheet::tables {config_path values_path} {
    variable extra_figures
    set config [read_config $config_path]
    set values [read_values $values_path $config]
    set folder [file dirname $values_path]
    set name [dict get $config name]
    set header [list Row Limit Unit {*}[dict get $config corners] Worst Netlist]

    set groups [dict create]
    foreach spec [dict get $config specs] {
        dict lappend groups [dict get $spec source] [row_cells $config $folder $spec $values]
    }

    set text {}
    dict for {source rows} $groups {
        if {[string match *.limits.toml $source]} {
            set intro "The specification's rows of $name ($source) read as follows in this run."
        } else {
            set intro "The own rows of $name ($source) read as follows in this run."
        }
        lappend text $intro "" [simple_table $header $rows] ""
    }

    set extras {}
    foreach extra $extra_figures {
        if {[lindex $extra 0] in [dict get $config benches]} {
            lappend extras [extra_cells $config $folder $extra]
        }
    }
    if {[llength $extras]} {
        lappend text "The figures of $name below gate no row and are read from the benches'\
            printed output in the same run." "" [simple_table $header $extras] ""
    }
    return [join $text \n]
}

# Every table is made before any is written, so a configuration or values file
# that fails leaves the old file in place.
proc datasheet::generate {run output pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "give one or more pairs of configuration and values.csv"
    }
    set body {}
    set sources {}
    foreach {config values} $pairs {
        lappend body [tables $config $values]
        regsub {^.*/(build/signoff/)} $values {\1} shown
        lappend sources ".. [format %-24s $config] $shown"
    }
    set rule ".. [string repeat = 78]"
    set text [join [list $rule ".. [file tail $output] -- generated electrical tables of SPOQI" $rule \
        ".. Generated by scripts/datasheet.tcl from $run, do not edit." \
        ".. Configurations and the values.csv read:" {*}$sources "" \
        "These tables are generated by scripts/datasheet.tcl from $run." \
        "" {*}$body] \n]
    set temporary $output.new
    set fd [open $temporary w]
    puts -nonewline $fd [string trimright $text \n]\n
    close $fd
    file rename -force $temporary $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set run ""
    set output ""
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv option value]
        switch -- $option {
            -run    { set run $value }
            -output { set output $value }
            default { set run "" ; set output "" ; break }
        }
    }
    if {$run eq "" || $output eq "" || [llength $argv] == 0 || [llength $argv] % 2} {
        puts stderr "usage: tclsh scripts/datasheet.tcl -run TEXT -output FILE CONFIG VALUES ?CONFIG VALUES ...?"
        exit 2
    }
    if {[catch {datasheet::generate $run $output $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "datasheet: wrote $output"
}
