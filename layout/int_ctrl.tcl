# ==============================================================================
# int_ctrl.tcl -- clock inverters and switch gate logic of int1
# ==============================================================================

namespace eval int_ctrl {
    variable width   120.0
    variable height   50.0
    variable rail      2.0

    # device rows and channel
    variable ndiff_top     8.6
    variable pdiff_bottom 35.4
    variable nwell_bottom 34.6
    variable channel_low   9.6
    variable channel_high 34.0
    variable track_y0     10.2
    variable track_pitch   0.8
    variable track_count  30
    variable wire          0.32

    # right-edge nets on the same heights as the CMFB clock pins
    variable fixed {
        p1b 4
        p2b 5
    }

    # top and bottom pins over a gate input or output column
    variable top_pins {
        p1    9.0
        p2   11.4
        rst  15.1
        sel  24.9
        selb 31.0
    }
    variable bottom_pins {
        rs   18.4
        si   28.2
        sq   34.3
        rib  38.0
        ri   40.4
        rqb  44.1
        rq   46.5
        oi   71.4
        oib  73.8
        oq   85.4
        oqb  87.8
    }

    variable cells  {}
    variable stubs  {}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# The primitives, devices, rails and channel stubs shared with int_cmfb come
# from row_cell.tcl.
source [file join [file dirname [info script]] row_cell.tcl]
row_cell::install int_ctrl

# ------------------------------------------------------------------------------
# Transistors
# ------------------------------------------------------------------------------
# Every logic device is at the minimum length; row_cell's mos places it.
proc int_ctrl::nmos {name w x} {
    return [mos $name sky130_fd_pr__nfet_01v8 $w 0.15 $x n]
}

proc int_ctrl::pmos {name w x} {
    return [mos $name sky130_fd_pr__pfet_01v8 $w 0.15 $x p]
}

# Source strip straight into its rail
proc int_ctrl::supply {device side} {
    variable height
    lassign [dict get $device $side] s1 s2
    set y [middle $device]
    if {[dict get $device row] eq "n"} {
        rect metal1 $s1 1.0 $s2 $y
    } else {
        rect metal1 $s1 $y $s2 [expr {$height - 1.0}]
    }
}

# Right strip of one device joined to the left strip of its neighbour.
proc int_ctrl::bridge {left right {net ""}} {
    set y [middle $left]
    set x1 [lindex [dict get $left right] 0]
    set x2 [lindex [dict get $right left] 1]
    rect metal1 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    if {$net ne ""} {
        stub $net [dict get $left row] [expr {($x1 + $x2) / 2.0}] $y
    }
}

# ------------------------------------------------------------------------------
# Gates
# ------------------------------------------------------------------------------
proc int_ctrl::inverter {tag in out wn wp x} {
    set n [nmos M${tag}N $wn $x]
    set p [pmos M${tag}P $wp $x]
    supply $n left
    supply $p left
    foreach device [list $n $p] {
        jog  $device right [expr {$x + 0.9}] $out
        gate $device $in
    }
}

# Input a drives the n device next to the output, b the one next to vss.
proc int_ctrl::nand {tag a b out x} {
    set x2 [expr {$x + 1.3}]
    set nb [nmos M${tag}NB 2 $x]
    set na [nmos M${tag}NA 2 $x2]
    set pb [pmos M${tag}PB 2 $x]
    set pa [pmos M${tag}PA 2 $x2]
    supply $nb left
    bridge $nb $na
    jog    $na right [expr {$x2 + 0.9}] $out
    supply $pb left
    supply $pa right
    bridge $pb $pa $out
    foreach device [list $nb $pb] { gate $device $b }
    foreach device [list $na $pa] { gate $device $a }
}

# Input a drives the p device next to vdd, b the one next to the output.
proc int_ctrl::nor {tag a b out wn wp x} {
    set x2 [expr {$x + 1.3}]
    set na [nmos M${tag}A  $wn $x]
    set nb [nmos M${tag}B  $wn $x2]
    set pa [pmos M${tag}PA $wp $x]
    set pb [pmos M${tag}PB $wp $x2]
    supply $na left
    supply $nb right
    bridge $na $nb $out
    supply $pa left
    bridge $pa $pb
    jog    $pb right [expr {$x2 + 0.9}] $out
    foreach device [list $na $pa] { gate $device $a }
    foreach device [list $nb $pb] { gate $device $b }
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Metal2 runs along the channel and metal1 stubs come up from the n row and
# down from the p row. Pins reach the top and bottom edges on metal2.
proc int_ctrl::check_stubs {} {
    variable stubs
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net_a side_a x_a
            lassign $b net_b side_b x_b
            if {$net_a ne $net_b && abs($x_a - $x_b) < 0.46} {
                error "int_ctrl: stubs of $net_a and $net_b collide at x $x_a"
            }
        }
    }
}

# Left-edge track assignment over the nets that are not fixed.
proc int_ctrl::assign {spans} {
    variable fixed
    variable track_count
    set order {}
    dict for {net span} $spans {
        lappend order [list $net {*}$span]
    }
    set ends [lrepeat $track_count -1.0e9]
    set result $fixed
    foreach item [lsort -real -index 1 $order] {
        lassign $item net x1 x2
        if {[dict exists $fixed $net]} {
            continue
        }
        set found -1
        for {set index 0} {$index < $track_count} {incr index} {
            if {[lsearch -exact [dict values $fixed] $index] >= 0} {
                continue
            }
            if {[lindex $ends $index] + 0.3 <= $x1} {
                set found $index
                break
            }
        }
        if {$found < 0} {
            error "int_ctrl: no free track for $net"
        }
        lset ends $found $x2
        dict set result $net $found
    }
    return $result
}

proc int_ctrl::route {} {
    variable stubs
    variable fixed
    variable width
    variable wire
    check_stubs
    set half [expr {$wire / 2.0}]

    set spans [dict create]
    foreach s $stubs {
        lassign $s net side x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x1 x2
            dict set spans $net [list [expr {min($x1, $x - $half)}] [expr {max($x2, $x + $half)}]]
        } else {
            dict set spans $net [list [expr {$x - $half}] [expr {$x + $half}]]
        }
    }
    foreach net [dict keys $fixed] {
        dict set spans $net [list [lindex [dict get $spans $net] 0] $width]
    }
    set tracks [assign $spans]

    dict for {net span} $spans {
        lassign $span x1 x2
        set y [track_y [dict get $tracks $net]]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach s $stubs {
        lassign $s net side x y0
        set y [track_y [dict get $tracks $net]]
        if {$side eq "n"} {
            rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y + $half}]
        } else {
            rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $y0
        }
        square via1 $x $y 0.26
    }
}

# Top and bottom pins run on metal2 between the edge and a via1 at the channel.
proc int_ctrl::pin_lines {} {
    variable top_pins
    variable bottom_pins
    variable height
    variable channel_low
    variable channel_high
    dict for {net x} $top_pins {
        rect metal2 [expr {$x - 0.25}] $channel_high [expr {$x + 0.25}] $height
        square via1 $x [expr {$channel_high + 0.2}] 0.26
        stub $net p $x [expr {$channel_high + 0.36}]
    }
    dict for {net x} $bottom_pins {
        rect metal2 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $channel_low
        square via1 $x [expr {$channel_low - 0.2}] 0.26
        stub $net n $x [expr {$channel_low - 0.36}]
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# The select and reset gates sit left of x 60 above their bottom pins. The
# output gate chains of I and Q, where oi is si stretched by two inverter
# delays, sit to the right.
proc int_ctrl::logic {} {
    inverter 1  p1   p1b  1 2  9.0
    inverter 2  p2   p2b  1 2 11.4

    nand     3  rst  p2   rsb 13.8
    inverter 4  rsb  rs   2 4 17.5
    nand     13 rst  p1b  dsb 19.9

    nand     5  sel  dsb  sib 23.6
    inverter 6  sib  si   4 8 27.3
    nand     9  selb dsb  sqb 29.7
    inverter 10 sqb  sq   4 8 33.4

    nand     7  sel  rs   rib 35.8
    inverter 8  rib  ri   2 4 39.5
    nand     11 selb rs   rqb 41.9
    inverter 12 rqb  rq   2 4 45.6

    foreach {chain x} {I 62.0 Q 76.0} {
        set s [string tolower s$chain]
        set d [string tolower d$chain]
        set n [string tolower n$chain]
        set o [string tolower o$chain]
        inverter D${chain}1 $s ${d}1 1 2 $x
        inverter D${chain}2 ${d}1 ${d}2 1 2 [expr {$x + 2.4}]
        nor      N${chain} $s ${d}2 $n 1 4 [expr {$x + 4.8}]
        inverter O${chain}1 $n $o 2 4 [expr {$x + 8.5}]
        inverter O${chain}2 $o ${o}b 6 12 [expr {$x + 10.9}]
    }
}

proc draw_int_ctrl {} {
    set int_ctrl::stubs {}
    set int_ctrl::pins {}
    set units [snap]
    load int_ctrl
    snap internal
    select top cell
    select area
    delete
    select clear
    int_ctrl::rails
    int_ctrl::logic
    int_ctrl::pin_lines
    int_ctrl::route
    dict for {net place} [int_ctrl_pins] {
        lassign $place x y
        int_ctrl::label_port $net metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    select top cell
    select clear
    save int_ctrl
    snap $units
}

# Pin centres relative to the cell origin: x y layer
proc int_ctrl_pins {} {
    set pins [dict create]
    dict for {net x} $int_ctrl::top_pins {
        dict set pins $net [list [int_ctrl::grid $x] \
            [int_ctrl::grid [expr {$int_ctrl::height - 0.25}]] met2]
    }
    dict for {net x} $int_ctrl::bottom_pins {
        dict set pins $net [list [int_ctrl::grid $x] 0.250 met2]
    }
    dict for {net index} $int_ctrl::fixed {
        set y [int_ctrl::grid [int_ctrl::track_y $index]]
        dict set pins $net [list [int_ctrl::grid [expr {$int_ctrl::width - 0.25}]] $y met2]
    }
    return $pins
}
