# ==============================================================================
# int1_ci.tcl -- int1 integration capacitor array
# ==============================================================================

# ------------------------------------------------------------------------------
# Geometry
# ------------------------------------------------------------------------------
namespace eval int1_ci {
    variable unit_w       10.8
    variable columns      10
    variable rows         7

    # Other metal3 must stay 1.34 um from a MIM edge (capm.11), which sets
    # the pitch and keeps the channel buses off the plates.
    variable pitch_x      13.9
    variable pitch_y      16.6
    variable origin_x     5.0
    variable origin_y     3.0
    variable width        148.6
    variable height       116.0
    variable rail         2.0

    # Unit cell from the kit generator, relative to its centre
    variable half_m3_x    6.33
    variable half_m3_y    5.6
    variable plate_x1    -5.935
    variable plate_x2     4.475
    variable plate_y      5.205
    variable strip_x1     5.83
    variable strip_x2     6.31

    variable bus_width    0.4
    variable bus_pitch    0.75
    variable bus_offset   1.575
    variable up_x        -3.0
    variable down_x       1.5
    variable left_trunk   1.0
    variable right_trunk  144.9
    variable pin_bottom   55.0
    variable pin_pitch    2.0

    variable top_nets     {sip sqp sqn sin}
    variable bottom_nets  {oip oqp oqn oin}

    # A vss shield runs on each side of both trunk groups, so that the first
    # and the last trunk of a group have the same neighbour.
    variable shield_width 0.4

    # The buses of the two channels next to a dummy row reverse their order
    # between columns 4 and 5, so that p and n take turns beside the dummy
    # row, and run the full width of the dummy row to keep both halves the
    # same length. Top-plate buses (metal3) cross over on metal2 and metal4,
    # bottom-plate buses (metal2) on metal1 and metal3.
    variable twists {
        5 {column 5 bus metal3 under metal2 under_via via2 over metal4 over_via via3}
        0 {column 5 bus metal2 under metal1 under_via via1 over metal3 over_via via2}
    }

    # Letters follow the net lists: A = CIP, B = CQP, C = CQN, D = CIN. Rows
    # run bottom to top, and the pattern is point symmetric about the array
    # centre.
    variable pattern {
        {A B C D A B C D}
        {C D A B C D A B}
        {A B C D D C B A}
        {B A D C B A D C}
        {D C B A D C B A}
    }
    variable caps {A 0 B 1 C 2 D 3}
}

proc int1_ci::fmt {value} {
    return [format %.3fum $value]
}

proc int1_ci::rect {layer x1 y1 x2 y2} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    paint $layer
}

proc int1_ci::centre {column row} {
    variable origin_x
    variable origin_y
    variable pitch_x
    variable pitch_y
    variable half_m3_x
    variable half_m3_y
    return [list [expr {$origin_x + $column * $pitch_x + $half_m3_x}] \
                 [expr {$origin_y + $row * $pitch_y + $half_m3_y}]]
}

# Bus centre line in the channel above row $row
proc int1_ci::bus_y {row index} {
    variable origin_y
    variable pitch_y
    variable half_m3_y
    variable bus_offset
    variable bus_pitch
    set channel [expr {$origin_y + $row * $pitch_y + 2 * $half_m3_y}]
    return [expr {$channel + $bus_offset + $index * $bus_pitch}]
}

proc int1_ci::left_trunk_x {index} {
    variable left_trunk
    variable bus_pitch
    return [expr {$left_trunk + $bus_pitch * $index}]
}

proc int1_ci::right_trunk_x {index} {
    variable right_trunk
    variable bus_pitch
    return [expr {$right_trunk + $bus_pitch * $index}]
}

proc int1_ci::pin_y {index} {
    variable pin_bottom
    variable pin_pitch
    return [expr {$pin_bottom + $pin_pitch * $index}]
}

# Place of a net's bus in a channel at a column, reversed past a twist
proc int1_ci::position {channel column index} {
    variable twists
    if {[dict exists $twists $channel] && $column >= [dict get $twists $channel column]} {
        return [expr {3 - $index}]
    }
    return $index
}

proc int1_ci::twist_x {channel} {
    variable twists
    set column [dict get $twists $channel column]
    lassign [centre [expr {$column - 1}] 0] x1
    lassign [centre $column 0] x2
    return [expr {($x1 + $x2) / 2.0}]
}

proc int1_ci::hbar {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2)}] [expr {$y - 0.2}] [expr {max($x1, $x2)}] [expr {$y + 0.2}]
}

proc int1_ci::vbar {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc int1_ci::cut {layer x y} {
    set half [expr {$layer eq "via3" ? 0.16 : 0.15}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# One channel's four buses from x1 to x2, with the crossover where it has one
proc int1_ci::buses {channel layer x1 x2} {
    variable twists
    if {![dict exists $twists $channel]} {
        foreach index {0 1 2 3} {
            hbar $layer $x1 $x2 [bus_y $channel $index]
        }
        return
    }
    dict with twists $channel {}
    set c [twist_x $channel]
    foreach k {0 1 2 3} {
        set p$k [bus_y $channel $k]
    }

    # Outer pair: 0 goes under to the top place, 3 over to the bottom
    hbar $bus $x1 [expr {$c - 1.75}] $p0
    hbar $bus [expr {$c - 0.65}] $x2 $p3
    vbar $under [expr {$c - 2.0}] $p0 $p3
    hbar $under [expr {$c - 2.2}] [expr {$c - 0.2}] $p3
    cut $under_via [expr {$c - 2.0}] $p0
    cut $under_via [expr {$c - 0.4}] $p3
    hbar $bus $x1 [expr {$c - 0.95}] $p3
    hbar $bus [expr {$c - 1.45}] $x2 $p0
    vbar $over [expr {$c - 1.2}] $p3 $p0
    cut $over_via [expr {$c - 1.2}] $p3
    cut $over_via [expr {$c - 1.2}] $p0

    # Inner pair: 1 goes under, 2 over
    hbar $bus $x1 [expr {$c + 0.65}] $p1
    hbar $bus [expr {$c + 1.75}] $x2 $p2
    vbar $under [expr {$c + 0.4}] $p1 $p2
    hbar $under [expr {$c + 0.2}] [expr {$c + 2.2}] $p2
    cut $under_via [expr {$c + 0.4}] $p1
    cut $under_via [expr {$c + 2.0}] $p2
    hbar $bus $x1 [expr {$c + 1.45}] $p2
    hbar $bus [expr {$c + 0.95}] $x2 $p1
    vbar $over [expr {$c + 1.2}] $p2 $p1
    cut $over_via [expr {$c + 1.2}] $p2
    cut $over_via [expr {$c + 1.2}] $p1
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
proc int1_ci_pins {} {
    set pins [dict create]
    foreach top $int1_ci::top_nets bottom $int1_ci::bottom_nets index {0 1 2 3} {
        set y [int1_ci::pin_y $index]
        dict set pins $top    [list 0.25 $y met2]
        dict set pins $bottom [list [expr {$int1_ci::width - 0.25}] $y met2]
    }
    dict set pins vss [list [expr {$int1_ci::width / 2}] 1.0 met1]
    dict set pins vdd [list [expr {$int1_ci::width / 2}] \
        [expr {$int1_ci::height - 1.0}] met1]
    return $pins
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------
proc draw_int1_ci {} {
    namespace eval int1_ci {
        # Start from an empty cell even when an old int1_ci.mag is on disk
        cellname create int1_ci
        load int1_ci
        snap internal

        # Rails
        rect metal1 0 0 $width $rail
        rect metal1 0 [expr {$height - $rail}] $width $height
        box [fmt 0] [fmt 0] [fmt $width] [fmt $rail]
        label vss c metal1
        port make
        box [fmt 0] [fmt [expr {$height - $rail}]] [fmt $width] [fmt $height]
        label vdd c metal1
        port make

        # Units
        set unit ""
        for {set row 0} {$row < $rows} {incr row} {
            for {set column 0} {$column < $columns} {incr column} {
                lassign [centre $column $row] x y
                box [fmt [expr {$x - $half_m3_x}]] [fmt [expr {$y - $half_m3_y}]] \
                    [fmt [expr {$x - $half_m3_x}]] [fmt [expr {$y - $half_m3_y}]]
                if {$unit eq ""} {
                    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 \
                        unit_${column}_${row} w $unit_w l $unit_w
                    set unit [instance list celldef unit_${column}_${row}]
                } else {
                    getcell $unit child ll
                    identify unit_${column}_${row}
                }
            }
        }

        # Dummy ring, both plates on vss
        foreach row {0 6} {
            lassign [centre 0 $row] x1 y
            lassign [centre 9 $row] x2 y
            rect metal4 [expr {$x1 + $plate_x1}] [expr {$y - 1.0}] \
                [expr {$x2 + $strip_x2}] [expr {$y + 1.0}]
        }
        foreach column {0 9} {
            for {set row 0} {$row < $rows} {incr row} {
                lassign [centre $column $row] x y
                rect metal4 [expr {$x + $plate_x2 - 0.5}] [expr {$y - 1.0}] \
                    [expr {$x + $strip_x1 + 0.2}] [expr {$y + 1.0}]
                if {$row < $rows - 1} {
                    rect metal4 [expr {$x - 1.23}] $y [expr {$x - 0.23}] \
                        [expr {$y + $pitch_y}]
                }
            }
        }

        # Dummy plates to the vss rail
        foreach column {0 3 6 9} {
            lassign [centre $column 0] x y
            rect metal3 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] \
                [expr {$y - $half_m3_y + 0.5}]
            rect metal2 [expr {$x - 0.5}] 0.3 [expr {$x + 0.5}] 1.8
            rect via2   [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 0.75
            rect via1   [expr {$x - 0.15}] 1.2 [expr {$x + 0.15}] 1.5
        }

        # Plate stubs
        # Odd rows reach the top-plate channel above and the bottom-plate
        # channel below; even rows the other way round.
        set x_first 1e9
        set x_last  -1e9
        for {set row 1} {$row <= 5} {incr row} {
            set letters [lindex $pattern [expr {$row - 1}]]
            for {set column 1} {$column <= 8} {incr column} {
                set index [dict get $caps [lindex $letters [expr {$column - 1}]]]
                lassign [centre $column $row] x y
                if {$row % 2} {
                    set top_channel    $row
                    set bottom_channel [expr {$row - 1}]
                } else {
                    set top_channel    [expr {$row - 1}]
                    set bottom_channel $row
                }

                # Every stub crosses the whole bus group, whichever bus it
                # ends on, so that the four nets get the same stubs
                set bus [bus_y $top_channel [position $top_channel $column $index]]
                if {$top_channel == $row} {
                    set stub_x [expr {$x + $up_x}]
                    rect metal4 [expr {$stub_x - 0.25}] [expr {$y + $plate_y - 0.1}] \
                        [expr {$stub_x + 0.25}] [expr {[bus_y $top_channel 3] + 0.25}]
                } else {
                    set stub_x [expr {$x + $down_x}]
                    rect metal4 [expr {$stub_x - 0.25}] [expr {[bus_y $top_channel 0] - 0.25}] \
                        [expr {$stub_x + 0.25}] [expr {$y - $plate_y + 0.1}]
                }
                rect via3 [expr {$stub_x - 0.16}] [expr {$bus - 0.16}] \
                    [expr {$stub_x + 0.16}] [expr {$bus + 0.16}]

                set bus [bus_y $bottom_channel [position $bottom_channel $column $index]]
                if {$bottom_channel == $row} {
                    set stub_x [expr {$x + $up_x}]
                    rect metal3 [expr {$stub_x - 0.2}] [expr {$y + $half_m3_y - 0.1}] \
                        [expr {$stub_x + 0.2}] [expr {[bus_y $bottom_channel 3] + 0.2}]
                } else {
                    set stub_x [expr {$x + $down_x}]
                    rect metal3 [expr {$stub_x - 0.2}] [expr {[bus_y $bottom_channel 0] - 0.2}] \
                        [expr {$stub_x + 0.2}] [expr {$y - $half_m3_y + 0.1}]
                }
                rect via2 [expr {$stub_x - 0.15}] [expr {$bus - 0.15}] \
                    [expr {$stub_x + 0.15}] [expr {$bus + 0.15}]

                set x_first [expr {min($x_first, $x + $up_x - 0.25)}]
                set x_last  [expr {max($x_last, $x + $down_x + 0.25)}]
            }
        }

        # Channel buses and trunks, every bus running the full span of the
        # trunk group at its end and every trunk the full span of its buses
        set half [expr {$bus_width / 2.0}]
        set bus_left  [expr {[left_trunk_x 0] - $half}]
        set bus_right [expr {[right_trunk_x 3] + $half}]
        lassign [centre 0 0] dummy_left
        lassign [centre [expr {$columns - 1}] 0] dummy_right
        set dummy_left  [expr {$dummy_left - $half_m3_x}]
        set dummy_right [expr {$dummy_right + $half_m3_x}]
        foreach channel {1 3 5} {
            set x2 [expr {[dict exists $twists $channel] ? max($x_last, $dummy_right) : $x_last}]
            buses $channel metal3 $bus_left $x2
        }
        foreach channel {0 2 4} {
            set x1 [expr {[dict exists $twists $channel] ? min($x_first, $dummy_left) : $x_first}]
            buses $channel metal2 $x1 $bus_right
        }
        foreach index {0 1 2 3} {
            set left  [left_trunk_x $index]
            set right [right_trunk_x $index]
            foreach channel {1 3 5} {
                cut via3 $left [bus_y $channel [position $channel 0 $index]]
            }
            rect metal4 [expr {$left - $half}] [expr {[bus_y 1 0] - $half}] \
                [expr {$left + $half}] [expr {[bus_y 5 3] + $half}]
            foreach channel {0 2 4} {
                cut via2 $right [bus_y $channel [position $channel $columns $index]]
            }
            rect metal3 [expr {$right - $half}] [expr {[bus_y 0 0] - $half}] \
                [expr {$right + $half}] [expr {[bus_y 4 3] + $half}]
        }

        # Pin stubs
        # The left trunks are metal4, so each left pin drops through a short
        # metal3 landing to reach metal2 at the cell edge.
        foreach top $top_nets bottom $bottom_nets index {0 1 2 3} {
            set y     [pin_y $index]
            set left  [left_trunk_x $index]
            set right [right_trunk_x $index]

            rect metal3 [expr {$left - 0.225}] [expr {$y - 0.2}] \
                [expr {$left + 0.225}] [expr {$y + 0.7}]
            rect metal2 0 [expr {$y - 0.25}] [expr {[left_trunk_x 3] + 0.2}] [expr {$y + 0.25}]
            rect via3 [expr {$left - 0.16}] [expr {$y + 0.34}] \
                [expr {$left + 0.16}] [expr {$y + 0.66}]
            rect via2 [expr {$left - 0.15}] [expr {$y - 0.15}] \
                [expr {$left + 0.15}] [expr {$y + 0.15}]
            box [fmt 0] [fmt [expr {$y - 0.25}]] [fmt 0.5] [fmt [expr {$y + 0.25}]]
            label $top c metal2
            port make

            rect metal2 [expr {[right_trunk_x 0] - 0.2}] [expr {$y - 0.25}] $width [expr {$y + 0.25}]
            rect via2 [expr {$right - 0.15}] [expr {$y - 0.15}] \
                [expr {$right + 0.15}] [expr {$y + 0.15}]
            box [fmt [expr {$width - 0.5}]] [fmt [expr {$y - 0.25}]] \
                [fmt $width] [fmt [expr {$y + 0.25}]]
            label $bottom c metal2
            port make
        }

        # Trunk shields. The left pair is metal4 and joins the dummy ring of
        # row 0; the right pair is metal3 and drops to the vss rail.
        set half [expr {$shield_width / 2.0}]
        lassign [centre 0 0] x0 y0
        set top [expr {[bus_y 5 3] + 0.5}]
        foreach x [list [left_trunk_x -1] [left_trunk_x 4]] {
            rect metal4 [expr {$x - $half}] [expr {$y0 - 1.0}] [expr {$x + $half}] $top
        }
        rect metal4 [expr {[left_trunk_x -1] - $half}] [expr {$y0 - 1.0}] \
            [expr {$x0 + $plate_x1 + 0.5}] [expr {$y0 + 1.0}]
        set top [expr {[bus_y 4 3] + 0.5}]
        foreach x [list [right_trunk_x -1] [right_trunk_x 4]] {
            rect metal3 [expr {$x - $half}] 0.3 [expr {$x + $half}] $top
            rect metal3 [expr {$x - 0.25}] 0.3 [expr {$x + 0.25}] 0.9
            rect metal2 [expr {$x - 0.25}] 0.3 [expr {$x + 0.25}] 1.8
            rect via2   [expr {$x - 0.15}] 0.45 [expr {$x + 0.15}] 0.75
            rect via1   [expr {$x - 0.15}] 1.2 [expr {$x + 0.15}] 1.5
        }

        save int1_ci
    }
}
