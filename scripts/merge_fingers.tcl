# ==============================================================================
# merge_fingers.tcl -- one device per parallel group in an extracted netlist
# ==============================================================================
# Magic writes every gate finger and every MIM unit of a drawn cell as a device
# of its own. Fingers that share all four nets, model, w and l are one device in
# parallel, and so are MIM units between the same two plates. Each such group
# becomes one instance with m = N, which ngspice evaluates once. mult = N is
# passed as well, because the kit's FET and MIM subcircuits take their
# mismatch sigma from w * l * mult. The group then draws once with the sigma
# of its whole area, the spread of the mean of N independent finger draws. Junction areas
# and perimeters are the group's mean, so m times them is the group's total.
# Drain and source of a MOS finger are interchangeable, so a finger drawn the
# other way round joins its group; a MIM's top plate stays first. Every other
# line (ports, wiring capacitors) is copied unchanged.

namespace eval merge {}

# Parse "key=value" words into a dict; anything else is an error
proc merge::parameters {words line} {
    set result [dict create]
    foreach word $words {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $word -> key value]} {
            error "unparsed parameter '$word' in: $line"
        }
        dict set result [string tolower $key] $value
    }
    return $result
}

proc merge::number {params key line} {
    if {![dict exists $params $key]} {
        error "no $key in: $line"
    }
    set value [dict get $params $key]
    if {![string is double -strict $value]} {
        error "$key is not a number in: $line"
    }
    return $value
}

# Returns the merged netlist text and the device counts before and after
proc merge::netlist {text} {
    set kept {}
    set groups [dict create]
    set order {}
    set devices 0
    set inside 0
    if {[regexp -line {^\+.*$} $text line]} {
        error "continuation lines are not read: $line"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            if {$inside} {
                error "nested .subckt: $line"
            }
            set inside 1
            lappend kept $line
            lappend kept "@DEVICES@"
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        }
        if {![regexp -nocase {^\s*x} $line]} {
            lappend kept $line
            continue
        }
        if {!$inside} {
            error "device outside a subcircuit: $line"
        }
        set words [regexp -all -inline {\S+} $line]
        incr devices
        if {[regexp {^sky130_fd_pr__[np]fet_} [lindex $words 5]]} {
            lassign [lrange $words 1 5] d g s b model
            set params [merge::parameters [lrange $words 6 end] $line]
            foreach key {w l ad as pd ps} {
                merge::number $params $key $line
            }
            if {[dict exists $params m] || [dict exists $params mult] || [dict exists $params nf]} {
                error "already multiplied: $line"
            }
            # The drain is the lesser name, so a flipped finger finds its group
            if {[string compare $d $s] > 0} {
                lassign [list $s $d] d s
                set params [dict merge $params [dict create \
                    ad [dict get $params as] as [dict get $params ad] \
                    pd [dict get $params ps] ps [dict get $params pd]]]
            }
            set key [list mos $d $g $s $b $model [dict get $params w] [dict get $params l]]
        } elseif {[regexp {^sky130_fd_pr__cap_mim_} [lindex $words 3]]} {
            lassign [lrange $words 1 3] top bottom model
            set params [merge::parameters [lrange $words 4 end] $line]
            foreach key {w l} {
                merge::number $params $key $line
            }
            if {[dict size $params] != 2} {
                error "a MIM with more than w and l: $line"
            }
            set key [list mim $top $bottom $model [dict get $params w] [dict get $params l]]
        } else {
            error "unknown device: $line"
        }
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key {}
        }
        dict lappend groups $key $params
    }

    set merged {}
    set index 0
    foreach key $order {
        set members [dict get $groups $key]
        set count [llength $members]
        set multiplier [expr {$count > 1 ? " m=$count mult=$count" : ""}]
        if {[lindex $key 0] eq "mos"} {
            lassign $key - d g s b model w l
            set line "XM$index $d $g $s $b $model"
            foreach name {ad pd as ps} {
                set sum 0.0
                foreach params $members {
                    set sum [expr {$sum + [dict get $params $name]}]
                }
                append line [format " %s=%.6g" $name [expr {$sum / $count}]]
            }
            append line " w=$w l=$l$multiplier"
        } else {
            lassign $key - top bottom model w l
            set line "XC$index $top $bottom $model w=$w l=$l$multiplier"
        }
        lappend merged $line
        incr index
    }
    set position [lsearch -exact $kept "@DEVICES@"]
    if {$position < 0} {
        error "no .subckt in the netlist"
    }
    set kept [lreplace $kept $position $position {*}$merged]
    return [list [join $kept \n] $devices [llength $merged]]
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl IN.spice OUT.spice"
        exit 2
    }
    lassign $argv input output
    if {[catch {
        set fd [open $input]
        set text [read $fd]
        close $fd
        lassign [merge::netlist $text] result before after
        file mkdir [file dirname $output]
        set fd [open $output w]
        puts $fd "* Written by scripts/merge_fingers.tcl from $input:"
        puts $fd "* $before devices as drawn, $after after parallel fingers and units are merged"
        puts -nonewline $fd $result
        close $fd
    } message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
    puts "merge_fingers: $before devices as drawn, $after merged, in $output"
}
