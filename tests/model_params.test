# ==============================================================================
# model_params.test -- model parameters from block runs
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts model_params.tcl]

set cases [file join $::project tests cases]

proc case_text {name} {
    global cases
    set fd [open [file join $cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

set units [dict create 11.03x11.03 250e-15 10.8x10.8 240e-15]

# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------
test model-params-spice-value {SPICE scale suffixes} -body {
    lmap text {10f 0.3p 1.48138e-14 2u 1meg 5 1.1E-13} {
        format %.6g [model_params::spice_value $text test]
    }
} -result {1e-14 3e-13 1.48138e-14 2e-06 1e+06 5 1.1e-13}

test model-params-spice-garbled {a value that is no number fails} -body {
    model_params::spice_value 1.2.3p test
} -returnCodes error -match glob -result {*not a number*}

test model-params-number-nan {nan and inf are refused} -body {
    list [catch {model_params::number nan x}] [catch {model_params::number -inf x}] \
        [model_params::number 2.5E-13 x]
} -result {1 1 2.5e-13}

# ------------------------------------------------------------------------------
# Capacitors of the netlist
# ------------------------------------------------------------------------------
# c1 = 500 / 2512 on I and 500 / 2510 on Q; the 4 fF between oin and sip and
# every capacitor to vss stay out
test model-params-ratios {plate sums and ratios of a known netlist} -body {
    set cells [model_params::read_netlist [file join $cases model_params_cells.spice]]
    set result [model_params::capacitor_ratios $cells $units]
    list [format %.4g [dict get $result cs]] [format %.4g [dict get $result cd]] \
        [format %.6f [dict get $result c1_i]] [format %.6f [dict get $result c1_q]] \
        [format %.4f [dict get $result c2_i]] [format %.4f [dict get $result c2_q]] \
        [format %.4g [dict get $result ci1_in]]
} -result {5e-13 5e-13 0.199045 0.199203 0.2500 0.2500 2.512e-12}

test model-params-unit-size {a CI unit of a size never measured fails} -body {
    set cells [model_params::read_netlist [file join $cases model_params_cells_size.spice]]
    model_params::capacitor_ratios $cells $units
} -returnCodes error -match glob -result {int1: no measured MIM unit of 10x10 um between sqn and oqn}

test model-params-cut-pair {a missing capacitor fails} -body {
    set cells [model_params::read_netlist [file join $cases model_params_cells_cut.spice]]
    model_params::capacitor_ratios $cells $units
} -returnCodes error -match glob -result {int2: no MIM capacitor between tn and bn}

test model-params-missing-netlist {a netlist that is not there fails} -body {
    model_params::read_netlist [file join $cases model_params_none.spice]
} -returnCodes error -match glob -result {missing netlist*}

test model-params-netlist-kind {a flat cell is extracted, an OTA instance a schematic} -body {
    set path [file join $cases model_params_cells.spice]
    list [model_params::netlist_kind $path int1 int_ota1] [model_params::netlist_kind $path int2 int_ota2]
} -result {extracted schematic}

# ------------------------------------------------------------------------------
# Figures of a deck
# ------------------------------------------------------------------------------
test model-params-figures {echoed figures of the static deck} -body {
    set figures [model_params::figures [case_text model_params_static.log] model_static]
    list [dict get $figures a1] [dict get $figures a2_phase_deg] [dict get $figures mim_10p8_f]
} -result {12000.0 -179.8 2.4e-13}

test model-params-figures-nan {a figure that reads nan fails} -body {
    model_params::figures [case_text model_params_static_nan.log] model_static
} -returnCodes error -match glob -result {model_static: a2 is not a number*}

test model-params-figures-error {an ngspice error fails the deck} -body {
    model_params::figures [case_text model_params_static_error.log] model_static
} -returnCodes error -match glob -result {model_static: Error: RHS*}

# ------------------------------------------------------------------------------
# Swap step: slew and single-pole tail
# ------------------------------------------------------------------------------
# A 0.8 V step that slews at 200 V/us until its error is 0.6 V, then settles
# with tau = 3 ns, which is where the two slopes meet
proc step_wave {sense} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k * 0.05e-9}]
        if {$t < 1e-9} {
            set error [expr {0.8 - 200e6 * $t}]
        } else {
            set error [expr {0.6 * exp(-($t - 1e-9) / 3e-9)}]
        }
        lappend times $t
        lappend values [expr {$sense * (0.4 - $error)}]
    }
    return [list $times $values]
}

test model-params-settling-rise {slew and tau of a rising step} -body {
    lassign [step_wave 1] times values
    set fit [model_params::settling $times $values 0.0 60e-9]
    list [near [dict get $fit slew] 200e6 0.005] [near [dict get $fit tau] 3e-9 0.005] \
        [format %.3f [dict get $fit step]]
} -result {1 1 0.800}

test model-params-settling-fall {a falling step gives the same magnitudes} -body {
    lassign [step_wave -1] times values
    set fit [model_params::settling $times $values 0.0 60e-9]
    list [near [dict get $fit slew] 200e6 0.005] [near [dict get $fit tau] 3e-9 0.005] \
        [format %.3f [dict get $fit step]]
} -result {1 1 -0.800}

# A 0.6 V step that rings with a 4 ns period inside a 3 ns envelope. The last
# exits fall on peaks, so the figure is off by up to half a period over the
# 2.3 tau between the bands.
test model-params-settling-ringing {tau of a ringing step comes from its envelope} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1200} {incr k} {
        set t [expr {$k * 0.05e-9}]
        lappend times $t
        lappend values [expr {0.3 - 0.6 * exp(-$t / 3e-9) * cos(2 * acos(-1) * $t / 4e-9)}]
    }
    set fit [model_params::settling $times $values 0.0 60e-9]
    near [dict get $fit tau] 3e-9 0.3
} -result 1

test model-params-settling-flat {a step too small to fit fails} -body {
    model_params::settling {0 1e-9 2e-9} {0.1 0.11 0.12} 0.0 2e-9
} -returnCodes error -match glob -result {*too small to fit}

# ------------------------------------------------------------------------------
# Phase windows
# ------------------------------------------------------------------------------
# Clock n: p2 falls 1 ns after 135 ns + 125 ns n, p1 rises at 5 ns, p1e falls
# at 65 ns and p2 rises at 69 ns, so phase 1 lasts 60 ns and phase 2 57 ns
proc clock_wave {} {
    set edges {}
    for {set n -1} {$n <= 5} {incr n} {
        set base [expr {135e-9 + 125e-9 * $n}]
        lappend edges [list [expr {$base + 5e-9}] p1 1] [list [expr {$base + 65e-9}] p1e 0] \
            [list [expr {$base + 66e-9}] p1 0] [list [expr {$base + 69e-9}] p2 1] \
            [list [expr {$base + 126e-9}] p2 0] [list [expr {$base + 127e-9}] p1e 1]
    }
    set wave [dict create time 0.0 v(p1) 0.0 v(p1e) 1.8 v(p2) 1.8]
    set level [dict create v(p1) 0.0 v(p1e) 1.8 v(p2) 1.8]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge at name high
        foreach when [list [expr {$at - 0.25e-9}] [expr {$at + 0.25e-9}]] {
            dict lappend wave time $when
            foreach key {v(p1) v(p1e) v(p2)} {
                dict lappend wave $key [dict get $level $key]
            }
            dict set level v($name) [expr {$high ? 1.8 : 0.0}]
        }
    }
    return $wave
}

test model-params-phase-windows {known edges give the windows} -body {
    set result [model_params::phase_windows [clock_wave] 0.9]
    list [format %.2f [expr {1e9 * [dict get $result phase1]}]] \
        [format %.2f [expr {1e9 * [dict get $result phase2]}]] \
        [lsort -integer [dict keys [dict get $result windows]]]
} -result {60.00 57.00 {0 1 2 3 4 5}}

test model-params-phase-cut {a run with one clock fails} -body {
    set wave [clock_wave]
    foreach key [dict keys $wave] {
        dict set wave $key [lrange [dict get $wave $key] 0 24]
    }
    model_params::phase_windows $wave 0.9
} -returnCodes error -match glob -result {only * windows in the run}

# ------------------------------------------------------------------------------
# Joint fit of both channels and the coupling
# ------------------------------------------------------------------------------
# c1 0.2 from the DAC and 0.202 from the input (gain 1.01) on I, 0.19975 and
# 0.1994 on Q, drift +0.1 mV per I clock and -0.05 mV per Q clock, couplings
# -0.004 into I and -0.006 into Q, and -5e-4 of the other channel's previous
# step. Held samples differ from clock to clock. Each step holds the other
# channel's next and previous steps, so the steps are iterated to a fixed point.
proc fit_table {{couplings {-0.004 -0.006}} {previous -5e-4}} {
    set clocks $model_params::fit_clocks
    set input {0.202 0.1994}
    set dac {0.16 0.1598}
    set drift {0.1e-3 -0.05e-3}
    set held [dict create]
    set own [dict create]
    foreach clock $clocks {
        set channel [expr {$clock % 2}]
        dict set held $clock [expr {[model_params::polarity $clock] * (0.4 - 1e-5 * $clock)}]
        dict set own $clock [expr {[lindex $input $channel] * [dict get $held $clock]
            - [lindex $dac $channel] * [dict get $model_params::fit_bits $clock]
            + [lindex $drift $channel]}]
    }
    set steps $own
    for {set pass 0} {$pass < 60} {incr pass} {
        foreach clock [lrange $clocks 1 end-3] {
            dict set steps $clock [expr {[dict get $own $clock]
                + [lindex $couplings [expr {$clock % 2}]] * [dict get $steps [expr {$clock + 1}]]
                + $previous * [dict get $steps [expr {$clock - 1}]]}]
        }
    }
    set state [dict create [lindex $clocks 0] 2e-3 [lindex $clocks 1] 1e-3]
    foreach clock [lrange $clocks 0 end-2] {
        dict set state [expr {$clock + 2}] [expr {[dict get $state $clock] + [dict get $steps $clock]}]
    }
    set rows {}
    foreach clock $clocks {
        lappend rows [list $clock [expr {$clock % 2}] [dict get $held $clock] \
            [dict get $model_params::fit_bits $clock] [dict get $state $clock]]
    }
    return $rows
}

# State of the first fitted clock of a channel less the coupling of the other
# channel's step just before it
proc fit_reset {rows clock coupling} {
    set first [lindex $model_params::fit_clocks 0]
    set u [lmap row $rows {lindex $row 4}]
    set at [expr {$clock - $first}]
    return [expr {[lindex $u $at] - $coupling * ([lindex $u [expr {$at + 1}]] - [lindex $u [expr {$at - 1}]])}]
}

test model-params-joint-fit {known gains, drifts, couplings and resets come back} -body {
    set rows [fit_table]
    set result [model_params::channel_terms $rows]
    list [format %.6f [dict get $result gain_i]] [format %.6f [dict get $result gain_q]] \
        [format %.5e [dict get $result offset_i]] [format %.5e [dict get $result offset_q]] \
        [format %.5f [dict get $result c1_run_i]] [format %.5f [dict get $result c1_run_q]] \
        [format %.6f [dict get $result couple_i]] [format %.6f [dict get $result couple_q]] \
        [format %.6f [dict get $result fit_previous]] [expr {[dict get $result fit_residual] < 1e-12}] \
        [expr {abs([dict get $result reset_i] - [fit_reset $rows 6 -0.004]) < 1e-12}] \
        [expr {abs([dict get $result reset_q] - [fit_reset $rows 7 -0.006]) < 1e-12}]
} -result {1.010000 0.998248 4.95050e-04 -2.50752e-04 0.20000 0.19975 -0.004000 -0.006000 -0.000500 1 1 1}

test model-params-joint-fit-none {no coupling reads as none} -body {
    set rows [fit_table {0.0 0.0} 0.0]
    set result [model_params::channel_terms $rows]
    list [expr {abs([dict get $result couple_i]) < 1e-12}] [expr {abs([dict get $result couple_q]) < 1e-12}] \
        [expr {abs([dict get $result fit_previous]) < 1e-12}] \
        [expr {abs([dict get $result reset_i] - [lindex $rows 1 4]) < 1e-12}] \
        [expr {abs([dict get $result reset_q] - [lindex $rows 2 4]) < 1e-12}]
} -result {1 1 1 1 1}

# The forced pattern leaves two spare equations, condition near 3
test model-params-joint-fit-pattern {the forced pattern leaves two spare equations, well conditioned} -body {
    set fit [model_params::joint_fit [fit_table]]
    list [dict get $fit equations] [expr {[dict get $fit condition] < 5.0}]
} -result {11 1}

test model-params-joint-fit-short {rows short of a spare equation fail} -body {
    model_params::joint_fit [lrange [fit_table] 0 end-1]
} -returnCodes error -result {10 paired steps for 9 unknowns, at least 11 needed}

test model-params-joint-fit-gap {a missing clock fails} -body {
    model_params::joint_fit [lreplace [fit_table] 4 4]
} -returnCodes error -match glob -result {fit rows do not hold consecutive clocks*}

test model-params-joint-fit-garbled {a garbled row fails} -body {
    set rows [fit_table]
    lset rows 4 4 0.0x1
    model_params::joint_fit $rows
} -returnCodes error -match glob -result {u1 of clock 9 is not a number*}

test model-params-joint-fit-channel {a row on the wrong channel fails} -body {
    set rows [fit_table]
    lset rows 3 1 1
    model_params::joint_fit $rows
} -returnCodes error -match glob -result {fit row out of range*}

# Bits that follow the polarity make the other channel's step a sum of the own
# columns, so the coupling is lost
test model-params-joint-fit-collinear {a pattern that cannot tell the coupling from the gains fails} -body {
    set rows {}
    foreach row [fit_table] {
        lassign $row clock channel held bit u1
        lappend rows [list $clock $channel $held [model_params::polarity $clock] $u1]
    }
    model_params::joint_fit $rows
} -returnCodes error -match glob -result {the fit rows*}

test model-params-fit-polarity {the paired steps hold both polarities and both bits per channel} -body {
    set seen {}
    foreach clock [lrange $model_params::fit_clocks 1 end-3] {
        lappend seen [list [expr {$clock % 2}] [model_params::polarity $clock] \
            [dict get $model_params::fit_bits $clock]]
    }
    lsort -unique $seen
} -result {{0 -1 -1} {0 -1 1} {0 1 -1} {0 1 1} {1 -1 -1} {1 -1 1} {1 1 -1} {1 1 1}}

# ------------------------------------------------------------------------------
# params.txt
# ------------------------------------------------------------------------------
test model-params-write-read {every name is written once and read back} -body {
    set result [dict create]
    set k 0
    foreach name $model_params::names {
        dict set result $name [expr {0.5 + [incr k]}]
    }
    set path [makeFile {} model_params_roundtrip.txt]
    model_params::write_params $path $result
    set back [model_params::read_params $path]
    removeFile model_params_roundtrip.txt
    list [dict size $back] [dict get $back c1_i] [dict get $back vref]
} -result {29 1.5 29.5}

test model-params-write-missing {a missing parameter is not written} -body {
    set path [makeFile {} model_params_short.txt]
    set status [catch {model_params::write_params $path [dict create c1_i 0.2]} message]
    removeFile model_params_short.txt
    list $status $message
} -result {1 {no value for c1_q}}

test model-params-read-twice {a name given twice fails} -body {
    model_params::read_params [file join $cases model_params_params_twice.txt]
} -returnCodes error -match glob -result {c1_i twice in *}

# ------------------------------------------------------------------------------
# The bench with a stand-in ngspice
# ------------------------------------------------------------------------------
# Each deck prints the named log and exits with the named status, so the
# bench's own wiring is tested without a simulator.
proc run_bench {static clocked_status} {
    global cases
    set folder [makeDirectory model_bench]
    set fake [file join $folder ngspice]
    set fd [open $fake w]
    puts $fd "#!/bin/sh"
    puts $fd "echo 'ngspice_cpu_s = 1.0' > ngspice_cpu.txt"
    puts $fd "case \"\$2\" in"
    puts $fd "    model_static.sp) cat '[file join $cases $static]' ;;"
    puts $fd "    model_comp.sp) cat '[file join $cases model_params_comp.log]' ;;"
    puts $fd "    model_clocked.sp) exit $clocked_status ;;"
    puts $fd "    *) exit 1 ;;"
    puts $fd "esac"
    close $fd
    file attributes $fake -permissions 0755

    # Only these names are saved and put back: array unset on env would drop
    # its link to the process environment for every later test
    set names {PATH SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP SIGNOFF_VDD}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    set ::env(PATH) "$folder:$::env(PATH)"
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $cases model_params_cells.spice]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_VDD) 1.8
    set here [pwd]
    cd $::project
    set status [catch {exec [info nameofexecutable] benches/model.tcl 2>@1} output]
    cd $here
    foreach name $names {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset ::env($name)
        }
    }
    removeDirectory model_bench
    return [list $status $output]
}

test model-params-bench-error {an ngspice error in one deck fails the bench} -body {
    run_bench model_params_static_error.log 0
} -match glob -result {1 {model: model_static: Error: RHS*}}

test model-params-bench-status {a deck that exits non-zero fails the bench} -body {
    run_bench model_params_static.log 1
} -match glob -result {1 {model: model_clocked: ngspice failed*}}

test model-params-bench-no-wave {a clocked run that leaves no waveform fails the bench} -body {
    run_bench model_params_static.log 0
} -match glob -result {1 {model: measure: missing file *model_wave.txt*}}

cleanupTests
