# ==============================================================================
# tones.tcl -- whole modulator, fast mode, three 2 MHz tones
# ==============================================================================
set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]
source [file join $root scripts agreement.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts model_params.tcl]

proc fail {message} {
    puts stderr "tones: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir [file normalize $env(SIGNOFF_DIR)]

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
# 0.795 FS at these phases keeps every decision after the first 3.2 mV from a
# tie when each held sample moves by up to 1.5 mV (scripts/tone_scan.tcl).
set tones     {27 153 297}
set amplitude [expr {0.795 * 0.8}]
set frequency 2e6
set m         32
set release   5e-9

# Clock 0 of the first conversion starts at the third rising edge after
# release, 260 ns with rst_n rising before the first edge at 10 ns. Its sample
# is taken when p1e falls, some nanoseconds after CLK's falling edge; a short
# run with rst_n held low measures that delay at this corner so that the tones
# land on their planned phases. The run stops one clock after the conversion,
# once the logic has written the codes.
set clock_fall  72.75e-9
set first_clock [expr {int(ceil(($release - 10e-9) / 125e-9)) + 2}]
set first_fall  [expr {$clock_fall + $first_clock * 125e-9}]
set stop        [expr {10e-9 + ($first_clock + 2 * $m + 1) * 125e-9}]

# Supply power over the conversion, clock 0 to its last clock
set power_from  [expr {10e-9 + $first_clock * 125e-9}]
set power_to    [expr {$power_from + 2 * $m * 125e-9}]

# Cs plates inside sh, sampling side then summing side, p then n
set plates {xmod.xsh.sample_p xmod.xsh.sample_n xmod.xsh.top_p xmod.xsh.top_n}

# ------------------------------------------------------------------------------
# Logic image and decks
# ------------------------------------------------------------------------------
set image [file join $dir spoqi_cosim]
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root benches spoqi_cosim.sv] [file join $root rtl spoqi_seq.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# ------------------------------------------------------------------------------
# Sampling instant at this corner
# ------------------------------------------------------------------------------
proc write_deck {path title params control} {
    global env root image saved cm_nodes supply_nodes
    set fd [open $path w]
    puts $fd "* $title"
    puts $fd ".include $env(SIGNOFF_HEADER)"
    puts $fd ".include $env(SIGNOFF_NETLIST)"
    puts $fd ".include [file join $root spice modulator.spice]"
    puts $fd ".param $params"
    puts $fd ".include [file join $root benches stimulus.spice]"
    puts $fd ".options klu"
    puts $fd ".model spoqi_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\]"
    puts $fd ".save [join [concat $saved $cm_nodes $supply_nodes]]"
    puts $fd ".control"
    puts $fd "set num_threads=1"
    # ngspice drops trtol to 1 in any deck with XSPICE devices; xtrtol gives
    # back the default of the decks without logic (design notes, 1.10)
    puts $fd "set xtrtol=7"
    puts $fd "set wr_singlescale"
    puts $fd "set wr_vecnames"
    puts $fd "option numdgt=9"
    puts $fd [join $control \n]
    puts $fd "shell tclsh [file join $root scripts cpu_time.tcl]"
    puts $fd "quit"
    puts $fd ".endc"
    puts $fd ".end"
    close $fd
}

proc start_run {folder deck} {
    return [open "|sh -c {cd [list $folder] && exec ngspice $deck < /dev/null > ngspice.log 2>&1}" r]
}

proc finish_run {folder pipe label} {
    if {[catch {close $pipe} message]} {
        fail "ngspice failed for $label: $message (see $folder/ngspice.log)"
    }
    set log [read [set fd [open [file join $folder ngspice.log]]]][close $fd]
    if {[regexp -line {^.*([Ee]rror|aborted).*$} $log line]} {
        fail "ngspice reported for $label: $line"
    }
}

set saved [list v(xmod.p1e) v(xmod.p1)]
foreach plate $plates {
    lappend saved v($plate)
}

# Common modes read at the first sample of the conversion
set pairs {
    u1  v(xmod.u1p)  v(xmod.u1n)
    sum v(xmod.sump) v(xmod.sumn)
    u2  v(xmod.u2p)  v(xmod.u2n)
}
set cm_nodes {}
foreach {label positive negative} $pairs {
    lappend cm_nodes $positive $negative
}
set supply_nodes {v(vdd) i(Vdd)}


set align [file join $dir align]
file mkdir $align
set probe_phase 90.0
write_deck [file join $align align.sp] "sampling instant" \
    "fast=1 amp=$amplitude phase=$probe_phase release=1.02e-6" \
    [list "tran 0.1n 0.8u 0 2n" "wrdata wave.txt [join $saved]"]
finish_run $align [start_run $align align.sp] "the sampling-instant run"

# While rst_n is low swap stays 0, so every held sample is the EMF itself,
# late by the tracking lag of the source and switch resistance into Cs.
if {[catch {
    set wave [measure::read_table [file join $align wave.txt] $saved]
    set times [dict get $wave time]
    set level [expr {$env(SIGNOFF_VDD) / 2.0}]
    set p1_falls [measure::crossings $times [dict get $wave [lindex $saved 1]] $level fall]
    set delays {}
    set lags {}
    set omega [expr {4.0 * acos(-1) * $frequency}]
    foreach t [measure::crossings $times [dict get $wave [lindex $saved 0]] $level fall] {
        if {$t < 0.3e-6} {
            continue
        }
        lappend delays [expr {fmod($t - $clock_fall, 125e-9)}]
        if {[measure::first_after $p1_falls $t [expr {$t + 20e-9}]] eq ""} {
            error "no p1 edge after p1e at [format %.1f [expr {1e9 * $t}]] ns"
        }
        set held 0.0
        foreach plate [lrange $saved 2 end] sign {1 -1 -1 1} {
            set held [expr {$held + $sign * [measure::value_at $times [dict get $wave $plate] $t]}]
        }
        set slope [expr {$omega / 2.0 * $amplitude * cos($omega / 2.0 * $t + $probe_phase * acos(-1) / 180.0)}]
        if {abs($slope) > 0.5 * $omega / 2.0 * $amplitude} {
            lappend lags [expr {([measure::sine_emf $amplitude $frequency $probe_phase $t] - $held) / $slope}]
        }
    }
    if {[llength $delays] < 3 || [llength $lags] < 2} {
        error "only [llength $delays] p1e edges and [llength $lags] usable samples"
    }
    set delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    set lag [expr {[tcl::mathop::+ {*}$lags] / [llength $lags]}]
} message]} {
    fail "sampling instant: $message"
}
set first_sample [expr {$first_fall + $delay - $lag}]
puts [format "p1e falls %.2f ns after CLK's falling edge; the held samples lag the EMF by %.3f ns" \
    [expr {1e9 * $delay}] [expr {1e9 * $lag}]]

proc sine_phase {degrees} {
    global frequency first_sample
    # EMF = A cos(2 pi f (t - t0) + phi), written as a sine of t
    set phase [expr {$degrees + 90.0 - 360.0 * $frequency * $first_sample}]
    return [expr {fmod(fmod($phase, 360.0) + 360.0, 360.0)}]
}

# The three transients and the model's three block runs at this corner go in
# one queue: the first starts at once and each other one only when cores of
# the machine stay idle (scripts/runs.tcl, design notes 1.14).
set runs {}
set jobs {}
set index 0
foreach degrees $tones {
    set run [file join $dir tone$index]
    file mkdir $run
    write_deck [file join $run tone.sp] "tone $degrees deg, fast mode" \
        "fast=1 amp=$amplitude phase=[sine_phase $degrees] release=$release" \
        [list "tran 0.1n $stop 0 2n" "wrdata wave.txt [join [concat $saved $cm_nodes]]" \
            "let supply = -v(vdd) * i(Vdd)" \
            "meas tran supply_w avg supply from=$power_from to=$power_to" \
            "echo \"supply_w = \$&supply_w\""]
    lappend jobs tone$index [list start_run $run tone.sp]
    lappend runs $degrees $run
    incr index
}
set params_folder [file join $dir params]
lappend jobs {*}[model_params::decks $params_folder]
if {[catch {runs::all $jobs} ended]} {
    fail "runs: $ended"
}

# Every run has ended here
set index 0
foreach {degrees run} $runs {
    finish_run $run [dict get $ended tone$index] "$degrees deg"
    incr index
}

# ------------------------------------------------------------------------------
# Model parameters from this corner's block runs
# ------------------------------------------------------------------------------
if {[catch {model_params::collect $params_folder $ended} message]} {
    fail "model parameters: $message"
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------
set results {}
foreach {degrees run} $runs {
    set emf [list measure::sine_emf $amplitude $frequency [sine_phase $degrees]]
    if {[catch {
        set result [measure::from_run $run $saved [expr {$env(SIGNOFF_VDD) / 2.0}] $m $emf $pairs]
    } message]} {
        fail "$degrees deg: $message"
    }
    puts [measure::describe [format "tone %5.1f deg" $degrees] $result]
    lappend results $result
}
puts [measure::figures $results]

# Fast-mode supply power, the largest of the three conversions
set power 0.0
foreach {degrees run} $runs {
    set log [read [set fd [open [file join $run ngspice.log]]]][close $fd]
    if {![regexp -line {^supply_w = ([-+0-9.eE]+)$} $log -> watts] || ![string is double -strict $watts]} {
        fail "$degrees deg: no supply power in ngspice.log"
    }
    set power [expr {max($power, 1e3 * $watts)}]
}
puts [format "fast_power_mw = %.4f" $power]

# ------------------------------------------------------------------------------
# Model fed the held samples
# ------------------------------------------------------------------------------
# The transient has no device noise, so neither has the model here. Each
# channel's fine estimate is its code corrected by the residue left in the
# integrators, read the same way from the transistors and the model.
if {[catch {
    set params [agreement::read_params [file join $params_folder params.txt]]
    set ratios [agreement::ratios $params]
    set image [model::compile [file join $dir model]]
    set code_error 0
    set model_fine 0.0
    set ideal_fine 0.0
    foreach degrees $tones result $results index {0 1 2} {
        set samples [dict get $result samples]
        set run [model::run $image [file join $dir model tone$index] [file join $params_folder params.txt] \
            -mode fast -conversions 1 -samples $samples -noise 0 -trace 1]
        set model_codes [lindex [dict get $run codes] 0]
        set codes [dict get $result codes]
        set code_error [expr {max($code_error, [ideal::worst_error $model_codes $codes])}]

        set circuit [agreement::estimates $codes [agreement::transistor_clocks $result] $m $ratios]
        set model [agreement::estimates $model_codes \
            [agreement::model_clocks [dict get $run trace] 0] $m $ratios]
        set ideal [agreement::ideal_estimates $samples]
        set model_fine [expr {max($model_fine, [agreement::worst_mv $model $circuit])}]
        set ideal_fine [expr {max($ideal_fine, [agreement::worst_mv $ideal $circuit])}]
        puts [format "tone %5.1f deg: model codes %s; fine estimates I, Q in mV: circuit %.3f %.3f, model %.3f %.3f, ideal %.3f %.3f" \
            $degrees $model_codes {*}[lmap x [concat $circuit $model $ideal] {expr {1e3 * $x}}]]
    }
} message]} {
    fail "model agreement: $message"
}
puts "model_error_lsb = $code_error"
puts [format "model_fine_error_mv = %.4f" $model_fine]
puts [format "ideal_fine_error_mv = %.4f" $ideal_fine]
