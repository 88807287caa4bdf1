# ==============================================================================
# int_ota1.tcl -- first integrator OTA, folded cascode layout
# ==============================================================================

namespace eval ota1 {
    variable dev
    array set dev {}
    variable width  200.0
    variable height  90.0
}

# ------------------------------------------------------------------------------
# Drawing primitives (um)
# ------------------------------------------------------------------------------
proc ota1::um {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc ota1::rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc ota1::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
                [expr {$x + $half}] [expr {$y + $half}]
}

# Path through points, each leg horizontal or vertical
proc ota1::wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
                    [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc ota1::m2 {args} {wire metal2 0.30 $args}
proc ota1::m3 {args} {wire metal3 0.40 $args}
proc ota1::m4 {args} {wire metal4 0.40 $args}

# Pads are wider than the cuts to meet the directional enclosure rules. The
# metal1 pad of via1 runs along a diffusion stripe (v) or a gate row (h).
proc ota1::via1 {x y {dir v}} {
    if {$dir eq "v"} {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    } else {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    }
    square metal2 $x $y 0.32
    square via1   $x $y 0.26
}

proc ota1::via2 {x y} {
    square metal2 $x $y 0.38
    square metal3 $x $y 0.34
    square via2   $x $y 0.28
}

proc ota1::via3 {x y} {
    square metal3 $x $y 0.38
    square metal4 $x $y 0.34
    square via3   $x $y 0.32
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Places a kit device with its outer corner (well or guard metal) at x, y
proc ota1::device {name model w l nf x y args} {
    variable dev
    box [um $x]um [um $y]um [um $x]um [um $y]um
    magic::gencell sky130::$model $name w $w l $l nf $nf {*}$args
    select cell $name
    lassign [select bbox] bx1 by1 bx2 by2
    set dx [expr {round($x / 0.005) - $bx1}]
    set dy [expr {round($y / 0.005) - $by1}]
    if {$dx > 0} {move e [um [expr {$dx * 0.005}]]um}
    if {$dx < 0} {move w [um [expr {-$dx * 0.005}]]um}
    if {$dy > 0} {move n [um [expr {$dy * 0.005}]]um}
    if {$dy < 0} {move s [um [expr {-$dy * 0.005}]]um}
    set sizex [expr {($bx2 - $bx1) * 0.005}]
    set sizey [expr {($by2 - $by1) * 0.005}]
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    set dev($name) [dict create x $x y $y sizex $sizex sizey $sizey \
        cx [expr {$x + $sizex / 2.0}] cy [expr {$y + $sizey / 2.0}] \
        w $w l $l nf $nf pitch [expr {$l + 0.29}] \
        gate [expr {$kind eq "p" ? 0.32 : 0.275}]]
    select clear
}

proc ota1::nmos {name w l nf x y args} {
    device $name sky130_fd_pr__nfet_01v8 $w $l $nf $x $y {*}$args
}
proc ota1::nlvt {name w l nf x y args} {
    device $name sky130_fd_pr__nfet_01v8_lvt $w $l $nf $x $y {*}$args
}
proc ota1::plvt {name w l nf x y args} {
    device $name sky130_fd_pr__pfet_01v8_lvt $w $l $nf $x $y {*}$args
}

proc ota1::get {name key} {
    variable dev
    dict get $dev($name) $key
}

# Source or drain stripe j (0 at the left)
proc ota1::sd {name j} {
    expr {[get $name cx] + ($j - [get $name nf] / 2.0) * [get $name pitch]}
}

# Gate finger f (0 at the left)
proc ota1::finger {name f} {
    expr {[get $name cx] + ($f - ([get $name nf] - 1) / 2.0) * [get $name pitch]}
}

# Centre line of the top or bottom row of gate contacts
proc ota1::pad {name side} {
    set offset [expr {[get $name w] / 2.0 + [get $name gate]}]
    if {$side eq "top"} {
        return [expr {[get $name cy] + $offset}]
    }
    expr {[get $name cy] - $offset}
}

# Centre line of the guard ring
proc ota1::ring {name side} {
    switch $side {
        top    {expr {[get $name y] + [get $name sizey] - 0.265}}
        bottom {expr {[get $name y] + 0.265}}
    }
}

# Metal1 strap over the gate contacts of fingers first..last
proc ota1::strap {name side first last} {
    set y [pad $name $side]
    set half [expr {[get $name l] / 2.0 - 0.02}]
    rect metal1 [expr {[finger $name $first] - $half}] [expr {$y - 0.115}] \
                [expr {[finger $name $last] + $half}] [expr {$y + 0.115}]
}

# Metal2 bus across the device at height y, with a via on every listed stripe
proc ota1::bus {name y stripes {x1 ""} {x2 ""}} {
    set positions {}
    foreach j $stripes {
        lappend positions [sd $name $j]
        via1 [sd $name $j] $y
    }
    if {$x1 eq ""} {set x1 [tcl::mathfunc::min {*}$positions]}
    if {$x2 eq ""} {set x2 [tcl::mathfunc::max {*}$positions]}
    m2 $x1 $y $x2 $y
}

# Stripe to a rail through a metal2 stub
proc ota1::to_rail {x y rail} {
    set y_rail [expr {$rail eq "vss" ? 1.0 : 89.0}]
    via1 $x $y
    m2 $x $y $x $y_rail
    via1 $x $y_rail
}

# Gate tied to its own drain stripe j
proc ota1::diode {name side j ydrain} {
    set x_gate [finger $name 0]
    set y_gate [pad $name $side]
    set x_drain [sd $name $j]
    via1 $x_gate $y_gate h
    via1 $x_drain $ydrain
    rect metal2 [expr {min($x_gate, $x_drain) - 0.16}] [expr {min($y_gate, $ydrain) - 0.16}] \
                [expr {max($x_gate, $x_drain) + 0.16}] [expr {max($y_gate, $ydrain) + 0.16}]
}

# Gate contact dropped to a metal3 vertical just outside the device
proc ota1::gate_drop {name side x ystub ytrack} {
    set y_gate [pad $name $side]
    via1 $x $y_gate h
    m2 $x $y_gate $x $ystub
    via2 $x $ystub
    m3 $x $ystub $x $ytrack
    via2 $x $ytrack
}

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------
proc int_ota1_pins {} {
    return [dict create \
        inp   { 89.24 89.2  met2} \
        inn   { 99.56 89.2  met2} \
        cmc   {123.5  89.2  met2} \
        cmref {127.6  89.2  met2} \
        outp  {185.0  88.7  met2} \
        outn  {192.0  88.7  met2} \
        ibias {  0.5  14.0  met3} \
        vdd   {100.0  89.0  met1} \
        vss   {100.0   1.0  met1}]
}

proc ota1::pin {net layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# ------------------------------------------------------------------------------
# One half of the folded cascode and its output stage
# ------------------------------------------------------------------------------
# The n half mirrors the p half about x = 100.
proc ota1::half {side} {
    variable width
    set flip [expr {$side eq "n"}]
    set names [expr {$flip ? {XM7 XM15 XM21 XM17 XM19 XM9 XM11 XM13}
                           : {XM6 XM14 XM20 XM16 XM18 XM8 XM10 XM12}}]
    lassign $names cascode_n class_n output_n class_p output_p cascode_p source_p control_p

    # Placement, given for the p half
    foreach {name model w l nf x size y ring} [list \
        $cascode_n nmos 4   0.5 4  63.5 4.83  1.6   viagb \
        $class_n   nlvt 8   0.5 1  59.5 2.46  1.6   viagb \
        $output_n  nlvt 6   0.5 2  55.0 3.25  1.6   viagb \
        $output_p  plvt 5   0.5 12 54.0 11.15 81.21 viagt \
        $cascode_p plvt 8   0.5 4  66.6 4.83  78.21 viagt \
        $source_p  plvt 7.5 1   4  72.9 6.83  78.71 viagt \
        $control_p plvt 6   1   4  81.2 6.83  80.21 viagt \
        $class_p   plvt 12  0.5 1  60.0 2.46  62.31 viagt] {
        set x [expr {$flip ? $width - $x - $size : $x}]
        $model $name $w $l $nf $x $y $ring 100
    }

    set x_out    [mirror $flip 53.4]
    set x_gate_p [mirror $flip 58.8]
    set x_gate_n [mirror $flip 62.6]
    set x_top    [mirror $flip 87.5]
    set first [expr {$flip ? 1 : 0}]
    set second [expr {1 - $first}]

    # Output NMOS
    to_rail [sd $output_n 0] 3.0 vss
    to_rail [sd $output_n 2] 3.0 vss
    via1 [sd $output_n 1] 4.0
    m2 [sd $output_n 1] 4.0 $x_out 4.0
    via2 $x_out 4.0
    strap $output_n top 0 1
    set x [finger $output_n $second]
    set y [pad $output_n top]
    via1 $x $y h
    m2 $x $y $x_gate_n $y
    via2 $x_gate_n $y

    # Class AB NMOS
    via1 [sd $class_n $second] 6.0
    m2 [sd $class_n $second] 6.0 $x_gate_p 6.0
    via2 $x_gate_p 6.0
    gate_drop $class_n top [finger $class_n 0] 12.3 15.6

    # NMOS cascode
    bus $cascode_n [expr {$flip ? 6.4 : 5.15}] {0 2 4}
    bus $cascode_n 3.6 {1 3}
    via1 [sd $class_n $first] 3.6
    m2 [sd $class_n $first] 3.6 [sd $cascode_n [expr {$flip ? 1 : 3}]] 3.6
    via2 $x_gate_n 3.6
    strap $cascode_n top 0 3
    gate_drop $cascode_n top [finger $cascode_n [expr {$flip ? 2 : 1}]] 8.3 14.8

    # Output PMOS
    set y_gate [pad $output_p bottom]
    bus $output_p 86.2 {0 2 4 6 8 10 12}
    bus $output_p 83.5 {1 3 5 7 9 11} \
        [expr {$flip ? [sd $output_p 1] : $x_out}] [expr {$flip ? $x_out : [sd $output_p 11]}]
    strap $output_p bottom 0 11
    foreach f [expr {$flip ? {0 5 11} : {0 6 11}}] {
        via1 [finger $output_p $f] $y_gate h
    }
    set y_out [expr {$flip ? 85.6 : 86.8}]
    m3 $x_out 4.0 $x_out $y_out
    via2 $x_out 83.5
    via3 $x_out $y_out

    # PMOS cascode row, with vdd, tp and pp buses across all three devices
    bus $source_p 86.2 {0 2 4}
    bus $control_p 86.2 {0 2 4}
    foreach {name stripes} [list $cascode_p {0 2 4} $source_p {1 3} $control_p {1 3}] {
        foreach j $stripes {via1 [sd $name $j] 84.0}
    }
    m2 [sd $cascode_p [expr {$flip ? 4 : 0}]] 84.0 $x_top 84.0
    via2 $x_top 84.0
    m3 $x_top 84.0 $x_top 54.0
    via1 [sd $cascode_p 1] $y_gate
    via1 [sd $cascode_p 3] $y_gate
    m2 [finger $output_p [expr {$flip ? 11 : 0}]] $y_gate \
       [sd $cascode_p [expr {$flip ? 1 : 3}]] $y_gate
    via2 $x_gate_p $y_gate
    m3 $x_gate_p 6.0 $x_gate_p $y_gate

    strap $cascode_p bottom 0 3
    strap $source_p bottom 0 3
    strap $control_p bottom 0 3
    gate_drop $cascode_p bottom [finger $cascode_p [expr {$flip ? 1 : 2}]] 77.6 58.8
    gate_drop $source_p bottom [finger $source_p [expr {$flip ? 3 : 0}]] 78.1 58.0
    gate_drop $control_p bottom [finger $control_p [expr {$flip ? 3 : 0}]] 79.6 59.6

    # Class AB PMOS
    set x [sd $class_p $first]
    via1 $x 75.0
    via1 $x [ring $class_p top] h
    m2 $x 75.0 $x $y_gate
    via1 [sd $class_p $second] 64.0
    m2 [sd $class_p $second] 64.0 $x_gate_n 64.0
    via2 $x_gate_n 64.0
    m3 $x_gate_n 3.6 $x_gate_n 64.0
    set x [finger $class_p 0]
    via1 $x [pad $class_p bottom] h
    m2 $x [pad $class_p bottom] $x 60.4
}

proc ota1::mirror {flip x} {
    variable width
    expr {$flip ? $width - $x : $x}
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
proc draw_int_ota1 {} {
    namespace eval ota1 {
        snap internal

        # Start from an empty cell, even when a saved copy is on disk
        load int_ota1
        box 0 0 [um $width]um [um $height]um
        select area
        delete
        select clear

        # Rails
        pin vss metal1 0 0 $width 2.0
        pin vdd metal1 0 88.0 $width 90.0

        # ----------------------------------------------------------------------
        # Halves
        # ----------------------------------------------------------------------
        half p
        half n

        # ----------------------------------------------------------------------
        # Matched arrays
        # ----------------------------------------------------------------------
        # XM4/XM5 folding sinks: one 18-finger row, ABBA ABBA, and a dummy at
        # each end with its gate on the vss guard ring
        nmos XM4_5 7.5 3 18 69.555 1.6 viagb 100
        set vss_stripes {0 1 3 5 7 9 11 13 15 17 18}
        bus XM4_5 3.15 $vss_stripes
        foreach j {1 5 9 13 17} {
            m2 [sd XM4_5 $j] 3.15 [sd XM4_5 $j] 1.0
            via1 [sd XM4_5 $j] 1.0
        }
        bus XM4_5 5.15 {2 8 10 16} [sd XM6 0]
        bus XM4_5 6.4 {4 6 12 14} "" [sd XM7 4]
        strap XM4_5 top 1 16
        foreach f {1 5 8 12 16} {
            via1 [finger XM4_5 $f] [pad XM4_5 top] h
            m2 [finger XM4_5 $f] [pad XM4_5 top] [finger XM4_5 $f] 14.0
        }
        foreach f {0 17} {
            rect metal1 [expr {[finger XM4_5 $f] - 0.2}] [ring XM4_5 bottom] \
                        [expr {[finger XM4_5 $f] + 0.2}] [pad XM4_5 bottom]
        }

        # XM1/XM2 input pair: one 26-finger row in its own tail well, ABBA ABBA
        # ABBA, and a dummy at each end with its gate on the tail guard ring.
        # The rows mirror about the tail bus: inp gates and fp above it, inn
        # gates and fn below, each gate bus across the same fingers. The ring
        # carries metal on both long sides so that both gate rows see it.
        plvt XM1_2 5 1 26 82.395 65.61 viagt 100 viagb 100
        set tail_stripes {0 1 3 5 7 9 11 13 15 17 19 21 23 25 26}
        bus XM1_2 69.205 $tail_stripes
        bus XM1_2 70.805 {2 8 10 16 18 24}
        bus XM1_2 67.605 {4 6 12 14 20 22}
        set fingers_a {1 2 7 8 9 10 15 16 17 18 23 24}
        set fingers_b {3 4 5 6 11 12 13 14 19 20 21 22}
        foreach f $fingers_a {via1 [finger XM1_2 $f] [pad XM1_2 top] h}
        foreach f $fingers_b {via1 [finger XM1_2 $f] [pad XM1_2 bottom] h}
        m2 [finger XM1_2 1] [pad XM1_2 top] [finger XM1_2 24] [pad XM1_2 top]
        m2 [finger XM1_2 1] [pad XM1_2 bottom] [finger XM1_2 24] [pad XM1_2 bottom]
        foreach f {0 25} {
            rect metal1 [expr {[finger XM1_2 $f] - 0.2}] [pad XM1_2 top] \
                        [expr {[finger XM1_2 $f] + 0.2}] [ring XM1_2 top]
        }

        # XM3 tail source above the pair
        plvt XM3 12 1 15 89.49 [expr {88.4 - 14.19}] viagt 100
        bus XM3 86.2 {0 2 4 6 8 10 12 14}
        bus XM3 76.5 {1 3 5 7 9 11 13 15} [sd XM1_2 0] [sd XM1_2 26]
        foreach j {0 26} {
            set x [sd XM1_2 $j]
            m2 $x 76.5 $x 69.205
            via1 $x [ring XM1_2 top] h
        }
        strap XM3 bottom 0 14
        gate_drop XM3 bottom [finger XM3 7] 73.6 58.0

        # Top row vdd bus and its stubs to the rail
        m2 [sd XM18 0] 86.2 [sd XM19 12] 86.2
        foreach x [list [sd XM18 0] [sd XM10 0] [sd XM3 4] [sd XM3 10] \
                        [sd XM11 4] [sd XM19 12]] {
            m2 $x 86.2 $x 89.0
            via1 $x 89.0
        }

        # Folding nodes between the arrays, both verticals over the same span
        foreach {x ybot ytop} {98.0 5.15 70.805  102.0 6.4 67.605} {
            via2 $x $ybot
            via2 $x $ytop
            m3 $x 5.15 $x 70.805
        }

        # ----------------------------------------------------------------------
        # Compensation capacitors
        # ----------------------------------------------------------------------
        # The n side capacitors are flipped so that both halves mirror
        device C1 sky130_fd_pr__cap_mim_m3_1 16.5 16.5 1 78.0 19.5
        device C3 sky130_fd_pr__cap_mim_m3_1 16.5 16.5 1 78.0 38.0
        device C2 sky130_fd_pr__cap_mim_m3_1 16.5 16.5 1 103.64 19.5
        device C4 sky130_fd_pr__cap_mim_m3_1 16.5 16.5 1 103.64 38.0
        foreach name {C2 C4} {
            select cell $name
            sideways
            select clear
        }
        foreach y {27.95 46.45} {
            rect metal4 53.2 [expr {$y - 0.5}] 79.0 [expr {$y + 0.5}]
            via3 53.4 $y
            rect metal4 121.0 [expr {$y - 0.5}] 146.8 [expr {$y + 0.5}]
            via3 146.6 $y
        }
        rect metal3 96.0 27.45 98.2 28.45
        rect metal3 101.8 27.45 104.0 28.45

        # ----------------------------------------------------------------------
        # Bias, left: ibias mirrors and cascode bias
        # ----------------------------------------------------------------------
        nmos XM22 9.2 3   1 9.5  1.6 viagb 100
        nmos XM39 3   0.5 1 15.5 1.6 viagb 100
        nmos XM23 9.2 3   1 20.0 1.6 viagb 100
        nmos XM27 9.8 3   1 26.5 1.6 viagb 100
        nmos XM26 1   2.6 1 33.0 1.6 viagb 100
        nlvt XM30 6.4 0.5 1 39.0 1.6 viagb 100
        nlvt XM31 4   0.5 1 42.5 1.6 viagb 100

        foreach name {XM22 XM23 XM27 XM26 XM31} {
            to_rail [sd $name 0] 3.0 vss
        }
        foreach name {XM22 XM23 XM27} {
            via1 [finger $name 0] [pad $name top] h
            m2 [finger $name 0] [pad $name top] [finger $name 0] 14.0
        }

        # XM22/XM39 cascoded input diode
        via1 [sd XM22 1] 4.4
        via1 [sd XM39 0] 4.4
        m2 [sd XM22 1] 4.4 [sd XM39 0] 4.4
        via1 [sd XM39 1] 3.3
        m2 [sd XM39 1] 3.3 18.6 3.3 18.6 14.0
        gate_drop XM39 top [finger XM39 0] 7.3 14.8

        # vbp, vbpc and vbnc verticals
        via1 [sd XM23 1] 11.0
        m2 [sd XM23 1] 11.0 25.73 11.0
        via2 25.73 11.0
        m3 25.73 11.0 25.73 61.0
        via2 25.73 58.0
        via2 25.73 61.0
        via1 [sd XM27 1] 11.5
        m2 [sd XM27 1] 11.5 32.2 11.5
        via2 32.2 11.5
        m3 32.2 11.5 32.2 58.8
        via2 32.2 58.8
        diode XM26 top 1 3.3
        m2 [sd XM26 1] [pad XM26 top] [sd XM26 1] 5.2
        via2 [sd XM26 1] 5.2
        m3 [sd XM26 1] 5.2 [sd XM26 1] 64.0
        via2 [sd XM26 1] 14.8
        via2 [sd XM26 1] 64.0

        # vfn diode stack
        diode XM30 top 1 8.6
        m2 [sd XM30 1] [pad XM30 top] [sd XM30 1] 10.6
        via2 [sd XM30 1] 10.6
        m3 [sd XM30 1] 10.6 [sd XM30 1] 65.0
        via2 [sd XM30 1] 15.6
        via2 [sd XM30 1] 65.0
        via1 [sd XM30 0] 4.4
        via1 [sd XM31 1] 4.4
        m2 [sd XM30 0] 4.4 [sd XM31 1] 4.4
        diode XM31 top 1 6.2
        m2 [sd XM31 1] 4.4 [sd XM31 1] 6.2

        # PMOS bias row
        plvt XM24 24  1   1 9.5  62.21 viagt 100
        plvt XM40 8   0.5 1 14.0 78.21 viagt 100
        plvt XM25 24  1   1 18.0 62.21 viagt 100
        plvt XM29 24  1   1 22.5 62.21 viagt 100
        plvt XM28 3   1.5 1 35.5 83.21 viagt 100
        foreach name {XM24 XM25 XM29 XM28} {
            to_rail [sd $name 0] 86.9 vdd
        }
        via1 [sd XM24 1] 82.0
        via1 [sd XM40 1] 82.0
        m2 [sd XM24 1] 82.0 [sd XM40 1] 82.0
        via1 [sd XM40 0] 80.5
        m2 [sd XM40 0] 80.5 13.2 80.5 13.2 61.0
        gate_drop XM40 bottom [finger XM40 0] 77.6 58.8
        foreach name {XM24 XM25 XM29} {
            via1 [finger $name 0] [pad $name bottom] h
            m2 [finger $name 0] [pad $name bottom] [finger $name 0] 61.0
        }
        m2 [finger XM24 0] 61.0 25.73 61.0
        via1 [sd XM25 1] 64.0
        m2 [sd XM25 1] 64.0 [sd XM26 1] 64.0
        via1 [sd XM29 1] 65.0
        m2 [sd XM29 1] 65.0 [sd XM30 1] 65.0
        diode XM28 bottom 1 84.8
        m2 [sd XM28 1] 84.8 [sd XM28 1] 82.6
        via2 [sd XM28 1] 82.6
        m3 [sd XM28 1] 82.6 [sd XM28 1] 58.8
        via2 [sd XM28 1] 58.8

        # ----------------------------------------------------------------------
        # Bias, right: vfp, vcmp and cmref
        # ----------------------------------------------------------------------
        nmos XM32 9.2 3 1 150.0 1.6 viagb 100
        nmos XM35 4   1 1 157.0 1.6 viagb 100
        nmos XM38 4.5 1 1 162.5 1.6 viagb 100
        foreach name {XM32 XM35 XM38} {
            to_rail [sd $name 0] 3.0 vss
        }
        via1 [finger XM32 0] [pad XM32 top] h
        m2 [finger XM32 0] [pad XM32 top] [finger XM32 0] 14.0
        via1 [sd XM32 1] 11.0
        m2 [sd XM32 1] 11.0 148.6 11.0
        via2 148.6 11.0
        m3 148.6 11.0 148.6 73.5
        via2 148.6 60.4
        via2 148.6 73.5
        via1 [finger XM35 0] [pad XM35 top] h
        m2 [finger XM35 0] [pad XM35 top] [finger XM35 0] 16.4
        via1 [sd XM35 1] 5.5
        m2 [sd XM35 1] 5.5 160.6 5.5
        via2 160.6 5.5
        m3 160.6 5.5 160.6 62.5
        via2 160.6 59.6
        via2 160.6 62.5
        diode XM38 top 1 6.7
        m2 [sd XM38 1] [pad XM38 top] [sd XM38 1] 8.7
        via2 [sd XM38 1] 8.7
        m3 [sd XM38 1] 8.7 [sd XM38 1] 70.0
        via2 [sd XM38 1] 57.2
        via2 [sd XM38 1] 70.0

        plvt XM36 24  1   1 150.0 62.21 viagt 100
        plvt XM37 20  1   1 154.5 66.21 viagt 100
        plvt XM34 20  0.5 1 159.5 66.21 viagt 100
        plvt XM33 9.6 0.5 1 164.5 74.21 viagt 100
        foreach name {XM36 XM37 XM34} {
            to_rail [sd $name 0] 86.9 vdd
        }
        diode XM36 bottom 1 63.8
        m2 [finger XM36 0] [pad XM36 bottom] [finger XM36 0] 62.5 160.6 62.5
        gate_drop XM37 bottom [finger XM37 0] 65.6 58.0
        via1 [sd XM37 1] 70.0
        m2 [sd XM37 1] 70.0 [sd XM38 1] 70.0

        # XM33 sits in its own well, tied to rp
        diode XM34 bottom 1 67.8
        m2 [sd XM34 1] 67.5 167.6 67.5 167.6 84.3 [sd XM33 0] 84.3
        via1 [sd XM33 0] 84.3
        via1 [sd XM33 0] [ring XM33 top] h
        m2 [sd XM33 0] 84.3 [sd XM33 0] [ring XM33 top]
        diode XM33 bottom 1 75.8
        m2 [finger XM33 0] [pad XM33 bottom] [finger XM33 0] 73.5 148.6 73.5

        # ----------------------------------------------------------------------
        # Bias tracks
        # ----------------------------------------------------------------------
        m2 10.6 14.0 [finger XM32 0] 14.0
        m2 [finger XM39 0] 14.8 [finger XM7 2] 14.8
        m2 [sd XM30 1] 15.6 [finger XM15 0] 15.6
        m2 123.5 16.4 [finger XM35 0] 16.4
        m2 [sd XM38 1] 57.2 127.6 57.2
        m2 25.73 58.0 [finger XM37 0] 58.0
        m2 [finger XM40 0] 58.8 [finger XM9 1] 58.8
        m2 [finger XM12 0] 59.6 160.6 59.6
        m2 [finger XM16 0] 60.4 148.6 60.4

        # ----------------------------------------------------------------------
        # Pins
        # ----------------------------------------------------------------------
        # ibias is on metal3, because int1 runs its rail straps on metal2 over x 0..8
        via2 10.8 14.0
        m3 0.5 14.0 10.8 14.0
        pin ibias metal3 0 13.7 1.0 14.3

        # The input risers mirror about the pair's centre over tail stripes
        # 9 and 17, where each sits half-way between a tail and a vdd stripe
        # of XM3. Both reach down to the lower gate row, then step the same
        # distance west to pins inside x 60..100.
        foreach {net j ygate} [list inp 9 [pad XM1_2 top] inn 17 [pad XM1_2 bottom]] {
            set x [sd XM1_2 $j]
            set x_pin [expr {$x - 5.6}]
            via2 $x $ygate
            m3 $x [pad XM1_2 bottom] $x 87.6 $x_pin 87.6 $x_pin 89.2
            via2 $x_pin 89.2
            pin $net metal2 [expr {$x_pin - 0.25}] 88.4 [expr {$x_pin + 0.25}] 90.0
        }
        foreach {net x ybot} {cmc 123.5 16.4 cmref 127.6 57.2} {
            via2 $x $ybot
            m3 $x $ybot $x 89.2
            via2 $x 89.2
            pin $net metal2 [expr {$x - 0.25}] 88.4 [expr {$x + 0.25}] 90.0
        }

        # Both outputs run the same length on metal4: outn, whose stage is
        # nearer the pins, carries an open spur west to match outp.
        foreach {net x0 x y} {outp 53.4 185.0 86.8  outn 146.6 192.0 85.6} {
            m4 $x0 $y $x $y
            via3 $x $y
            m3 $x $y $x 87.8
            via2 $x 87.8
            pin $net metal2 [expr {$x - 0.25}] 87.4 [expr {$x + 0.25}] 90.0
        }
        m4 [expr {146.6 - (185.0 - 53.4) + (192.0 - 146.6)}] 85.6 146.6 85.6

        select clear
        save int_ota1
    }
}
