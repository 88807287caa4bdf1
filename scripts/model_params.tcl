# ==============================================================================
# model_params.tcl -- model parameters from block runs at one corner
# ==============================================================================
namespace eval model_params {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # In the order that params.txt lists them
    variable names {
        c1_i c1_q c2_i c2_q cs cd
        gain_i gain_q offset_i offset_q reset_i reset_q
        tau1 slew1 tau2 slew2 phase1_s phase2_s
        a1 a2 noise_ota noise_low comp_offset comp_weight couple_i couple_q carry temp_c vref
    }
    variable reference 0.8

    # The MIM unit probed by model_static.sp for each drawn size (w x l, um)
    variable unit_figures {
        11.03x11.03 mim_11p03_f
        10.8x10.8   mim_10p8_f
    }

    # model_clocked.sp: the input during the fit, the clocks that are read,
    # the forced bit of each clock, and the two swap-step clocks. Clock n has
    # channel n mod 2 (0 is I) and polarity + when n mod 4 is 0 or 3.
    variable fit_input  0.4
    variable fit_clocks {5 6 7 8 9 10 11 12 13 14 15 16 17 18 19}
    variable fit_bits   {5 1 6 1 7 1 8 -1 9 -1 10 -1 11 -1 12 1 13 1 14 -1 15 1 16 1
        17 -1 18 1 19 1}
    variable step_clocks {0 1}

    # Largest condition number of the joint fit, columns scaled to unit length.
    # The forced pattern of model_clocked.sp gives about 3.
    variable fit_condition_limit 30.0
    variable fit_unknowns {input_i dac_i drift_i input_q dac_q drift_q couple_i couple_q previous}

    variable first_rise 135e-9
    variable period     125e-9
}

source [file join $model_params::root scripts measure.tcl]
source [file join $model_params::root scripts noise.tcl]
source [file join $model_params::root scripts corner_deck.tcl]
source [file join $model_params::root scripts runs.tcl]

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
# string is double lets nan and inf through, so letters are refused too
proc model_params::number {text what} {
    if {![string is double -strict $text] || [regexp -nocase {[a-df-z]} $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc model_params::spice_value {text what} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "$what is not a number: '$text'"
    }
    set value [expr {double($mantissa)}]
    if {$suffix eq ""} {
        return $value
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$value * $scale}]
        }
    }
    error "$what has an unknown scale: '$text'"
}

proc model_params::mean {values} {
    if {[llength $values] == 0} {
        error "mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# ------------------------------------------------------------------------------
# Capacitors of the simulated netlist
# ------------------------------------------------------------------------------
# Each subcircuit maps to its capacitors: {mim A B w l units} for a kit MIM
# instance and {c A B farads} for a plain capacitor, node names in lower case.
proc model_params::read_netlist {path} {
    if {![file readable $path]} {
        error "missing netlist $path"
    }
    set text [read [set fd [open $path]]][close $fd]

    set lines {}
    foreach line [split [string tolower $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set cells [dict create]
    set cell ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set cell [lindex $fields 1]
            dict set cells $cell {}
            continue
        }
        if {$head eq ".ends"} {
            set cell ""
            continue
        }
        if {$cell eq ""} {
            continue
        }
        switch -glob -- $head {
            x* {
                set model_at [lsearch -exact $fields sky130_fd_pr__cap_mim_m3_1]
                if {$model_at < 0} {
                    continue
                }
                if {$model_at != 3} {
                    error "$cell: MIM instance with [expr {$model_at - 1}] nodes: $line"
                }
                set settings [dict create m 1]
                foreach field [lrange $fields 4 end] {
                    if {[regexp {^([a-z]+)=(.+)$} $field -> key value]} {
                        dict set settings $key $value
                    }
                }
                foreach key {w l} {
                    if {![dict exists $settings $key]} {
                        error "$cell: MIM instance without $key: $line"
                    }
                }
                set w [spice_value [dict get $settings w] "$cell $head w"]
                set l [spice_value [dict get $settings l] "$cell $head l"]
                set units [spice_value [dict get $settings m] "$cell $head m"]
                dict lappend cells $cell [list mim [lindex $fields 1] [lindex $fields 2] $w $l $units]
            }
            c* {
                if {[llength $fields] < 4} {
                    error "$cell: capacitor without a value: $line"
                }
                set farads [spice_value [lindex $fields 3] "$cell $head"]
                foreach field [lrange $fields 4 end] {
                    if {[regexp {^m=(.+)$} $field -> units]} {
                        set farads [expr {$farads * [spice_value $units "$cell $head m"]}]
                    }
                }
                dict lappend cells $cell [list c [lindex $fields 1] [lindex $fields 2] $farads]
            }
        }
    }
    if {$cell ne ""} {
        error "subcircuit $cell has no .ends"
    }
    return $cells
}

proc model_params::unit_key {w l} {
    return [format %gx%g $w $l]
}

# Capacitance between two plate nets of one cell: its MIM units at the
# measured unit value and every plain capacitor joining the same two nets
proc model_params::plate_capacitance {cells cell a b units} {
    if {![dict exists $cells $cell]} {
        error "no subcircuit $cell in the netlist"
    }
    set total 0.0
    set mim_units 0
    foreach device [dict get $cells $cell] {
        lassign $device kind first second
        if {!(($first eq $a && $second eq $b) || ($first eq $b && $second eq $a))} {
            continue
        }
        if {$kind eq "mim"} {
            lassign $device - - - w l count
            set key [unit_key $w $l]
            if {![dict exists $units $key]} {
                error "$cell: no measured MIM unit of $key um between $a and $b"
            }
            set total [expr {$total + $count * [dict get $units $key]}]
            set mim_units [expr {$mim_units + $count}]
        } else {
            set total [expr {$total + [lindex $device 3]}]
        }
    }
    if {$mim_units == 0} {
        error "$cell: no MIM capacitor between $a and $b"
    }
    return $total
}

# Both sides of each ratio, averaged over p and n
proc model_params::capacitor_ratios {cells units} {
    set result [dict create]
    foreach side {p n} {
        set cs($side) [plate_capacitance $cells sh top_$side sample_$side $units]
        set cd($side) [plate_capacitance $cells dac top_$side ref_$side $units]
        set cs2($side) [plate_capacitance $cells int2 t$side b$side $units]
        foreach channel {i q} {
            set ci1($channel$side) [plate_capacitance $cells int1 s$channel$side o$channel$side $units]
            set ci2($channel$side) [plate_capacitance $cells int2 s$channel$side o$channel$side $units]
            dict set result ci1_$channel$side $ci1($channel$side)
            dict set result ci2_$channel$side $ci2($channel$side)
        }
    }
    dict set result cs [expr {($cs(p) + $cs(n)) / 2.0}]
    dict set result cd [expr {($cd(p) + $cd(n)) / 2.0}]
    dict set result cs2 [expr {($cs2(p) + $cs2(n)) / 2.0}]
    foreach channel {i q} {
        dict set result c1_$channel [expr {($cd(p) / $ci1(${channel}p) + $cd(n) / $ci1(${channel}n)) / 2.0}]
        dict set result c2_$channel [expr {($cs2(p) / $ci2(${channel}p) + $cs2(n) / $ci2(${channel}n)) / 2.0}]
    }
    return $result
}

# The netlist that a cell ran from: a schematic instances its OTA subcircuit,
# an extracted cell is flat
proc model_params::netlist_kind {path cell ota} {
    set text [string tolower [read [set fd [open $path]]][close $fd]]
    set start [string first "\n.subckt $cell " "\n$text"]
    if {$start < 0} {
        error "no subcircuit $cell in $path"
    }
    set end [string first "\n.ends" $text $start]
    set body [string range $text $start $end]
    if {[regexp -line "^x\\S*\\s.*\\s$ota\\s*$" $body]} {
        return schematic
    }
    return extracted
}

# ------------------------------------------------------------------------------
# Figures echoed by a deck
# ------------------------------------------------------------------------------
proc model_params::check_log {text name} {
    if {[regexp -line {^.*(Error|error:|aborted|singular|= *failed).*$} $text line]} {
        error "$name: $line"
    }
}

proc model_params::figures {text name} {
    check_log $text $name
    set result [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)\s*$} $text] {
        dict set result $key [number $value "$name: $key"]
    }
    return $result
}

proc model_params::take {figures key name} {
    if {![dict exists $figures $key]} {
        error "$name printed no $key"
    }
    return [dict get $figures $key]
}

# ------------------------------------------------------------------------------
# Waveform of the clocked run
# ------------------------------------------------------------------------------
# The instant after which |v - final| stays below band, interpolated
proc model_params::last_exit {times values start stop final band} {
    set found ""
    set t0 ""
    set e0 ""
    foreach t $times v $values {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        set e [expr {abs($v - $final)}]
        if {$e0 ne "" && $e0 >= $band && $e < $band} {
            set found [expr {$t0 + ($e0 - $band) * ($t - $t0) / ($e0 - $e)}]
        }
        if {$e >= $band} {
            set found ""
        }
        set t0 $t
        set e0 $e
    }
    if {$found eq ""} {
        error "error band $band V not reached between $start and $stop s"
    }
    return $found
}

# One swap step of phase 1. The select swaps the pair in the gap, and its
# switches alone move the output part of the way before p1 rises, so both fits
# start at p1's rise. Slew is the steepest mean slope over any 1 ns, tau the
# slope of ln|error| between 2 % and 0.2 % of the step, each band taken at its
# last exit so that ringing counts by its envelope.
proc model_params::settling {times values start stop} {
    set initial [measure::value_at $times $values $start]
    set final [measure::value_at $times $values $stop]
    set step [expr {$final - $initial}]
    if {abs($step) < 0.05} {
        error "a step of [format %.4f $step] V is too small to fit"
    }

    set window 1e-9
    set slew 0.0
    set count [expr {int(($stop - $start - $window) / 0.1e-9)}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$start + $k * 0.1e-9}]
        set early [measure::value_at $times $values $t]
        set late [measure::value_at $times $values [expr {$t + $window}]]
        set slope [expr {abs($late - $early) / $window}]
        if {$slope > $slew} {
            set slew $slope
        }
    }
    if {$slew <= 0.0} {
        error "the step does not move"
    }

    set wide [last_exit $times $values $start $stop $final [expr {0.02 * abs($step)}]]
    set narrow [last_exit $times $values $start $stop $final [expr {0.002 * abs($step)}]]
    if {$narrow <= $wide} {
        error "the 0.2 % band is reached before the 2 % band"
    }
    set tau [expr {($narrow - $wide) / log(10.0)}]
    return [dict create step $step slew $slew tau $tau initial $initial final $final]
}

proc model_params::edges {wave name level edge} {
    return [measure::crossings [dict get $wave time] [dict get $wave $name] $level $edge]
}

proc model_params::last_before {times limit} {
    set found ""
    foreach t $times {
        if {$t < $limit} {
            set found $t
        }
    }
    if {$found eq ""} {
        error "no edge before $limit s"
    }
    return $found
}

proc model_params::clock_of {t} {
    variable first_rise
    variable period
    return [expr {int(floor(($t - $first_rise) / $period))}]
}

# Each window runs from its switches' closing to the instant that its result is
# used: p1's rise to p1e's fall, and p2's rise to p2's fall.
proc model_params::phase_windows {wave level} {
    variable period
    set windows [dict create]
    set phase1 {}
    set p1_rises [edges $wave v(p1) $level rise]
    foreach t [edges $wave v(p1e) $level fall] {
        set clock [clock_of $t]
        if {$clock < 0} {
            continue
        }
        set start [last_before $p1_rises $t]
        if {$t - $start > 0.75 * $period} {
            error "no p1 rise before p1e falls in clock $clock"
        }
        lappend phase1 [expr {$t - $start}]
        dict set windows $clock [list $start $t]
    }
    set phase2 {}
    set p2_rises [edges $wave v(p2) $level rise]
    foreach t [edges $wave v(p2) $level fall] {
        if {[clock_of $t] < 0 || [llength $p2_rises] == 0 || $t < [lindex $p2_rises 0]} {
            continue
        }
        lappend phase2 [expr {$t - [last_before $p2_rises $t]}]
    }
    if {[llength $phase1] < 2 || [llength $phase2] < 2} {
        error "only [llength $phase1] phase-1 and [llength $phase2] phase-2 windows in the run"
    }
    return [dict create phase1 [mean $phase1] phase2 [mean $phase2] windows $windows]
}

proc model_params::polarity {clock} {
    return [expr {($clock % 4 == 0 || $clock % 4 == 3) ? 1 : -1}]
}

# Differential voltage held across both Cs when p1e falls, read as the tones
# bench reads its held samples, so that gain and offset refer to the same
# samples that the model is fed there
proc model_params::held_sample {wave times opened} {
    set falls [measure::crossings $times [dict get $wave v(p1)] [expr {0.5 * [tcl::mathfunc::max {*}[dict get $wave v(p1)]]}] fall]
    if {[measure::first_after $falls $opened [expr {$opened + 20e-9}]] eq ""} {
        error "no p1 fall after p1e at [format %.1f [expr {1e9 * $opened}]] ns"
    }
    set value 0.0
    foreach {plate sign} {v(xsh.sample_p) 1 v(xsh.top_p) -1 v(xsh.sample_n) -1 v(xsh.top_n) 1} {
        set value [expr {$value + $sign * [measure::value_at $times [dict get $wave $plate] $opened]}]
    }
    return $value
}

# Rows {clock channel held bit u1}, each u1 read 0.5 ns before p1e falls. A
# held sample far from the forced input means that the plates were misread.
proc model_params::fit_rows {wave windows} {
    variable fit_clocks
    variable fit_bits
    variable fit_input
    set times [dict get $wave time]
    set rows {}
    foreach clock $fit_clocks {
        if {![dict exists $windows $clock]} {
            error "clock $clock is missing from the run"
        }
        set opened [lindex [dict get $windows $clock] 1]
        set read [expr {$opened - 0.5e-9}]
        set u1 [expr {[measure::value_at $times [dict get $wave v(outp)] $read]
            - [measure::value_at $times [dict get $wave v(outn)] $read]}]
        set held [held_sample $wave $times $opened]
        if {abs($held - [polarity $clock] * $fit_input) > 0.1 * $fit_input} {
            error [format "clock %d holds %.4f V, not %+.1f V" $clock $held \
                [expr {[polarity $clock] * $fit_input}]]
        }
        lappend rows [list $clock [expr {$clock % 2}] $held [dict get $fit_bits $clock] $u1]
    }
    return $rows
}

# ------------------------------------------------------------------------------
# Joint fit of both channels and the I/Q coupling
# ------------------------------------------------------------------------------
# Each channel c steps from clock n to n + 2 by
#   du = A_c held - B_c bit + o_c + couple_c dv_next + previous dv_last
# with dv_next the other channel's step from clock n + 1 to n + 3, which holds
# the coupling of phase 2 of clock n + 1, and dv_last its step from clock n - 1
# to n + 1, which the transfer of clock n partly carries (the model's carry).
# Without the last term the clocked run at tt gives gains 0.12 % apart and
# offset_q 0.26 mV away. Unknowns are in the order of fit_unknowns.
proc model_params::fit_equations {rows} {
    set states [dict create]
    foreach row $rows {
        if {[llength $row] != 5} {
            error "garbled fit row: '$row'"
        }
        lassign $row clock channel held bit u1
        if {![string is integer -strict $clock] || ![string is integer -strict $channel]
                || [dict exists $states $clock]} {
            error "fit row with a bad or repeated clock: '$row'"
        }
        foreach value [list $held $bit $u1] what {held bit u1} {
            number $value "$what of clock $clock"
        }
        if {$channel != $clock % 2 || abs($bit) != 1.0} {
            error "fit row out of range: '$row'"
        }
        dict set states $clock $row
    }
    set clocks [lsort -integer [dict keys $states]]
    if {[llength $clocks] == 0
            || [lindex $clocks end] - [lindex $clocks 0] != [llength $clocks] - 1} {
        error "fit rows do not hold consecutive clocks: $clocks"
    }

    set equations {}
    foreach clock [lrange $clocks 1 end-3] {
        lassign [dict get $states $clock] - channel held bit u1
        set state {}
        foreach offset {-1 1 2 3} {
            lappend state [lindex [dict get $states [expr {$clock + $offset}]] 4]
        }
        lassign $state last_other next_other own_after other_after
        set basis [lrepeat 6 0.0]
        lset basis [expr {3 * $channel}] $held
        lset basis [expr {3 * $channel + 1}] [expr {-$bit}]
        lset basis [expr {3 * $channel + 2}] 1.0
        set couplings {0.0 0.0}
        lset couplings $channel [expr {$other_after - $next_other}]
        lappend equations [list $clock [concat $basis $couplings [expr {$next_other - $last_other}]] \
            [expr {$own_after - $u1}]]
    }
    return [list $states $equations]
}

# Eigenvalues of a small symmetric matrix by Jacobi rotations
proc model_params::eigenvalues {matrix} {
    set size [llength $matrix]
    for {set sweep 0} {$sweep < 50} {incr sweep} {
        set off 0.0
        for {set p 0} {$p < $size} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set off [expr {$off + [lindex $matrix $p $q] ** 2}]
            }
        }
        if {$off < 1e-30} {
            break
        }
        for {set p 0} {$p < $size} {incr p} {
            for {set q [expr {$p + 1}]} {$q < $size} {incr q} {
                set apq [lindex $matrix $p $q]
                if {abs($apq) < 1e-300} {
                    continue
                }
                set theta [expr {([lindex $matrix $q $q] - [lindex $matrix $p $p]) / (2.0 * $apq)}]
                set t [expr {($theta >= 0 ? 1.0 : -1.0) / (abs($theta) + sqrt($theta * $theta + 1.0))}]
                set c [expr {1.0 / sqrt($t * $t + 1.0)}]
                set s [expr {$t * $c}]
                for {set k 0} {$k < $size} {incr k} {
                    set akp [lindex $matrix $k $p]
                    set akq [lindex $matrix $k $q]
                    lset matrix $k $p [expr {$c * $akp - $s * $akq}]
                    lset matrix $k $q [expr {$s * $akp + $c * $akq}]
                }
                for {set k 0} {$k < $size} {incr k} {
                    set apk [lindex $matrix $p $k]
                    set aqk [lindex $matrix $q $k]
                    lset matrix $p $k [expr {$c * $apk - $s * $aqk}]
                    lset matrix $q $k [expr {$s * $apk + $c * $aqk}]
                }
            }
        }
    }
    set values {}
    for {set k 0} {$k < $size} {incr k} {
        lappend values [lindex $matrix $k $k]
    }
    return [lsort -real $values]
}

# Gaussian elimination with partial pivoting
proc model_params::solve {matrix vector} {
    set size [llength $vector]
    for {set k 0} {$k < $size} {incr k} {
        lset matrix $k [concat [lindex $matrix $k] [lindex $vector $k]]
    }
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $r
            }
        }
        set swapped [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $swapped
        set head [lindex $matrix $k $k]
        if {abs($head) < 1e-300} {
            error "singular fit"
        }
        for {set r [expr {$k + 1}]} {$r < $size} {incr r} {
            set factor [expr {[lindex $matrix $r $k] / $head}]
            for {set col $k} {$col <= $size} {incr col} {
                lset matrix $r $col [expr {[lindex $matrix $r $col] - $factor * [lindex $matrix $k $col]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set k [expr {$size - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $matrix $k $size]
        for {set col [expr {$k + 1}]} {$col < $size} {incr col} {
            set sum [expr {$sum - [lindex $matrix $k $col] * [lindex $result $col]}]
        }
        lset result $k [expr {$sum / [lindex $matrix $k $k]}]
    }
    return $result
}

# Least squares on columns scaled to unit length. The fit must keep two spare
# equations and a condition number below the limit, or the forced pattern does
# not tell the couplings from the gains. One spare equation left the gains
# 0.04 % from those of a longer scratch run of the deck at tt.
proc model_params::joint_fit {rows} {
    variable fit_condition_limit
    variable fit_unknowns
    lassign [fit_equations $rows] states equations
    set unknowns [llength $fit_unknowns]
    if {[llength $equations] < $unknowns + 2} {
        error "[llength $equations] paired steps for $unknowns unknowns, at least [expr {$unknowns + 2}] needed"
    }

    set scales {}
    for {set k 0} {$k < $unknowns} {incr k} {
        set sum 0.0
        foreach equation $equations {
            set sum [expr {$sum + [lindex $equation 1 $k] ** 2}]
        }
        lappend scales [expr {sqrt($sum)}]
    }
    if {[tcl::mathfunc::min {*}$scales] <= 0.0} {
        error "a fit column is empty"
    }

    set normal [lrepeat $unknowns [lrepeat $unknowns 0.0]]
    set rhs [lrepeat $unknowns 0.0]
    foreach equation $equations {
        lassign $equation - basis step
        set scaled [lmap value $basis scale $scales {expr {$value / $scale}}]
        for {set i 0} {$i < $unknowns} {incr i} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $scaled $i] * $step}]
            for {set j 0} {$j < $unknowns} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $scaled $i] * [lindex $scaled $j]}]
            }
        }
    }
    set values [eigenvalues $normal]
    if {[lindex $values 0] <= 0.0} {
        error "the fit rows do not separate the gains from the couplings"
    }
    set condition [expr {sqrt([lindex $values end] / [lindex $values 0])}]
    if {$condition > $fit_condition_limit} {
        error [format "the fit rows separate the gains from the couplings poorly (condition %.3g)" $condition]
    }
    set solution [lmap value [solve $normal $rhs] scale $scales {expr {$value / $scale}}]

    set squares 0.0
    foreach equation $equations {
        lassign $equation - basis step
        set fitted 0.0
        foreach value $basis unknown $solution {
            set fitted [expr {$fitted + $value * $unknown}]
        }
        set squares [expr {$squares + ($step - $fitted) ** 2}]
    }

    set result [dict create equations [llength $equations] condition $condition \
        residual [expr {sqrt($squares / [llength $equations])}]]
    foreach name $fit_unknowns value $solution {
        dict set result $name $value
    }

    # The first fitted state of each channel holds the reset and the coupling
    # of the other channel's step just before it
    foreach channel {0 1} name {i q} {
        foreach equation $equations {
            set clock [lindex $equation 0]
            if {$clock % 2 == $channel} {
                break
            }
        }
        set other [expr {[lindex [dict get $states [expr {$clock + 1}]] 4]
            - [lindex [dict get $states [expr {$clock - 1}]] 4]}]
        dict set result reset_$name [expr {[lindex [dict get $states $clock] 4]
            - [dict get $result couple_$name] * $other}]
    }
    return $result
}

# Gain against the DAC, offset per clock, the state that the reset leaves and
# the couplings
proc model_params::channel_terms {rows} {
    variable reference
    set fit [joint_fit $rows]
    set result [dict create]
    foreach name {i q} {
        set input_c1 [dict get $fit input_$name]
        set dac_c1 [expr {[dict get $fit dac_$name] / $reference}]
        if {abs($input_c1) < 1e-6 || abs($dac_c1) < 1e-6} {
            error "channel $name shows no input or DAC charge"
        }
        dict set result gain_$name [expr {$input_c1 / $dac_c1}]
        dict set result offset_$name [expr {[dict get $fit drift_$name] / $input_c1}]
        dict set result reset_$name [dict get $fit reset_$name]
        dict set result couple_$name [dict get $fit couple_$name]
        dict set result c1_run_$name $dac_c1
    }
    foreach key {previous condition residual equations} {
        dict set result fit_$key [dict get $fit $key]
    }
    dict set result carry [dict get $fit previous]
    return $result
}

proc model_params::clocked_terms {path vdd} {
    variable step_clocks
    set names {v(p1) v(p1e) v(p2) v(outp) v(outn) v(u2p) v(u2n)
        v(xsh.sample_p) v(xsh.sample_n) v(xsh.top_p) v(xsh.top_n)}
    set wave [measure::read_table $path $names]
    set times [dict get $wave time]
    set level [expr {$vdd / 2.0}]

    set windows [phase_windows $wave $level]
    set result [channel_terms [fit_rows $wave [dict get $windows windows]]]
    dict set result phase1_s [dict get $windows phase1]
    dict set result phase2_s [dict get $windows phase2]

    foreach stage {1 2} positive {v(outp) v(u2p)} negative {v(outn) v(u2n)} {
        set differential {}
        foreach p [dict get $wave $positive] n [dict get $wave $negative] {
            lappend differential [expr {$p - $n}]
        }
        set taus {}
        set slews {}
        foreach clock $step_clocks {
            if {![dict exists $windows windows $clock]} {
                error "step clock $clock is missing from the run"
            }
            lassign [dict get $windows windows $clock] start stop
            set fit [settling $times $differential $start $stop]
            lappend taus [dict get $fit tau]
            lappend slews [dict get $fit slew]
            dict set result steps int$stage/$clock $fit
        }
        dict set result tau$stage [mean $taus]
        dict set result slew$stage [mean $slews]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
proc model_params::write_deck {name folder} {
    variable root
    file mkdir $folder
    return [corner_deck::write [file join $root benches $name.sp] [file join $folder $name.sp]]
}

proc model_params::start_deck {name folder} {
    global env
    variable root
    set env(ROOT) $root
    write_deck $name $folder
    return [open "|sh -c [list "cd '$folder' && exec ngspice -b $name.sp > $name.log 2>&1 < /dev/null"]" r]
}

proc model_params::finish_deck {name folder pipe} {
    if {[catch {close $pipe} message]} {
        error "$name: ngspice failed ($message), see [file join $folder $name.log]"
    }
    set log [file join $folder $name.log]
    set text [read [set fd [open $log]]][close $fd]
    return [figures $text $name]
}

proc model_params::cpu_seconds {folder} {
    set path [file join $folder ngspice_cpu.txt]
    if {![file readable $path]} {
        error "no CPU time in $folder"
    }
    set text [read [set fd [open $path]]][close $fd]
    if {![regexp -line {^ngspice_cpu_s = ([0-9.]+)$} $text -> seconds]} {
        error "garbled CPU time in $path"
    }
    return $seconds
}

# ------------------------------------------------------------------------------
# All parameters of one corner
# ------------------------------------------------------------------------------
# The three block runs as label and script pairs for runs::all, the clocked
# run first, since it is the long one
proc model_params::decks {folder} {
    set folder [file normalize $folder]
    set jobs {}
    foreach deck {clocked static comp} {
        lappend jobs model_$deck [list model_params::start_deck model_$deck [file join $folder $deck]]
    }
    return $jobs
}

# Every block run of one corner, then its parameters
proc model_params::run {folder} {
    return [collect $folder [runs::all [decks $folder]]]
}

# The parameters from the ended runs of decks, label and pipe pairs as
# runs::all returns them
proc model_params::collect {folder ended} {
    global env
    variable unit_figures
    variable reference
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    set folder [file normalize $folder]
    set temperature [number $env(SIGNOFF_TEMP) SIGNOFF_TEMP]
    set vdd [number $env(SIGNOFF_VDD) SIGNOFF_VDD]
    set cells [read_netlist $env(SIGNOFF_NETLIST)]

    # Every pipe is closed, also after the first failure
    set failed ""
    foreach deck {clocked static comp} {
        if {[catch {
            if {![dict exists $ended model_$deck]} {
                error "no model_$deck run"
            }
            set ${deck}_figures [finish_deck model_$deck [file join $folder $deck] \
                [dict get $ended model_$deck]]
        } message] && $failed eq ""} {
            set failed $message
        }
    }
    if {$failed ne ""} {
        error $failed
    }
    set clocked [file join $folder clocked]

    # Capacitor ratios from the netlist, MIM units from the static run
    set units [dict create]
    foreach {key figure} $unit_figures {
        dict set units $key [take $static_figures $figure model_static]
    }
    set result [capacitor_ratios $cells $units]

    set result [dict merge $result [clocked_terms [file join $clocked model_wave.txt] $vdd]]

    # OTA gains, read below the first pole, so the output is the input inverted
    foreach stage {1 2} {
        set phase [take $static_figures a${stage}_phase_deg model_static]
        if {abs(abs($phase) - 180.0) > 5.0} {
            error "OTA$stage gain read at $phase deg, not at DC"
        }
        dict set result a$stage [take $static_figures a$stage model_static]
    }
    dict set result a1_netlist [netlist_kind $env(SIGNOFF_NETLIST) int1 int_ota1]
    dict set result a2_netlist [netlist_kind $env(SIGNOFF_NETLIST) int2 int_ota2]

    # The model draws kT/C of Cs and Cd itself; they enter here only as the
    # sampled terms that noise::combine expects
    set sample [dict create \
        sample_cs_uv [noise::ktc [dict get $result cs] $temperature] \
        sample_cd_uv [noise::ktc [dict get $result cd] $temperature]]
    set noise [noise::combine $sample $static_figures 64]
    dict set result noise_ota [expr {1e-6 * [dict get $noise transfer_high]}]
    dict set result noise_low [expr {1e-6 * [dict get $noise transfer_low]}]
    dict set result c1_noise [take $static_figures transfer_c1 model_static]

    dict set result comp_offset [expr {1e-3 * [take $comp_figures comp_offset_mv model_comp]}]
    dict set result comp_weight [take $comp_figures comp_weight model_comp]
    dict set result temp_c $temperature
    dict set result vref $reference

    set cpu [dict create]
    foreach deck {clocked static comp} {
        dict set cpu model_$deck [cpu_seconds [file join $folder $deck]]
    }
    dict set result cpu $cpu

    write_params [file join $folder params.txt] $result
    return $result
}

proc model_params::write_params {path result} {
    variable names
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no value for $name"
        }
    }
    set fd [open $path w]
    foreach name $names {
        puts $fd [format "%-12s = %.9g" $name [dict get $result $name]]
    }
    close $fd
}

# params.txt as the model reads it: every name once, numbers only
proc model_params::read_params {path} {
    variable names
    if {![file readable $path]} {
        error "missing $path"
    }
    set result [dict create]
    foreach line [split [read [set fd [open $path]]][close $fd] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "garbled line in $path: $line"
        }
        if {[dict exists $result $name]} {
            error "$name twice in $path"
        }
        dict set result $name [number $value $name]
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            error "no $name in $path"
        }
    }
    return $result
}
