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

    # The p half of each switch column lies below this line and the n half
    # above it, drawn as its mirror image, so that the two plates of a CI pair
    # and their switches see the same wiring. It is also the centre of the CI
    # array's pins.
    variable mirror_y 158.0

    # Horizontal tracks (metal3). A pair is flanked by a static net on both
    # sides; tracks sharing a height lie apart in x.
    variable lower_tracks {
        cmref   91.0
        aop     91.8
        aon     92.6
        cmref:b 93.4
        vcmi:b  93.4
        cmc     94.2
        sump    94.2
        sumn    95.0
        vcmi    95.8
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
        vcm:b 102.2
        outp  103.0
        outn  103.8
        vcm   104.6
    }

    # Vertical lanes (metal4). A net used in more than one column gets a lane
    # in each, named net:column (i, q or the channel c). The p and n plates of
    # a pair share one lane, split at the array's pins. The shield lanes
    # (vcmi:b, vcm:ib, vcm:qb, vcm:cb) only carry the static net beside a pair.
    variable lanes {
        rs      20.0    ri      20.8    si      21.6    sip     22.4
        sin     22.4    vcmi    23.2    sump    24.0    sumn    24.8
        vcmi:b  25.6    sqp     26.4    sqn     26.4    sq      27.2
        rq      28.0

        oip     203.5   oin     203.5   oi      204.3   oib     205.1
        ri:i    205.9   rib     206.7   vcm:i   207.5   outp:i  208.3
        outn:i  209.1   vcm:ib  209.9

        vcm:qb  212.1   outn:q  212.9   outp:q  213.7   vcm:q   214.5
        rqb     215.3   rq:q    216.1   oqb     216.9   oq      217.7
        oqp     218.5   oqn     218.5

        cmc     240.55  cmref   241.3   vcm:c   242.05  outp:c  242.8
        outn:c  243.55  vcm:cb  244.3

        p1      120.8   p2      121.6   p1b     122.4   p2b     123.2
    }

    # Lanes drawn to one common extent, so that a pair keeps the same
    # neighbours over its whole length
    variable aligned {
        {sump sumn vcmi vcmi:b}
        {outp:i outn:i vcm:i vcm:ib}
        {outp:q outn:q vcm:q vcm:qb}
        {outp:c outn:c vcm:c vcm:cb}
    }

    # Pairs on separate lanes: the stubs of both run to the farther lane
    variable stub_partners {
        sump sumn  sumn sump  outp:i outn:i  outn:i outp:i  outp:q outn:q  outn:q outp:q
    }

    # Gate lanes run past every device row of their column, so that the
    # stubs of both halves cross the same lanes
    variable gate_lanes {
        left {rs ri si sq rq}
        i    {oi oib ri:i rib}
        q    {oq oqb rq:q rqb}
    }

    # Switch columns: device centre x and the metal1 spines of the guard rings.
    # The output-side columns hold n-channel devices at both ends and
    # p-channel devices in one well across the middle, so their vss spine runs
    # on the far side and their vdd spine between the devices and the lanes.
    variable left_x       13.0
    variable left_spine   {0.3 3.0}
    variable i_x          198.5
    variable i_spines     {vss {193.2 194.0} vdd {202.7 203.2}}
    variable q_x          223.5
    variable q_spines     {vss {228.0 228.8} vdd {218.8 219.3}}
    variable vss_spine    {100.0 201.0}
    variable vdd_spine    {116.0 216.0}
    variable nwell_span   {131.8 184.2}

    # name    model          W    L     nf  column  y      drain  gate   source
    variable left_switches {
        XM5P    nfet_01v8_lvt  2    0.15  1   left    126.0  sump   rs     vcmi
        XMIRP   nfet_01v8_lvt  2    0.15  1   left    131.0  sip    ri     vcmi
        XMISP   nfet_01v8_lvt  10   0.15  2   left    137.0  sump   si     sip
        XMQRP   nfet_01v8_lvt  2    0.15  1   left    143.0  sqp    rq     vcmi
        XMQSP   nfet_01v8_lvt  10   0.15  2   left    149.0  sump   sq     sqp
        XMQSN   nfet_01v8_lvt  10   0.15  2   left    167.0  sumn   sq     sqn
        XMQRN   nfet_01v8_lvt  2    0.15  1   left    173.0  sqn    rq     vcmi
        XMISN   nfet_01v8_lvt  10   0.15  2   left    179.0  sumn   si     sin
        XMIRN   nfet_01v8_lvt  2    0.15  1   left    185.0  sin    ri     vcmi
        XM5N    nfet_01v8_lvt  2    0.15  1   left    190.0  sumn   rs     vcmi
    }
    variable right_switches {
        XMIVPN  nfet_01v8_lvt  2    0.15  1   i       118.0  oip    ri:i   vcm:i
        XMIOPN  nfet_01v8_lvt  24   0.15  4   i       124.8  oip    oi     outp:i
        XMIVPP  pfet_01v8_lvt  6    0.35  1   i       135.9  oip    rib    vcm:i
        XMIOPP  pfet_01v8_lvt  100  0.35  10  i       147.0  oip    oib    outp:i
        XMIONP  pfet_01v8_lvt  100  0.35  10  i       169.0  oin    oib    outn:i
        XMIVNP  pfet_01v8_lvt  6    0.35  1   i       180.1  oin    rib    vcm:i
        XMIONN  nfet_01v8_lvt  24   0.15  4   i       191.2  oin    oi     outn:i
        XMIVNN  nfet_01v8_lvt  2    0.15  1   i       198.0  oin    ri:i   vcm:i
        XMQVPN  nfet_01v8_lvt  2    0.15  1   q       118.0  oqp    rq:q   vcm:q
        XMQOPN  nfet_01v8_lvt  24   0.15  4   q       124.8  oqp    oq     outp:q
        XMQVPP  pfet_01v8_lvt  6    0.35  1   q       135.9  oqp    rqb    vcm:q
        XMQOPP  pfet_01v8_lvt  100  0.35  10  q       147.0  oqp    oqb    outp:q
        XMQONP  pfet_01v8_lvt  100  0.35  10  q       169.0  oqn    oqb    outn:q
        XMQVNP  pfet_01v8_lvt  6    0.35  1   q       180.1  oqn    rqb    vcm:q
        XMQONN  nfet_01v8_lvt  24   0.15  4   q       191.2  oqn    oq     outn:q
        XMQVNN  nfet_01v8_lvt  2    0.15  1   q       198.0  oqn    rq:q   vcm:q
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

# Every lane of a group takes the union of their extents
proc int1::align {group} {
    variable reach
    set low  1e9
    set high -1e9
    foreach lane $group {
        lassign [dict get $reach $lane] a b
        set low  [expr {min($low, $a)}]
        set high [expr {max($high, $b)}]
    }
    foreach lane $group {
        dict set reach $lane [list $low $high]
    }
}

proc int1::draw_lanes {} {
    variable reach
    variable aligned
    foreach group $aligned {
        align $group
    }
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
# metal2 to their lanes, and its guard ring tied to a spine. A flipped device
# (n half) has its drain and source bars and its contacted gate row mirrored.
proc int1::transistor {name model total l nf x y drain gate source spine flip} {
    variable stub_partners
    set w [expr {double($total) / $nf}]
    set s [shape $l $nf $w]
    dict with s {}
    lassign $spine spine_1 spine_2
    set east [expr {[lane_x $drain] > $x}]
    set west_tie [expr {$spine_1 < $x}]
    set tie [expr {$west_tie ? "viagl" : "viagr"}]

    box [fmt [expr {$x - $ring_x}]] [fmt [expr {$y - $ring_y}]] \
        [fmt [expr {$x - $ring_x}]] [fmt [expr {$y - $ring_y}]]
    magic::gencell sky130::sky130_fd_pr__$model $name \
        w $w l $l nf $nf guard 1 $tie 100

    # Ring to spine
    set side [expr {$west_tie ? $x - $ring_x : $x + $ring_x}]
    set far  [expr {$west_tie ? $spine_1 : $spine_2}]
    rect metal1 $far [expr {$y - 0.4}] $side [expr {$y + 0.4}]

    # Drain on even strips, source on odd strips
    set sign [expr {$flip ? -1 : 1}]
    foreach net [list $drain $source] parity {0 1} \
            bar [list [expr {$y + $sign * $w / 4.0}] [expr {$y - $sign * $w / 4.0}]] {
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
        set end $lane
        if {[dict exists $stub_partners $net]} {
            set other [lane_x [dict get $stub_partners $net]]
            set end [expr {$east ? max($lane, $other) : min($lane, $other)}]
        }
        set reach_x [expr {$east ? $end + 0.25 : $end - 0.25}]
        rect metal2 [expr {$east ? $first - 0.13 : $first + 0.13}] [expr {$bar - 0.16}] \
            $reach_x [expr {$bar + 0.16}]
        m2_to_lane $net $bar
    }

    # Gate bars on both rows of pads. Where the generator alternates the
    # fingers both rows are contacted, and both stubs start at the farther
    # of the two contacts, so that a flipped device matches its twin.
    set lane [lane_x $gate]
    set outer [expr {$flip ? "bottom" : "top"}]
    set starts {}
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
        dict set row_pads $row $pads
        lappend starts [expr {$east ? [lindex $pads end] : [lindex $pads 0]}]
    }
    set start [expr {$east ? [tcl::mathfunc::min {*}$starts] : [tcl::mathfunc::max {*}$starts]}]
    foreach row {top bottom} {
        set pads [dict get $row_pads $row]
        if {$row eq "top"} {
            set y1 [expr {$y + $pad_low}]
        } else {
            set y1 [expr {$y - $pad_low - 0.32}]
        }
        rect metal1 [expr {[lindex $pads 0] - $pad_x}] $y1 \
            [expr {[lindex $pads end] + $pad_x}] [expr {$y1 + 0.32}]
        if {!$bottoms && $row ne $outer} {
            continue
        }
        set near   [expr {$east ? [lindex $pads end] : [lindex $pads 0]}]
        set middle [expr {$y1 + 0.16}]
        square via1 $near $middle 0.26
        set reach_x [expr {$east ? $lane + 0.25 : $lane - 0.25}]
        rect metal2 [expr {$east ? $start - 0.13 : $start + 0.13}] $y1 $reach_x [expr {$y1 + 0.32}]
        m2_to_lane $gate $middle
    }
}

# Lowest and highest gate row of a column's devices
proc int1::rows_span {switches column} {
    set low  1e9
    set high -1e9
    foreach {name model total l nf where y drain gate source} $switches {
        if {$where ne $column} {
            continue
        }
        set half [expr {[dict get [shape $l $nf [expr {double($total) / $nf}]] pad_low] + 0.16}]
        set low  [expr {min($low, $y - $half)}]
        set high [expr {max($high, $y + $half)}]
    }
    return [list $low $high]
}

proc int1::switches {} {
    variable left_switches
    variable right_switches
    variable mirror_y
    variable left_x
    variable left_spine
    variable i_x
    variable i_spines
    variable q_x
    variable q_spines
    variable vss_spine
    variable vdd_spine
    variable nwell_span
    variable gate_lanes

    foreach {name model total l nf column y drain gate source} $left_switches {
        transistor $name $model $total $l $nf $left_x $y $drain $gate $source \
            $left_spine [expr {$y > $mirror_y}]
        lassign $left_spine x1 x2
        foreach offset {0.7 1.4 2.1} {
            square via1 [expr {$x1 + $offset}] $y 0.26
        }
    }
    foreach {name model total l nf column y drain gate source} $right_switches {
        set x      [set ${column}_x]
        set supply [expr {[string match nfet* $model] ? "vss" : "vdd"}]
        set spine  [dict get [set ${column}_spines] $supply]
        transistor $name $model $total $l $nf $x $y $drain $gate $source \
            $spine [expr {$y > $mirror_y}]
    }

    # Gate lanes over every device row
    foreach {column lanes} $gate_lanes {
        set switches [expr {$column eq "left" ? $left_switches : $right_switches}]
        lassign [rows_span $switches $column] low high
        foreach lane $lanes {
            touch $lane $low
            touch $lane $high
        }
    }

    # Spines: vss from the bottom rail, vdd from the top rail
    lassign $vss_spine vss_low vss_high
    lassign $vdd_spine vdd_low vdd_high
    foreach spines [list $i_spines $q_spines] {
        lassign [dict get $spines vss] x1 x2
        rect metal1 $x1 $vss_low $x2 $vss_high
        lassign [dict get $spines vdd] x1 x2
        rect metal1 $x1 $vdd_low $x2 $vdd_high
    }

    # One n-well across the p-channel rows of each column
    lassign $nwell_span low high
    foreach x [list $i_x $q_x] {
        rect nwell [expr {$x - 4.035}] $low [expr {$x + 4.035}] $high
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

    # OTA outputs, both tracks starting at the first riser
    set start $width
    foreach {pin net} {outp aop outn aon} {
        set start [expr {min($start, [riser int_ota1 $pin [dict get $lower_tracks $net]])}]
    }
    foreach net {aop aon} {
        hwire metal3 [expr {$start - 0.2}] $width [dict get $lower_tracks $net]
    }

    # Common-mode nets, cmref on a track each side of the outputs
    foreach {net tracks} {cmc {cmc} cmref {cmref cmref:b}} {
        set heights {}
        foreach track $tracks {
            lappend heights [dict get $lower_tracks $track]
        }
        set x [riser int_ota1 $net [tcl::mathfunc::max {*}$heights]]
        foreach y $heights {
            square metal2 $x $y 0.4
            square via2 $x $y 0.3
            hwire metal3 [expr {$x - 0.2}] [expr {[lane_x $net] + 0.2}] $y
            m3_to_lane $net $y
        }
        lassign [pin int_cmfb $net] px py
        hwire metal2 $px [lane_x $net] $py
        m2_to_lane $net $py
    }

    # Summing nodes: OTA inputs cross over (inp is sumn). Both tracks run to
    # the farther riser.
    set end 0
    foreach {pin net} {inn sump inp sumn} {
        set end [expr {max($end, [riser int_ota1 $pin [dict get $lower_tracks $net]])}]
    }
    foreach net {sump sumn} {
        set y [dict get $lower_tracks $net]
        hwire metal3 0 [expr {$end + 0.2}] $y
        m3_to_lane $net $y
    }
    foreach track {vcmi vcmi:b} {
        set y [dict get $lower_tracks $track]
        hwire metal3 0 [expr {[lane_x vcmi:b] + 0.2}] $y
        m3_to_lane vcmi $y
        m3_to_lane vcmi:b $y
    }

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

    # Output side: I and Q columns joined, then to the channel and the port.
    # The outputs lie between two vcm tracks.
    set start [expr {min([lane_x outp:i], [lane_x outn:i]) - 0.2}]
    dict for {net y} $output_joins {
        if {[string match vcm* $net]} {
            set lanes_joined {vcm:i vcm:ib vcm:q vcm:qb vcm:c vcm:cb}
            hwire metal3 [expr {[lane_x vcm:i] - 0.2}] [expr {[lane_x vcm:cb] + 0.2}] $y
        } else {
            set lanes_joined [list $net:i $net:q $net:c]
            hwire metal3 $start $width $y
        }
        foreach lane $lanes_joined {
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
