# ==============================================================================
# agreement.tcl -- model against transistors, codes and fine estimates
# ==============================================================================
source [file join [file dirname [info script]] ideal.tcl]

namespace eval agreement {}

# ------------------------------------------------------------------------------
# Parameter file of the block runs
# ------------------------------------------------------------------------------
proc agreement::read_params {path} {
    if {![file readable $path]} {
        error "agreement: missing parameter file $path"
    }
    set values [dict create]
    set fd [open $path]
    set text [read $fd]
    close $fd
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value]
                || ![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "agreement: $path: garbled line '$line'"
        }
        dict set values $name $value
    }
    foreach name {c1_i c1_q c2_i c2_q} {
        if {![dict exists $values $name] || [dict get $values $name] <= 0} {
            error "agreement: $path gives no positive $name"
        }
    }
    return $values
}

# ------------------------------------------------------------------------------
# Fine estimate of each channel
# ------------------------------------------------------------------------------
# Channel I decides last on clock 2M - 2 and Q on clock 2M - 1. clocks holds,
# for each clock of the conversion, the sample, the bit (+-1) and u1 and u2
# seen at the decision. ratios gives c1 and c2 of each channel.
proc agreement::estimates {codes clocks m ratios} {
    if {[llength $clocks] != 2 * $m} {
        error "agreement: [llength $clocks] clocks, expected [expr {2 * $m}]"
    }
    set result {}
    foreach code $codes channel {0 1} {
        lassign [lindex $clocks [expr {2 * $m - 2 + $channel}]] sample bit u1 u2
        lassign [lindex $ratios $channel] c1 c2
        lappend result [ideal::fine_estimate $code $m $sample $bit $u1 $u2 $c1 $c2]
    }
    return $result
}

# Clocks of a transistor run, as measure::from_run gives them
proc agreement::transistor_clocks {result} {
    foreach key {samples bits states} {
        if {![dict exists $result $key]} {
            error "agreement: the transient gives no $key"
        }
    }
    set clocks {}
    foreach sample [dict get $result samples] bit [dict get $result bits] \
            state [dict get $result states] {
        lappend clocks [list $sample [expr {2 * $bit - 1}] {*}$state]
    }
    return $clocks
}

# Clocks of one model conversion from its trace rows
# {conversion clock channel sample bit u1 u2}
proc agreement::model_clocks {trace conversion} {
    set clocks {}
    foreach row $trace {
        lassign $row index clock channel sample bit u1 u2
        if {$index == $conversion} {
            if {$clock != [llength $clocks]} {
                error "agreement: model trace row '$row' out of order"
            }
            lappend clocks [list $sample $bit $u1 $u2]
        }
    }
    return $clocks
}

proc agreement::ratios {params} {
    return [list [list [dict get $params c1_i] [dict get $params c2_i]] \
                 [list [dict get $params c1_q] [dict get $params c2_q]]]
}

# Ideal reference of the same samples, with its own coefficients
proc agreement::ideal_estimates {samples} {
    set result {}
    foreach channel [ideal::split $samples] {
        lappend result [dict get [ideal::convert $channel] estimate]
    }
    return $result
}

# Worst difference of two {i q} estimate lists, in mV
proc agreement::worst_mv {a b} {
    if {[llength $a] != 2 || [llength $b] != 2} {
        error "agreement: estimates '$a' against '$b'"
    }
    set worst 0.0
    foreach x $a y $b {
        set worst [expr {max($worst, 1e3 * abs($x - $y))}]
    }
    return $worst
}
