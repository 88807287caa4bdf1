# ==============================================================================
# model.test -- real-number modulator model against the ideal loop
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts model.tcl]
source [file join $::project scripts ideal.tcl]
source [file join $::project scripts noise.tcl]

set cases [file join $::project tests cases]
set runs [makeDirectory model_runs]
set image [model::compile $runs]

# The ideal case file with some values changed, or some names left out
proc case_params {name {changes {}} {dropped {}}} {
    global cases runs
    set fd [open [file join $cases model_ideal.txt]]
    set values [dict create]
    foreach line [split [read $fd] \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> key value]} {
            dict set values $key $value
        }
    }
    close $fd
    set values [dict merge $values $changes]
    foreach key $dropped {
        dict unset values $key
    }
    return [model::write_params [file join $runs $name.txt] $values]
}

proc run_model {params args} {
    global image runs
    return [model::run $image $runs $params {*}$args]
}

# Ideal codes of a run of held samples, one {i q} pair a conversion
proc ideal_codes {samples m {offset_i 0.0} {offset_q 0.0}} {
    set codes {}
    for {set start 0} {$start < [llength $samples]} {incr start [expr {2 * $m}]} {
        lassign [ideal::split [lrange $samples $start [expr {$start + 2 * $m - 1}]]] i q
        set i [lmap x $i {expr {$x + $offset_i}}]
        set q [lmap x $q {expr {$x + $offset_q}}]
        lappend codes [list [dict get [ideal::convert $i] code] [dict get [ideal::convert $q] code]]
    }
    return $codes
}

proc test_tones {m} {
    set samples {}
    foreach degrees {27 153 297} {
        lappend samples {*}[ideal::tone_samples [expr {0.795 * 0.8}] $degrees $m]
    }
    return $samples
}

proc rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

set ideal [file join $cases model_ideal.txt]

# ------------------------------------------------------------------------------
# Ideal parameters against the ideal loop
# ------------------------------------------------------------------------------
test model-tones-fast {held samples of the test tones give the ideal codes, fast mode} -body {
    set samples [test_tones 32]
    set codes [dict get [run_model $ideal -mode fast -conversions 3 -samples $samples -noise 0] codes]
    list $codes [expr {$codes eq [ideal_codes $samples 32]}]
} -result {{{450 359} {78 359} {359 78}} 1}

test model-tones-slow {held samples of the test tones give the ideal codes, slow mode} -body {
    set samples [test_tones 64]
    set codes [dict get [run_model $ideal -mode slow -conversions 3 -samples $samples -noise 0] codes]
    expr {$codes eq [ideal_codes $samples 64]}
} -result 1

# At 2 MHz exactly the swap pattern holds I and Q constant
test model-tone-source {a 2 MHz tone gives the codes of its held samples} -body {
    dict get [run_model $ideal -mode fast -conversions 2 \
        -amp [expr {0.795 * 0.8}] -df 0 -phase 153 -noise 0] codes
} -result {{78 359} {78 359}}

test model-trace {the trace holds each clock's held sample, bit and states} -body {
    set samples [test_tones 32]
    set trace [dict get [run_model $ideal -mode fast -conversions 3 -samples $samples \
        -noise 0 -trace 1] trace]
    set bits [lmap row [lrange $trace 0 63] {lindex $row 4}]
    lassign [ideal::split $bits] bits_i bits_q
    lassign [ideal::split [lrange $samples 0 63]] samples_i samples_q
    set worst 0.0
    foreach row [lrange $trace 0 63] x [lrange $samples 0 63] {
        set worst [expr {max($worst, abs([lindex $row 3] - $x))}]
    }
    list [lrange [lindex $trace 65] 0 2] [expr {$worst < 1e-12}] \
        [expr {$bits_i eq [dict get [ideal::convert $samples_i] bits]}] \
        [expr {$bits_q eq [dict get [ideal::convert $samples_q] bits]}]
} -result {{1 1 q} 1 1 1}

# ------------------------------------------------------------------------------
# Settling and finite gain
# ------------------------------------------------------------------------------
# Zero input, so clock 0's phase 2 steps u1[I] from 0 toward -c1 vref = -0.16 V
# and clock 1's phase 1 steps the output back to u1[Q] = 0. At 1 V/us and 10 ns
# the output slews for all of phase 2 (-0.05 V), then slews 40 ns of phase 1 and
# settles exponentially for 10 ns, leaving -0.01 V / e. Clock 1's phase 2 slews
# Q to that minus 0.05 V, and clock 2 settles from there to -0.05 V without
# slewing, since the step is under slew x tau. int2 then takes a quarter of
# that observed output, not of the state.
test model-settling {slew and incomplete settling follow the settling function} -body {
    set trace [dict get [run_model [case_params slow_ota {tau1 10e-9 slew1 1e6 \
        phase1_s 50e-9 phase2_s 50e-9}] -mode fast -conversions 1 \
        -samples [lrepeat 64 0.0] -noise 0 -trace 1] trace]
    set seen [expr {-0.01 / exp(1)}]
    list [format %.6f [lindex $trace 1 5]] [format %.6f $seen] \
        [format %.7f [lindex $trace 2 5]] [format %.7f [expr {-0.05 + $seen * exp(-5)}]] \
        [format %.8f [lindex $trace 4 6]] [format %.8f [expr {0.25 * (-0.05 + $seen * exp(-5))}]]
} -result {-0.003679 -0.003679 -0.0500248 -0.0500248 -0.01250620 -0.01250620}

# With a1 = a2 = 100 a clean transfer keeps 1 / (1 + (1 + cs + cd) / a1) of the
# charge: -0.16 / 1.014 in int1, then 0.25 u1 / 1.0125 in int2.
test model-finite-gain {finite OTA gain follows the charge transfer equations} -body {
    set trace [dict get [run_model [case_params low_gain {a1 100 a2 100}] -mode fast \
        -conversions 1 -samples [lrepeat 64 0.0] -noise 0 -trace 1] trace]
    list [format %.6f [lindex $trace 2 5]] [format %.6f [expr {-0.16 / 1.014}]] \
        [format %.6f [lindex $trace 4 6]] [format %.6f [expr {0.25 * -0.16 / 1.014 / 1.0125}]]
} -result {-0.157791 -0.157791 -0.038961 -0.038961}

# With share = 0.1 and zero input, clock 1 starts with u1 at -0.16 V (I) and
# 0 (Q) and moves each by 0.016 V toward the other. Clock 2 starts with -0.144 V
# and -0.176 V and moves I by 0.0032 V.
test model-share {charge sharing moves both int1 pairs toward each other} -body {
    set trace [dict get [run_model [case_params share {share 0.1}] -mode fast \
        -conversions 1 -samples [lrepeat 64 0.0] -noise 0 -trace 1] trace]
    list [format %.6f [lindex $trace 1 5]] [format %.6f [lindex $trace 2 5]]
} -result {-0.016000 -0.147200}

# With couple_i = 0.01, couple_q = 0.02 and zero input, clock 0's step of I
# (-0.16 V) moves Q to -0.0032 V, and clock 1's step of Q (-0.16 V) moves I to
# -0.1616 V. Clock 2 decides -1, so I steps back by 0.16 V and Q reads -0.16 V
# at clock 3. Without coupling the same clocks read 0, -0.16 V and -0.16 V.
test model-couple {each floating int1 pair takes its own fraction of the other pair's step} -body {
    set result {}
    foreach {into_i into_q} {0.01 0.02 0 0} {
        set params [case_params couple_$into_i [list couple_i $into_i couple_q $into_q]]
        set trace [dict get [run_model $params -mode fast -conversions 1 \
            -samples [lrepeat 64 0.0] -noise 0 -trace 1] trace]
        lappend result [lmap k {1 2 3} {format %.6f [lindex $trace $k 5]}]
    }
    set result
} -result {{-0.003200 -0.161600 -0.160000} {0.000000 -0.160000 -0.160000}}

# With carry = 0.01 and zero input, clock 0 steps I by -0.16 V, and clock 1's
# transfer takes Q by -0.16 V and 1 % of I's step: -0.1616 V, read at clock 3.
# Clock 2 steps I by +0.16 V plus 1 % of Q's -0.1616 V: -0.001616 V at clock 2's
# next read, clock 4.
test model-carry {each transfer carries its own fraction of the other pair's last step} -body {
    set result {}
    foreach carry {0.01 0} {
        set trace [dict get [run_model [case_params carry_$carry [list carry $carry]] -mode fast \
            -conversions 1 -samples [lrepeat 64 0.0] -noise 0 -trace 1] trace]
        lappend result [lmap k {3 4} {format %.6f [lindex $trace $k 5]}]
    }
    set result
} -result {{-0.161600 -0.001616} {-0.160000 0.000000}}

# ------------------------------------------------------------------------------
# Offsets
# ------------------------------------------------------------------------------
# 20 mV is 26 slow LSB: the code moves by offset N / (2 vref) within the
# residue, and by exactly what the ideal loop gives for the shifted samples.
test model-offset-i {an offset in I moves the I code alone} -body {
    set samples [test_tones 64]
    set clean [ideal_codes $samples 64]
    set codes [dict get [run_model [case_params offset_i {offset_i 0.02}] -mode slow \
        -conversions 3 -samples $samples -noise 0] codes]
    set moves [lmap a $codes b $clean {expr {[lindex $a 0] - [lindex $b 0]}}]
    list [expr {$codes eq [ideal_codes $samples 64 0.02]}] \
        [lmap b $codes a $clean {expr {[lindex $b 1] - [lindex $a 1]}}] \
        [expr {[tcl::mathfunc::min {*}$moves] >= 24 && [tcl::mathfunc::max {*}$moves] <= 28}]
} -result {1 {0 0 0} 1}

test model-offset-q {an offset in Q moves the Q code alone} -body {
    set samples [test_tones 64]
    set clean [ideal_codes $samples 64]
    set codes [dict get [run_model [case_params offset_q {offset_q -0.02}] -mode slow \
        -conversions 3 -samples $samples -noise 0] codes]
    set moves [lmap a $codes b $clean {expr {[lindex $a 1] - [lindex $b 1]}}]
    list [expr {$codes eq [ideal_codes $samples 64 0.0 -0.02]}] \
        [lmap b $codes a $clean {expr {[lindex $b 0] - [lindex $a 0]}}] \
        [expr {[tcl::mathfunc::min {*}$moves] >= -28 && [tcl::mathfunc::max {*}$moves] <= -24}]
} -result {1 {0 0 0} 1}

# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------
# Planned per sample: kT/C of Cs (128.7 uV at 0.5 pF), of Cd through cd/cs
# (182.0 uV at 0.25 pF, 91.0 uV at the input) and 50 uV of OTA noise, 165.4 uV
# in all. Single-ended kT/C or Cd referred one to one would miss by 29 % or more.
test model-noise-per-sample {zero input with noise on reads the planned rms per sample} -body {
    set params [case_params noise {cs 0.5e-12 cd 0.25e-12 noise_ota 50e-6}]
    set trace [dict get [run_model $params -mode fast -conversions 16 \
        -samples [lrepeat 1024 0.0] -seed 7 -trace 1] trace]
    set planned [expr {1e-6 * sqrt([noise::ktc 0.5e-12 27] ** 2
        + ([noise::ktc 0.25e-12 27] * 0.5) ** 2 + 50.0 ** 2)}]
    set ratio [expr {[rms [lmap row $trace {lindex $row 3}]] / $planned}]
    list [format %.1f [expr {1e6 * $planned}]] [expr {abs($ratio - 1.0) <= 0.1}]
} -result {165.4 1}

test model-noise-off {+noise=0 leaves every sample exact} -body {
    set params [case_params noise {cs 0.5e-12 cd 0.25e-12 noise_ota 50e-6 noise_low 50e-6}]
    set trace [dict get [run_model $params -mode fast -conversions 2 \
        -samples [lrepeat 128 0.0] -noise 0 -trace 1] trace]
    lsort -unique [lmap row $trace {lindex $row 3}]
} -result {0.000000000000e+00}

# Capacitors of 1 F leave kT/C far below the nanovolt step, so only the
# low-frequency term is drawn.
test model-noise-low {noise_low is one draw a conversion, of the planned rms} -body {
    set params [case_params low {cs 1.0 cd 1.0 noise_low 100e-6}]
    set trace [dict get [run_model $params -mode fast -conversions 200 \
        -samples [lrepeat 12800 0.0] -seed 3 -trace 1] trace]
    set draws {}
    set spread 0
    for {set start 0} {$start < 12800} {incr start 64} {
        set values [lsort -unique [lmap row [lrange $trace $start [expr {$start + 63}]] {lindex $row 3}]]
        incr spread [expr {[llength $values] - 1}]
        lappend draws [lindex $values 0]
    }
    list $spread [expr {abs([rms $draws] / 100e-6 - 1.0) <= 0.15}]
} -result {0 1}

# ------------------------------------------------------------------------------
# Missing or garbled parameters
# ------------------------------------------------------------------------------
test model-missing-name {a parameter file without a2 fails} -body {
    run_model [case_params missing {} {a2}] -mode fast -conversions 1 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*lacks a2*}

test model-missing-couple {a parameter file without couple_q fails} -body {
    run_model [case_params no_couple {} {couple_q}] -mode fast -conversions 1 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*lacks couple_q*}

test model-garbled-value {a value that is not a number fails} -body {
    run_model [file join $cases model_garbled.txt] -mode fast -conversions 1 \
        -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*line 14*is not a number*}

test model-garbled-line {a line without '=' fails} -body {
    set path [case_params no_equals]
    set fd [open $path a]
    puts $fd "share 0.01"
    close $fd
    run_model $path -mode fast -conversions 1 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*line 30 is not 'name = value'*}

test model-unknown-name {a name that the model does not know fails} -body {
    set path [case_params unknown]
    set fd [open $path a]
    puts $fd "offest_i = 0.001"
    close $fd
    run_model $path -mode fast -conversions 1 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*names no parameter of the model: offest_i*}

test model-missing-file {a missing parameter file fails} -body {
    run_model [file join $runs none.txt] -mode fast -conversions 1 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*missing parameter file*}

test model-short-samples {held samples short of the conversions fail} -body {
    run_model $ideal -mode fast -conversions 2 -samples [lrepeat 64 0.0]
} -returnCodes error -match glob -result {*holds 64 samples*need 128*}

removeDirectory model_runs
cleanupTests
