# ==============================================================================
# row_cell.tcl -- drawing procedures shared by int_ctrl and int_cmfb
# ==============================================================================
# Both cells are a row of n devices and a row of p devices around a routing
# channel, between a vss rail with its substrate tap and a vdd rail with its
# well tap. row_cell::install defines these procedures inside a cell's own
# namespace, where they read that cell's variables: width, height, rail,
# nwell_bottom, ndiff_top, pdiff_bottom, wire, track_y0, track_pitch, and its
# cells and stubs lists.

namespace eval row_cell {
    variable body {
        # Coordinates on the 5 nm manufacturing grid, in um
        proc grid {value} {
            return [format %.3f [expr {round($value * 200.0) / 200.0}]]
        }

        proc rect {layer x1 y1 x2 y2} {
            box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
            paint $layer
        }

        proc square {layer x y size} {
            set half [expr {$size / 2.0}]
            rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }

        # Generated cells are measured once in their own coordinates (internal units).
        proc measure {cell layers} {
            set parent [cellname list self]
            load $cell
            snap internal
            select top cell
            set outline [box values]
            set found {}
            foreach layer $layers {
                select top cell
                select clear
                select area $layer
                lappend found [select bbox]
            }
            select clear
            load $parent
            snap internal
            return [list $outline {*}$found]
        }

        # One generated cell for each model and parameter set
        proc make {model params layers} {
            variable cells
            set key [list $model $params]
            if {![dict exists $cells $key]} {
                set cell [magic::gencell_makecell sky130::$model {*}$params]
                dict set cells $key [list $cell {*}[measure $cell $layers]]
            }
            return [dict get $cells $key]
        }

        # Places a generated cell with its origin at (x, y), in um
        proc place_device {name cell outline x y} {
            lassign $outline x1 y1
            set llx [expr {$x + $x1 / 200.0}]
            set lly [expr {$y + $y1 / 200.0}]
            box [grid $llx]um [grid $lly]um [grid $llx]um [grid $lly]um
            getcell $cell
            identify $name
            select clear
        }

        # An n device hangs below ndiff_top with its gate contact on top, a p
        # device stands on pdiff_bottom with its gate contact below, so that
        # every contact faces the channel.
        proc mos {name model w l x row} {
            variable ndiff_top
            variable pdiff_bottom
            if {$row eq "n"} {
                set params [list w $w l $l nf 1 guard 0 topc 1 botc 0]
                set diff ndiff
            } else {
                set params [list w $w l $l nf 1 guard 0 topc 0 botc 1]
                set diff pdiff
            }
            lassign [make $model $params [list $diff polycont]] cell outline dbox pbox
            lassign $dbox dx1 dy1 dx2 dy2
            lassign $pbox px1 py1 px2 py2
            if {$row eq "n"} {
                set y0 [expr {$ndiff_top - $dy2 / 200.0}]
            } else {
                set y0 [expr {$pdiff_bottom - $dy1 / 200.0}]
            }
            place_device $name $cell $outline $x $y0
            set half_l [expr {$l / 2.0}]
            return [dict create x $x row $row \
                y1     [expr {$y0 + $dy1 / 200.0}] \
                y2     [expr {$y0 + $dy2 / 200.0}] \
                gate   [expr {$y0 + ($py1 + $py2) / 400.0}] \
                left   [list [expr {$x + $dx1 / 200.0 + 0.03}] [expr {$x - $half_l - 0.03}]] \
                right  [list [expr {$x + $half_l + 0.03}] [expr {$x + $dx2 / 200.0 - 0.03}]]]
        }

        # A net's landing on the channel, from a device row (n or p) or a capacitor (c)
        proc stub {net side x y} {
            variable stubs
            lappend stubs [list $net $side $x $y]
        }

        proc track_y {index} {
            variable track_y0
            variable track_pitch
            return [expr {$track_y0 + $index * $track_pitch}]
        }

        proc middle {device} {
            return [expr {([dict get $device y1] + [dict get $device y2]) / 2.0}]
        }

        # A metal1 jog from a device's drain or source bar to a channel column
        proc jog {device side column net} {
            variable wire
            set y [middle $device]
            lassign [dict get $device $side] s1 s2
            set half [expr {$wire / 2.0}]
            if {$column > $s2} {
                rect metal1 $s1 [expr {$y - 0.15}] [expr {$column + $half}] [expr {$y + 0.15}]
            } else {
                rect metal1 [expr {$column - $half}] [expr {$y - 0.15}] $s2 [expr {$y + 0.15}]
            }
            stub $net [dict get $device row] $column $y
        }

        proc gate {device net} {
            stub $net [dict get $device row] [dict get $device x] [dict get $device gate]
        }

        # Rails, taps and well
        proc rails {} {
            variable width
            variable height
            variable rail
            variable nwell_bottom
            set x1 0.5
            set x2 [expr {$width - 0.5}]

            rect metal1 0 0 $width $rail
            rect psubdiff $x1 0.7 $x2 1.3
            rect psubdiffcont [expr {$x1 + 0.1}] 0.915 [expr {$x2 - 0.1}] 1.085
            rect locali $x1 0.8 $x2 1.2
            rect viali [expr {$x1 + 0.1}] 0.915 [expr {$x2 - 0.1}] 1.085

            set top [expr {$height - 1.0}]
            rect nwell 0 $nwell_bottom $width $height
            rect metal1 0 [expr {$height - $rail}] $width $height
            rect nsubdiff $x1 [expr {$top - 0.3}] $x2 [expr {$top + 0.3}]
            rect nsubdiffcont [expr {$x1 + 0.1}] [expr {$top - 0.085}] [expr {$x2 - 0.1}] [expr {$top + 0.085}]
            rect locali $x1 [expr {$top - 0.2}] $x2 [expr {$top + 0.2}]
            rect viali [expr {$x1 + 0.1}] [expr {$top - 0.085}] [expr {$x2 - 0.1}] [expr {$top + 0.085}]

            label_port vss metal1 0 0 $width $rail
            label_port vdd metal1 0 [expr {$height - $rail}] $width $height
        }

        proc label_port {net layer x1 y1 x2 y2} {
            rect $layer $x1 $y1 $x2 $y2
            label $net c $layer
            port make
        }
    }
}

# The namespace is taken from the global one, whatever namespace calls this
proc row_cell::install {namespace} {
    variable body
    namespace eval ::[string trimleft $namespace :] $body
}
