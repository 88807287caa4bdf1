# ==============================================================================
# device_area.tcl -- device area of each cell from its netlist
# ==============================================================================
namespace eval device_area {
    # Source or drain length per diffusion strip, as in the netlists' ad and
    # as formulas
    variable diffusion 0.29
}

proc device_area::params {line} {
    set result [dict create]
    foreach {-> key value} [regexp -all -inline {(\w+)=('[^']*'|\S+)} $line] {
        dict set result [string tolower $key] $value
    }
    return $result
}

proc device_area::number {params key default line} {
    if {![dict exists $params $key]} {
        if {$default eq ""} {
            error "no $key in '$line'"
        }
        return $default
    }
    set value [dict get $params $key]
    if {![string is double -strict $value] || $value <= 0} {
        error "$key is not a positive number in '$line'"
    }
    return $value
}

# Per subcircuit: its own MOS and MIM area in um2, and its subcircuit instances
proc device_area::read_netlist {path} {
    variable diffusion
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set text [read [set fd [open $path]]][close $fd]
    regsub -all {\n\+} $text " " text
    set cells [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set current $name
            dict set cells $name [dict create mos 0.0 mim 0.0 children {}]
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            set current ""
            continue
        }
        if {$current eq "" || ![regexp -nocase {^x} $line]} {
            continue
        }
        set params [params $line]
        set m [number $params m 1 $line]
        set words [regexp -all -inline {\S+} [regsub -all {\w+=('[^']*'|\S+)} $line ""]]
        set model [lindex $words end]
        if {[string match -nocase *cap_mim* $model]} {
            set area [expr {[number $params w "" $line] * [number $params l "" $line] * $m}]
            dict set cells $current mim [expr {[dict get $cells $current mim] + $area}]
        } elseif {[regexp -nocase {fet} $model]} {
            set w [number $params w "" $line]
            set l [number $params l "" $line]
            set nf [number $params nf 1 $line]
            set area [expr {$w / $nf * ($nf * $l + ($nf + 1) * $diffusion) * $m}]
            dict set cells $current mos [expr {[dict get $cells $current mos] + $area}]
        } else {
            dict with cells $current {
                lappend children [list $model $m]
            }
        }
    }
    return $cells
}

# MOS and MIM area of a cell with everything below it
proc device_area::total {cells name {depth 0}} {
    if {![dict exists $cells $name]} {
        error "subcircuit $name is not in the netlist"
    }
    if {$depth > 20} {
        error "subcircuit $name nests too deep"
    }
    set mos [dict get $cells $name mos]
    set mim [dict get $cells $name mim]
    foreach child [dict get $cells $name children] {
        lassign $child model m
        lassign [total $cells $model [expr {$depth + 1}]] child_mos child_mim
        set mos [expr {$mos + $m * $child_mos}]
        set mim [expr {$mim + $m * $child_mim}]
    }
    return [list $mos $mim]
}

proc device_area::cell {path name} {
    return [total [read_netlist $path] $name]
}

# ------------------------------------------------------------------------------
# Estimate of every cell, scaled by int1's drawn area
# ------------------------------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/device_area.tcl DRAWN_CELL DRAWN_UM2 NETLIST ..."
        exit 2
    }
    set argv [lassign $argv drawn drawn_area]
    if {[catch {
        set areas [dict create]
        foreach path $argv {
            set name [file rootname [file tail $path]]
            dict set areas $name [device_area::cell $path $name]
        }
        if {![dict exists $areas $drawn]} {
            error "no netlist of $drawn"
        }
        set factor [expr {$drawn_area / [tcl::mathop::+ {*}[dict get $areas $drawn]]}]
    } message]} {
        puts stderr "device_area: $message"
        exit 1
    }
    puts [format "%-8s %10s %10s %10s %12s" cell mos_um2 mim_um2 device_um2 estimate_um2]
    set sum 0.0
    dict for {name pair} $areas {
        lassign $pair mos mim
        set estimate [expr {$factor * ($mos + $mim)}]
        set sum [expr {$sum + ($name eq $drawn ? $drawn_area : $estimate)}]
        puts [format "%-8s %10.0f %10.0f %10.0f %12.0f" $name $mos $mim [expr {$mos + $mim}] $estimate]
    }
    puts [format "factor = %.3f" $factor]
    puts [format "total_um2 = %.0f" $sum]
}
