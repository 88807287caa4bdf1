# ==============================================================================
# int1.tcl -- first integrator top cell, switches and wiring
# ==============================================================================

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
namespace eval int1 {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    variable width        250.0
    variable height       285.0
    variable band_bottom  100.0
    variable band_top     216.0

    variable origins {
        int_ota1  {0   0}
        int1_ci   {40  100}
        int_ctrl  {0   230}
        int_cmfb  {125 230}
    }

    # Supply straps (metal2)
    variable straps {
        vss {0     3}
        vdd {4     7}
    }
    variable channel_straps {
        vss {244   246.5}
        vdd {247.5 250}
    }

    # Horizontal tracks (metal3)
    variable lower_tracks {
        aop   91.0
        aon   91.8
        cmc   92.6
        cmref 93.4
        sump  94.2
        sumn  95.0
        vcmi  95.8
    }
    variable upper_tracks {
        si    217.2
        sq    218.0
        rs    218.8
        ri    219.6
        rq    220.4
        rib   221.2
        rqb   222.0
        oi    222.8
        oib   223.6
        oq    224.4
        oqb   225.2
        vcm   226.0
    }
    variable clock_tracks {
        p1    281.2
        p2    282.0
    }
    variable output_joins {
        outp  103.0
        outn  103.8
        vcm   104.6
    }

    # Vertical lanes (metal4). A net used in more than one column gets a lane
    # in each, named net:column (i, q or the channel c).
    variable lanes {
        sump    20.0    sumn    20.8    vcmi    21.6    sip     22.4
        sin     23.2    sqp     24.0    sqn     24.8    si      25.6
        sq      26.4    ri      27.2    rq      28.0    rs      28.8

        oip     203.5   oin     204.3   oi      205.1   oib     205.9
        ri:i    206.7   rib     207.5   outp:i  208.3   outn:i  209.1
        vcm:i   209.9

        vcm:q   211.5   outn:q  212.3   outp:q  213.1   rqb     213.9
        rq:q    214.7   oqb     215.5   oq      216.3   oqn     217.1
        oqp     217.9

        vcm:c   240.55  cmc     241.3   cmref   242.05  outn:c  242.8
        outp:c  243.55

        p1      120.8   p2      121.6   p1b     122.4   p2b     123.2
    }

    # Switch columns: device centre x and the metal1 spine of the guard rings
    variable left_x       13.0
    variable left_spine   {0.3 3.0}
    variable i_x          198.5
    variable i_spine      {193.2 194.0}
    variable q_x          223.5
    variable q_spine      {228.0 228.8}

    # name    model          W    L     nf  column  y      drain  gate   source
    variable left_switches {
        XM5P    nfet_01v8_lvt  2    0.15  1   left    106.0  sump   rs     vcmi
        XMIRP   nfet_01v8_lvt  2    0.15  1   left    110.5  sip    ri     vcmi
        XMISP   nfet_01v8_lvt  10   0.15  2   left    116.5  sump   si     sip
        XMQRP   nfet_01v8_lvt  2    0.15  1   left    122.5  sqp    rq     vcmi
        XMQSP   nfet_01v8_lvt  10   0.15  2   left    128.5  sump   sq     sqp
        XMQSN   nfet_01v8_lvt  10   0.15  2   left    167.0  sumn   sq     sqn
        XMQRN   nfet_01v8_lvt  2    0.15  1   left    173.0  sqn    rq     vcmi
        XMISN   nfet_01v8_lvt  10   0.15  2   left    179.0  sumn   si     sin
        XMIRN   nfet_01v8_lvt  2    0.15  1   left    185.0  sin    ri     vcmi
        XM5N    nfet_01v8_lvt  2    0.15  1   left    190.0  sumn   rs     vcmi
    }
    variable right_switches {
        XMIVPN  nfet_01v8_lvt  2    0.15  1   i       108.0  oip    ri:i   vcm:i
        XMIOPN  nfet_01v8_lvt  24   0.15  4   i       114.8  oip    oi     outp:i
        XMIONN  nfet_01v8_lvt  24   0.15  4   i       123.6  oin    oi     outn:i
        XMIVNN  nfet_01v8_lvt  2    0.15  1   i       130.4  oin    ri:i   vcm:i
        XMIVPP  pfet_01v8_lvt  6    0.35  1   i       139.5  oip    rib    vcm:i
        XMIOPP  pfet_01v8_lvt  100  0.35  10  i       166.0  oip    oib    outp:i
        XMIONP  pfet_01v8_lvt  100  0.35  10  i       179.0  oin    oib    outn:i
        XMIVNP  pfet_01v8_lvt  6    0.35  1   i       190.0  oin    rib    vcm:i
        XMQVPN  nfet_01v8_lvt  2    0.15  1   q       108.0  oqp    rq:q   vcm:q
        XMQOPN  nfet_01v8_lvt  24   0.15  4   q       114.8  oqp    oq     outp:q
        XMQONN  nfet_01v8_lvt  24   0.15  4   q       123.6  oqn    oq     outn:q
        XMQVNN  nfet_01v8_lvt  2    0.15  1   q       130.4  oqn    rq:q   vcm:q
        XMQVPP  pfet_01v8_lvt  6    0.35  1   q       139.5  oqp    rqb    vcm:q
        XMQOPP  pfet_01v8_lvt  100  0.35  10  q       166.0  oqp    oqb    outp:q
        XMQONP  pfet_01v8_lvt  100  0.35  10  q       179.0  oqn    oqb    outn:q
        XMQVNP  pfet_01v8_lvt  6    0.35  1   q       190.0  oqn    rqb    vcm:q
    }

    # Lane extents, filled while wiring
    variable reach [dict create]
}

# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
proc int1::fmt {value} {
    return [format %.3fum $value]
}

proc int1::rect {layer x1 y1 x2 y2} {
    box [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
    paint $layer
}

proc int1::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

proc int1::hwire {layer x1 x2 y {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc int1::vwire {layer x y1 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc int1::label_port {net layer x1 y1 x2 y2 index} {
    box [fmt $x1] [fmt $y1] [fmt $x2] [fmt $y2]
    label $net c $layer
    port make $index
}

proc int1::lane_x {lane} {
    variable lanes
    return [dict get $lanes $lane]
}

# Record a via on a lane so that the lane is drawn long enough
proc int1::touch {lane y} {
    variable reach
    if {[dict exists $reach $lane]} {
        lassign [dict get $reach $lane] low high
        dict set reach $lane [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        dict set reach $lane [list $y $y]
    }
}

# Metal2 stub end dropped onto a lane
proc int1::m2_to_lane {lane y} {
    set x [lane_x $lane]
    square metal2 $x $y 0.4
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.28}] [expr {$x + 0.22}] [expr {$y + 0.28}]
    square via2   $x $y 0.3
    square via3   $x $y 0.32
    touch $lane $y
}

# Metal3 track crossing onto a lane
proc int1::m3_to_lane {lane y} {
    set x [lane_x $lane]
    square metal3 $x $y 0.4
    square via3 $x $y 0.32
    touch $lane $y
}

proc int1::draw_lanes {} {
    variable reach
    dict for {lane span} $reach {
        lassign $span low high
        if {$high - $low < 0.4} {
            set high [expr {$low + 0.4}]
        }
        vwire metal4 [lane_x $lane] [expr {$low - 0.25}] [expr {$high + 0.25}]
    }
}

# ------------------------------------------------------------------------------
# Switch transistors
# ------------------------------------------------------------------------------
# Finger geometry of the kit generator for the two gate lengths in use
proc int1::shape {l nf w} {
    if {$l < 0.2} {
        set pitch   [expr {$nf == 1 ? 0.44 : 0.48}]
        set pad     0.16
        set pad_x   0.145
        set ring_y  0.785
        set bottoms [expr {$nf > 1}]
    } else {
        set pitch   0.64
        set pad     0.205
        set pad_x   0.155
        set ring_y  0.83
        set bottoms 0
    }
    return [dict create pitch $pitch \
        pad_low  [expr {$w / 2.0 + $pad}] \
        pad_x    $pad_x \
        ring_x   [expr {$nf * $pitch / 2.0 + 0.57}] \
        ring_y   [expr {$w / 2.0 + $ring_y}] \
        bottoms  $bottoms]
}

# One switch from the generator, its drain, gate and source brought out on
# metal2 to their lanes, and its guard ring tied to the spine on the far side.
proc int1::transistor {name model total l nf x y drain gate source spine} {
    set w [expr {double($total) / $nf}]
    set s [shape $l $nf $w]
    dict with s {}
    lassign $spine spine_1 spine_2
    set east [expr {$spine_1 < $x}]
    set tie  [expr {$east ? "viagl" : "viagr"}]

    box [fmt [expr {$x - $ring_x}]] [fmt [expr {$y - $ring_y}]] \
        [fmt [expr {$x - $ring_x}]] [fmt [expr {$y - $ring_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf $nf guard 1 $tie 100

    # Ring to spine
    set side [expr {$east ? $x - $ring_x : $x + $ring_x}]
    set far  [expr {$east ? $spine_1 : $spine_2}]
    rect metal1 $far [expr {$y - 0.4}] $side [expr {$y + 0.4}]

    # Drain on even strips, source on odd strips
    foreach net [list $drain $source] parity {0 1} \
            bar [list [expr {$y + $w / 4.0}] [expr {$y - $w / 4.0}]] {
        set lane [lane_x $net]
        set first ""
        for {set k $parity} {$k <= $nf} {incr k 2} {
            set strip [expr {$x + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$strip - 0.13}] [expr {$bar - 0.16}] \
                [expr {$strip + 0.13}] [expr {$bar + 0.16}]
            square via1 $strip $bar 0.26
            if {$first eq "" || abs($strip - $lane) > abs($first - $lane)} {
                set first $strip
            }
        }
        set reach_x [expr {$east ? $lane + 0.25 : $lane - 0.25}]
        rect metal2 [expr {$east ? $first - 0.13 : $first + 0.13}] [expr {$bar - 0.16}] \
            $reach_x [expr {$bar + 0.16}]
        m2_to_lane $net $bar
    }

    # Gate bars on both rows of pads, contacted above, and below as well
    # where the generator alternates the fingers
    set lane [lane_x $gate]
    foreach row {top bottom} {
        set pads {}
        for {set i 0} {$i < $nf} {incr i} {
            set on_top [expr {!$bottoms || ($i % 2)}]
            set on_bottom [expr {!$bottoms || !($i % 2)}]
            if {($row eq "top" && $on_top) || ($row eq "bottom" && $on_bottom)} {
                lappend pads [expr {$x + ($i + 0.5 - $nf / 2.0) * $pitch}]
            }
        }
        set pads [lsort -real $pads]
        if {$row eq "top"} {
            set y1 [expr {$y + $pad_low}]
        } else {
            set y1 [expr {$y - $pad_low - 0.32}]
        }
        rect metal1 [expr {[lindex $pads 0] - $pad_x}] $y1 \
            [expr {[lindex $pads end] + $pad_x}] [expr {$y1 + 0.32}]
        if {$row eq "bottom" && !$bottoms} {
            continue
        }
        set near   [expr {$east ? [lindex $pads end] : [lindex $pads 0]}]
        set middle [expr {$y1 + 0.16}]
        square via1 $near $middle 0.26
        set reach_x [expr {$east ? $lane + 0.25 : $lane - 0.25}]
        rect metal2 [expr {$east ? $near - 0.13 : $near + 0.13}] $y1 $reach_x [expr {$y1 + 0.32}]
        m2_to_lane $gate $middle
    }
}

proc int1::switches {} {
    variable left_switches
    variable right_switches
    variable left_x
    variable left_spine
    variable i_x
    variable i_spine
    variable q_x
    variable q_spine

    foreach {name model total l nf column y drain gate source} $left_switches {
        transistor $name $model $total $l $nf $left_x $y $drain $gate $source $left_spine
        lassign $left_spine x1 x2
        foreach offset {0.7 1.4 2.1} {
            square via1 [expr {$x1 + $offset}] $y 0.26
        }
    }
    foreach {name model total l nf column y drain gate source} $right_switches {
        set x     [set ${column}_x]
        set spine [set ${column}_spine]
        transistor $name $model $total $l $nf $x $y $drain $gate $source $spine
    }

    # Spines: vss up to the n-channel rows, vdd down to the p-channel rows
    foreach spine [list $i_spine $q_spine] {
        lassign $spine x1 x2
        rect metal1 $x1 100.0 $x2 133.0
        rect metal1 $x1 135.0 $x2 216.0
    }

    # One n-well over each p-channel column
    foreach x [list $i_x $q_x] {
        rect nwell [expr {$x - 4.035}] 135.4 [expr {$x + 4.035}] 194.1
    }
}

# ------------------------------------------------------------------------------
# Subcells
# ------------------------------------------------------------------------------
proc int1::place {cell} {
    variable origins
    lassign [dict get $origins $cell] x y
    box [fmt $x] [fmt $y] [fmt $x] [fmt $y]
    getcell $cell child 0 0
    identify ${cell}_0
    select clear
}

# Absolute pin centre of a subcell
proc int1::pin {cell net} {
    variable origins
    lassign [dict get $origins $cell] x0 y0
    lassign [dict get [${cell}_pins] $net] x y
    return [list [expr {$x0 + $x}] [expr {$y0 + $y}]]
}

# Subcell outline in um. The bottom rail sits on the origin even where a
# well or ring reaches below it.
proc int1::outline {cell} {
    variable origins
    lassign [dict get $origins $cell] x0 y0
    select cell ${cell}_0
    lassign [box values] x1 y1 x2 y2
    select clear
    set unit 0.005
    return [list $x0 $y0 [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
}

# ------------------------------------------------------------------------------
# Supplies
# ------------------------------------------------------------------------------
proc int1::strap_vias {x1 x2 y1 y2} {
    for {set x [expr {$x1 + 0.5}]} {$x + 0.5 <= $x2} {set x [expr {$x + 0.6}]} {
        for {set y [expr {$y1 + 0.5}]} {$y + 0.5 <= $y2} {set y [expr {$y + 0.6}]} {
            square via1 $x $y 0.26
        }
    }
}

# A cell's two rails on metal1 from x1 to x2, with vias on every strap they cross
proc int1::rails {x1 x2 bottom top} {
    variable straps
    variable channel_straps
    rect metal1 $x1 $bottom $x2 [expr {$bottom + 2.0}]
    rect metal1 $x1 [expr {$top - 2.0}] $x2 $top
    foreach pair [list $straps $channel_straps] {
        foreach net {vss vdd} y [list $bottom [expr {$top - 2.0}]] {
            lassign [dict get $pair $net] a b
            if {$a >= $x1 && $b <= $x2} {
                strap_vias $a $b $y [expr {$y + 2.0}]
            }
        }
    }
}

proc int1::supplies {} {
    variable straps
    variable channel_straps
    variable band_bottom
    variable band_top
    variable width

    set top [lindex [outline int_ctrl] 3]
    foreach pair [list $straps $channel_straps] {
        foreach net {vss vdd} {
            lassign [dict get $pair $net] x1 x2
            rect metal2 $x1 0 $x2 $top
        }
    }

    # The OTA and CMFB rails run on to the channel straps
    lassign [outline int_ota1] x1 y1 x2 y2
    rails 0 $width $y1 $y2
    rails 0 $width $band_bottom $band_top
    lassign [outline int_ctrl] x1 y1 x2 y2
    rails $x1 $x2 $y1 $y2
    lassign [outline int_cmfb] x1 y1 x2 y2
    rails $x1 $width $y1 $y2
}

# ------------------------------------------------------------------------------
# Wiring
# ------------------------------------------------------------------------------
# Subcell pin to a metal3 track through a metal2 riser
proc int1::riser {cell pin track_y} {
    lassign [pin $cell $pin] x y
    vwire metal2 $x $y $track_y
    square metal2 $x $track_y 0.4
    square via2 $x $track_y 0.3
    return $x
}

proc int1::wiring {} {
    variable lanes
    variable lower_tracks
    variable upper_tracks
    variable clock_tracks
    variable output_joins
    variable width
    variable height

    # OTA outputs and common-mode nets
    foreach {pin net} {outp aop outn aon} {
        set y [dict get $lower_tracks $net]
        set x [riser int_ota1 $pin $y]
        hwire metal3 [expr {$x - 0.2}] $width $y
    }
    foreach net {cmc cmref} {
        set y [dict get $lower_tracks $net]
        set x [riser int_ota1 $net $y]
        hwire metal3 [expr {$x - 0.2}] [expr {[lane_x $net] + 0.2}] $y
        m3_to_lane $net $y
        lassign [pin int_cmfb $net] px py
        hwire metal2 $px [lane_x $net] $py
        m2_to_lane $net $py
    }

    # Summing nodes: OTA inputs cross over (inp is sumn)
    foreach {pin net} {inn sump inp sumn} {
        set y [dict get $lower_tracks $net]
        set x [riser int_ota1 $pin $y]
        hwire metal3 0 [expr {$x + 0.2}] $y
        m3_to_lane $net $y
    }
    set y [dict get $lower_tracks vcmi]
    hwire metal3 0 [expr {[lane_x vcmi] + 0.2}] $y
    m3_to_lane vcmi $y

    # Switch controls from int_ctrl
    dict for {net y} $upper_tracks {
        if {$net eq "vcm"} {
            continue
        }
        set x [riser int_ctrl $net $y]
        set ends [list $x]
        foreach lane [list $net $net:i $net:q] {
            if {[dict exists $lanes $lane]} {
                m3_to_lane $lane $y
                lappend ends [lane_x $lane]
            }
        }
        hwire metal3 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] $y
    }

    # Common-mode voltage from the left edge to the channel and the CMFB
    set y [dict get $upper_tracks vcm]
    hwire metal3 0 [expr {[lane_x vcm:c] + 0.2}] $y
    m3_to_lane vcm:c $y
    lassign [pin int_cmfb vcm] px py
    hwire metal2 $px [lane_x vcm:c] $py
    m2_to_lane vcm:c $py

    # Output side: I and Q columns joined, then to the channel and the port
    dict for {net y} $output_joins {
        set x2 [expr {$net eq "vcm" ? [lane_x $net:c] + 0.2 : $width}]
        hwire metal3 [expr {[lane_x $net:i] - 0.2}] $x2 $y
        foreach lane [list $net:i $net:q $net:c] {
            m3_to_lane $lane $y
        }
    }
    foreach net {outp outn} {
        lassign [pin int_cmfb $net] px py
        hwire metal2 $px [lane_x $net:c] $py
        m2_to_lane $net:c $py
    }

    # Capacitor array plates
    foreach {net side} {sip left  sin left  sqp left  sqn left
                        oip right oin right oqp right oqn right} {
        lassign [pin int1_ci $net] x y
        if {$side eq "left"} {
            set via [expr {$x - 1.0}]
            hwire metal2 [expr {$via - 0.25}] [expr {$x + 0.25}] $y 0.5
            hwire metal3 [lane_x $net] [expr {$via + 0.25}] $y
        } else {
            set via [expr {$x + 1.0}]
            hwire metal2 [expr {$x - 0.25}] [expr {$via + 0.25}] $y 0.5
            hwire metal3 [expr {$via - 0.25}] [lane_x $net] $y
        }
        square via2 $via $y 0.3
        m3_to_lane $net $y
    }

    # Clocks and reset from the top edge, phases also to the CMFB
    foreach net {p1 p2 sel selb rst} {
        lassign [pin int_ctrl $net] x y
        vwire metal2 $x $y $height
    }
    dict for {net y} $clock_tracks {
        lassign [pin int_ctrl $net] x
        square via2 $x $y 0.3
        hwire metal3 [expr {$x - 0.2}] [expr {[lane_x $net] + 0.2}] $y
        m3_to_lane $net $y
        lassign [pin int_cmfb $net] px py
        hwire metal2 [lane_x $net] $px $py
        m2_to_lane $net $py
    }
    foreach net {p1b p2b} {
        lassign [pin int_ctrl $net] x y
        hwire metal2 $x [lane_x $net] $y
        m2_to_lane $net $y
        lassign [pin int_cmfb $net] px py
        hwire metal2 [lane_x $net] $px $py
        m2_to_lane $net $py
    }

    draw_lanes
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
proc int1::ports {} {
    variable lower_tracks
    variable upper_tracks
    variable output_joins
    variable straps
    variable width
    variable height

    set index 0
    foreach net {sump sumn} {
        set y [dict get $lower_tracks $net]
        label_port $net metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] [incr index]
    }
    foreach net {aop aon} {
        set y [dict get $lower_tracks $net]
        label_port $net metal3 [expr {$width - 0.5}] [expr {$y - 0.2}] \
            $width [expr {$y + 0.2}] [incr index]
    }
    foreach net {outp outn} {
        set y [dict get $output_joins $net]
        label_port $net metal3 [expr {$width - 0.5}] [expr {$y - 0.2}] \
            $width [expr {$y + 0.2}] [incr index]
    }
    foreach net {p1 p2 sel selb rst} {
        lassign [pin int_ctrl $net] x
        label_port $net metal2 [expr {$x - 0.2}] [expr {$height - 0.5}] \
            [expr {$x + 0.2}] $height [incr index]
    }
    set y [dict get $upper_tracks vcm]
    label_port vcm metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] [incr index]
    set y [dict get $lower_tracks vcmi]
    label_port vcmi metal3 0 [expr {$y - 0.2}] 0.5 [expr {$y + 0.2}] [incr index]

    # The OTA's own bias pin sits on the left edge on metal3
    lassign [pin int_ota1 ibias] x y
    rect metal3 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}]
    label_port ibias metal3 0 [expr {$y - 0.25}] 0.5 [expr {$y + 0.25}] [incr index]
    foreach net {vdd vss} {
        lassign [dict get $straps $net] x1 x2
        label_port $net metal2 $x1 0 $x2 0.5 [incr index]
    }
}

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
foreach cell {int_ota1 int1_ci int_ctrl int_cmfb} {
    source [file join $int1::root layout $cell.tcl]
}

# Tool-written .mag files stay out of the source tree. Old ones are removed
# first, because Magic reads a cell back from disk rather than drawing it anew.
file mkdir [file join $int1::root build layout]
cd [file join $int1::root build layout]
file delete {*}[glob -nocomplain *.mag]

foreach cell {int_ota1 int1_ci int_ctrl int_cmfb} {
    draw_$cell
}

cellname create int1
load int1
snap internal
foreach cell {int_ota1 int1_ci int_ctrl int_cmfb} {
    int1::place $cell
}
int1::supplies
int1::switches
int1::wiring
int1::ports
save int1
gds write int1.gds
quit -noprompt
