# ==============================================================================
# int_cmfb.tcl -- switched-capacitor common-mode feedback of int1
# ==============================================================================

namespace eval int_cmfb {
    variable width   115.0
    variable height   50.0
    variable rail      2.0

    # device rows and channel
    variable ndiff_top    4.6
    variable pdiff_bottom 44.0
    variable nwell_bottom 43.0
    variable track_y0     6.2
    variable track_pitch  0.8
    variable wire         0.32

    # capacitor band
    variable capm_bottom 16.4
    variable capm_x3     31.0
    variable capm_x1     45.0

    # pin edges and tracks, from the bottom of the channel
    variable tracks {
        p1     0  left
        p2     1  left
        vcm    2  right
        cmref  3  right
        cmc    4  right
        ap     5  {}
        an     5  {}
        bp     6  {}
        bn     6  {}
        outp   7  right
        outn   8  right
        p1b    9  left
        p2b   10  left
    }

    variable cells  {}
    variable stubs  {}
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# The primitives, devices, rails and channel stubs shared with int_ctrl come
# from row_cell.tcl; the ones below are this cell's own.
source [file join [file dirname [info script]] row_cell.tcl]
row_cell::install int_cmfb

proc int_cmfb::mirror {x} {
    variable width
    return [expr {$width - $x}]
}

# Places a cell so that its own point (dx, dy) lands on (x, y), all in um.
proc int_cmfb::place {name cell outline dx dy x y {flip 0}} {
    lassign $outline x1 y1 x2 y2
    if {$flip} {
        set llx [expr {$x + $dx - $x2 / 200.0}]
    } else {
        set llx [expr {$x - $dx + $x1 / 200.0}]
    }
    set lly [expr {$y - $dy + $y1 / 200.0}]
    box [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
    getcell $cell
    if {$flip} {
        sideways
    }
    identify $name
    select clear
}

# ------------------------------------------------------------------------------
# Channel
# ------------------------------------------------------------------------------
# Metal2 runs along the channel, metal1 stubs come up from the n row and down
# from the p row, metal3 stubs come down from the capacitors.
proc int_cmfb::check_stubs {} {
    variable stubs
    foreach a $stubs {
        foreach b $stubs {
            lassign $a net_a side_a x_a
            lassign $b net_b side_b x_b
            if {$net_a eq $net_b} {
                continue
            }
            set layer_a [expr {$side_a eq "c" ? "metal3" : "metal1"}]
            set layer_b [expr {$side_b eq "c" ? "metal3" : "metal1"}]
            if {$layer_a ne $layer_b} {
                continue
            }
            set room [expr {$layer_a eq "metal3" ? 0.8 : 0.46}]
            if {abs($x_a - $x_b) < $room} {
                error "int_cmfb: stubs of $net_a and $net_b collide at x $x_a"
            }
        }
    }
}

proc int_cmfb::route {} {
    variable stubs
    variable tracks
    variable width
    variable wire
    check_stubs
    set half [expr {$wire / 2.0}]
    set track_of [dict create]
    foreach {net index edge} $tracks {
        dict set track_of $net $index
        set xs {}
        foreach s $stubs {
            if {[lindex $s 0] eq $net} {
                lappend xs [lindex $s 2]
            }
        }
        if {[llength $xs] == 0} {
            error "int_cmfb: net $net has no stubs"
        }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - $half}]
        set x2 [expr {[lindex $xs end] + $half}]
        if {$edge eq "left"} {
            set x1 0.0
        } elseif {$edge eq "right"} {
            set x2 $width
        }
        set y [track_y $index]
        rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
    }
    foreach s $stubs {
        lassign $s net side x y0
        set y [track_y [dict get $track_of $net]]
        switch $side {
            n {
                rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] [expr {$y + $half}]
                square via1 $x $y 0.26
            }
            p {
                rect metal1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] $y0
                square via1 $x $y 0.26
            }
            c {
                rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] $y0
                rect metal2 [expr {$x - 0.25}] [expr {$y - 0.23}] [expr {$x + 0.25}] [expr {$y + 0.23}]
                square via2 $x $y 0.28
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------
# The bottom plate drops on metal3 from its lower edge. The top plate leaves
# through a metal4 tab to a via3 landing, which must keep 1.34 um from the
# capacitor (capm.11).
proc int_cmfb::mim {name size x1 top bottom flip} {
    variable capm_bottom
    lassign [make sky130_fd_pr__cap_mim_m3_1 [list w $size l $size] {mimcap}] \
        cell outline cbox
    lassign $cbox cx1 cy1 cx2 cy2
    if {$flip} {
        set left [mirror [expr {$x1 + $size}]]
        place $name $cell $outline [expr {$cx2 / 200.0}] [expr {$cy1 / 200.0}] \
            $left $capm_bottom 1
    } else {
        set left $x1
        place $name $cell $outline [expr {$cx1 / 200.0}] [expr {$cy1 / 200.0}] \
            $left $capm_bottom
    }

    set plate_x [expr {$flip ? [mirror [expr {$x1 + 1.0}]] : $x1 + 1.0}]
    set tab_x   [expr {$flip ? [mirror [expr {$x1 + 3.0}]] : $x1 + 3.0}]
    set landing [expr {$capm_bottom - 1.34 - 0.1}]

    rect metal3 [expr {$plate_x - 0.2}] [expr {$capm_bottom - 0.4}] \
        [expr {$plate_x + 0.2}] [expr {$capm_bottom - 0.1}]
    stub $bottom c $plate_x [expr {$capm_bottom - 0.3}]

    rect metal4 [expr {$tab_x - 0.3}] [expr {$landing - 0.6}] \
        [expr {$tab_x + 0.3}] [expr {$capm_bottom + 0.5}]
    rect metal3 [expr {$tab_x - 0.25}] [expr {$landing - 0.6}] \
        [expr {$tab_x + 0.25}] $landing
    square via3 $tab_x [expr {$landing - 0.3}] 0.32
    stub $top c $tab_x [expr {$landing - 0.3}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
# Each transmission gate is an n and a p device on the same two nets. The p
# half (outp, ap, bp) sits left of the centre line and the n half is its mirror.
proc int_cmfb::half {side} {
    variable capm_x3
    variable capm_x1
    set flip [expr {$side eq "n"}]
    if {$flip} {
        lassign {an bn outn 2 4 6 8 C4 C2} a b out k1 k3 k5 k7 c3 c1
    } else {
        lassign {ap bp outp 1 3 5 7 C3 C1} a b out k1 k3 k5 k7 c3 c1
    }
    set nlvt sky130_fd_pr__nfet_01v8_lvt
    set plvt sky130_fd_pr__pfet_01v8_lvt

    # n devices: nets left and right of the gate, gate net
    set row_n [list \
        M${k1}N 10.0 vcm   $a    p1 \
        M${k5}N 11.8 $a    $out  p2 \
        M${k3}N 14.6 cmref $b    p1 \
        M${k7}N 16.4 $b    cmc   p2]
    foreach {name x left right clock} $row_n {
        if {$flip} {
            lassign [list [mirror $x] $right $left] x left right
        }
        set device [mos $name $nlvt 1 0.15 $x n]
        jog  $device left  [expr {$x - 0.9}] $left
        jog  $device right [expr {$x + 0.9}] $right
        gate $device $clock
    }

    set row_p [list \
        M${k1}P 20.0 vcm   $a    p1b \
        M${k5}P 22.0 $a    $out  p2b \
        M${k3}P 25.0 cmref $b    p1b \
        M${k7}P 27.0 $b    cmc   p2b]
    foreach {name x left right clock} $row_p {
        if {$flip} {
            lassign [list [mirror $x] $right $left] x left right
        }
        set device [mos $name $plvt 2 0.35 $x p]
        jog  $device left  [expr {$x - 1.0}] $left
        jog  $device right [expr {$x + 1.0}] $right
        gate $device $clock
    }

    mim $c3 10.8 $capm_x3 $a $b $flip
    mim $c1 7.6 $capm_x1 $out cmc $flip
}

proc draw_int_cmfb {} {
    set int_cmfb::stubs {}
    set units [snap]
    load int_cmfb
    snap internal
    select top cell
    select area
    delete
    select clear
    int_cmfb::rails
    int_cmfb::half p
    int_cmfb::half n
    int_cmfb::route
    dict for {net place} [int_cmfb_pins] {
        lassign $place x y
        int_cmfb::label_port $net metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] \
            [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    select top cell
    select clear
    save int_cmfb
    snap $units
}

# Pin centres relative to the cell origin: x y layer
proc int_cmfb_pins {} {
    set pins [dict create]
    foreach {net index edge} $int_cmfb::tracks {
        set y [int_cmfb::grid [int_cmfb::track_y $index]]
        if {$edge eq "left"} {
            dict set pins $net [list 0.250 $y met2]
        } elseif {$edge eq "right"} {
            dict set pins $net [list [int_cmfb::grid [expr {$int_cmfb::width - 0.25}]] $y met2]
        }
    }
    return $pins
}
