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
        a1 a2 noise_ota noise_low comp_offset comp_weight temp_c vref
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
    variable fit_clocks {6 7 8 9 10 11 12 13 14 15}
    variable fit_bits   {6 1 7 1 8 -1 9 -1 10 -1 11 -1 12 1 13 1 14 1 15 1}
    variable step_clocks {0 1}
    variable first_rise 135e-9
    variable period     125e-9
}

source [file join $model_params::root scripts measure.tcl]
source [file join $model_params::root scripts noise.tcl]
source [file join $model_params::root benches mismatch_post.tcl]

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

# Rows for mismatch::fit_channel, each u1 read 0.5 ns before p1e falls
# Differential voltage held across both Cs when p1 falls after p1e, the
# charge that phase 2 transfers
proc model_params::held_sample {wave times opened} {
    set falls [measure::crossings $times [dict get $wave v(p1)] [expr {0.5 * [tcl::mathfunc::max {*}[dict get $wave v(p1)]]}] fall]
    set held [measure::first_after $falls $opened [expr {$opened + 20e-9}]]
    if {$held eq ""} {
        error "no p1 fall after p1e at [format %.1f [expr {1e9 * $opened}]] ns"
    }
    set value 0.0
    foreach {plate sign} {v(xsh.sample_p) 1 v(xsh.top_p) -1 v(xsh.sample_n) -1 v(xsh.top_n) 1} {
        set value [expr {$value + $sign * [measure::value_at $times [dict get $wave $plate] $held]}]
    }
    return $value
}

proc model_params::fit_rows {wave windows} {
    variable fit_clocks
    variable fit_bits
    set times [dict get $wave time]
    set rows {}
    foreach clock $fit_clocks {
        if {![dict exists $windows $clock]} {
            error "clock $clock is missing from the run"
        }
        set read [expr {[lindex [dict get $windows $clock] 1] - 0.5e-9}]
        set u1 [expr {[measure::value_at $times [dict get $wave v(outp)] $read]
            - [measure::value_at $times [dict get $wave v(outn)] $read]}]
        set held [held_sample $wave $times [lindex [dict get $windows $clock] 1]]
        puts stderr "held $clock [polarity $clock] $held"
        lappend rows [list $clock [expr {$clock % 2}] [polarity $clock] \
            [dict get $fit_bits $clock] $u1]
    }
    return $rows
}

# Offset per clock, gain against the DAC and the state that the reset leaves
proc model_params::channel_terms {rows} {
    variable fit_input
    variable reference
    set result [dict create]
    foreach channel {0 1} name {i q} {
        set fit [mismatch::fit_channel [lsearch -all -inline -index 1 -integer $rows $channel]]
        set input_c1 [expr {[dict get $fit input_step] / $fit_input}]
        set dac_c1 [expr {[dict get $fit dac_step] / $reference}]
        if {abs($input_c1) < 1e-6 || abs($dac_c1) < 1e-6} {
            error "channel $name shows no input or DAC charge"
        }
        dict set result gain_$name [expr {$input_c1 / $dac_c1}]
        dict set result offset_$name [expr {[dict get $fit drift] / $input_c1}]
        dict set result reset_$name [dict get $fit reset_error]
        dict set result c1_run_$name $dac_c1
    }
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
    global env
    variable root
    set source [file join $root benches $name.sp]
    if {![file readable $source]} {
        error "missing $source"
    }
    set lines [split [read [set fd [open $source]]][close $fd] \n]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set fd [open $deck w]
    puts $fd [lindex $lines 0]
    puts $fd ".include $env(SIGNOFF_HEADER)"
    puts $fd ".include $env(SIGNOFF_NETLIST)"
    puts $fd [join [lrange $lines 1 end] \n]
    close $fd
    return $deck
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
proc model_params::run {folder} {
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

    # The clocked run is the long one, and the other two take turns beside it
    set clocked [file join $folder clocked]
    set pipe [start_deck model_clocked $clocked]
    set static [file join $folder static]
    set comp [file join $folder comp]
    if {[catch {
        set static_figures [finish_deck model_static $static [start_deck model_static $static]]
        set comp_figures [finish_deck model_comp $comp [start_deck model_comp $comp]]
    } message]} {
        catch {exec kill {*}[pid $pipe]}
        catch {close $pipe}
        error $message
    }
    finish_deck model_clocked $clocked $pipe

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
