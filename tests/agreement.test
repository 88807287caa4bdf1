# ==============================================================================
# agreement.test -- model against transistors, codes and fine estimates
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts agreement.tcl]
source [file join $::project scripts model.tcl]

set cases [file join $::project tests cases]
set ideal_params [file join $cases model_ideal.txt]
set agreement_runs [makeDirectory agreement_runs]
set agreement_image [model::compile $agreement_runs]

# One fast conversion of a test tone through the model on ideal parameters
proc ideal_model_run {degrees} {
    global agreement_image agreement_runs ideal_params
    set samples [ideal::tone_samples [expr {0.795 * 0.8}] $degrees 32]
    set run [model::run $agreement_image $agreement_runs $ideal_params \
        -mode fast -conversions 1 -samples $samples -noise 0 -trace 1]
    return [list $samples $run]
}

# The model's trace written as a transient's measurement
proc as_transient {run} {
    set samples {}
    set bits {}
    set states {}
    foreach row [dict get $run trace] {
        lassign $row conversion clock channel sample bit u1 u2
        lappend samples $sample
        lappend bits [expr {($bit + 1) / 2}]
        lappend states [list $u1 $u2]
    }
    return [dict create samples $samples bits $bits states $states]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# On ideal parameters the model's fine estimate is the decimator's weighted
# mean of its samples, as the ideal reference's is; 1 uV is a thousandth of a
# fast LSB.
test agreement-model-ideal {the model's fine estimate equals the ideal one on ideal parameters} -body {
    set misses {}
    set ratios [agreement::ratios [agreement::read_params $ideal_params]]
    foreach degrees {27 153 297} {
        lassign [ideal_model_run $degrees] samples run
        set model [agreement::estimates [lindex [dict get $run codes] 0] \
            [agreement::model_clocks [dict get $run trace] 0] 32 $ratios]
        set ideal [agreement::ideal_estimates $samples]
        if {[agreement::worst_mv $model $ideal] > 1e-3} {
            lappend misses "$degrees deg: $model against $ideal"
        }
    }
    set misses
} -result {}

test agreement-transient-form {a transient's bits 0 and 1 read as the model's -1 and +1} -body {
    set ratios [agreement::ratios [agreement::read_params $ideal_params]]
    lassign [ideal_model_run 153] samples run
    set codes [lindex [dict get $run codes] 0]
    set model [agreement::estimates $codes [agreement::model_clocks [dict get $run trace] 0] 32 $ratios]
    set circuit [agreement::estimates $codes [agreement::transistor_clocks [as_transient $run]] 32 $ratios]
    agreement::worst_mv $model $circuit
} -result 0.0

# u1 10 mV off at Q's last decision enters u1[M] and, through c2, u2[M] / c2,
# so Q's estimate moves by 20 mV / (c1 N)
test agreement-state-error {an error in the last state shows in its own channel} -body {
    set ratios [agreement::ratios [agreement::read_params $ideal_params]]
    lassign [ideal_model_run 27] samples run
    set codes [lindex [dict get $run codes] 0]
    set clocks [agreement::model_clocks [dict get $run trace] 0]
    set good [agreement::estimates $codes $clocks 32 $ratios]
    set row [lindex $clocks 63]
    lset clocks 63 2 [expr {[lindex $row 2] + 0.01}]
    set moved [agreement::estimates $codes $clocks 32 $ratios]
    list [expr {abs([lindex $moved 0] - [lindex $good 0]) < 1e-12}] \
         [format %.4f [expr {1e3 * ([lindex $moved 1] - [lindex $good 1])}]]
} -result {1 0.1894}

test agreement-worst-both-orders {the worst difference is found in either order} -body {
    lmap value [list [agreement::worst_mv {0.1 0.2} {0.1003 0.2001}] \
        [agreement::worst_mv {0.1003 0.2001} {0.1 0.2}] [agreement::worst_mv {0.2 0.1} {0.2001 0.1003}]] {
        format %.4f $value
    }
} -result {0.3000 0.3000 0.3000}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test agreement-garbled-params {a parameter file with a garbled line fails} -body {
    agreement::read_params [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {*garbled line*}

test agreement-missing-ratio {a parameter file without c2_q fails} -body {
    set path [file join $agreement_runs no_c2.txt]
    set fd [open $path w]
    puts $fd "c1_i = 0.2\nc1_q = 0.2\nc2_i = 0.25"
    close $fd
    agreement::read_params $path
} -returnCodes error -match glob -result {*no positive c2_q*}

test agreement-short-conversion {a conversion with a clock missing fails} -body {
    agreement::estimates {264 264} [lrepeat 63 {0.1 1 0.0 0.0}] 32 {{0.2 0.25} {0.2 0.25}}
} -returnCodes error -match glob -result {*63 clocks*}

test agreement-no-states {a transient read without its states fails} -body {
    agreement::transistor_clocks [dict create samples {0.1 0.2} bits {1 0}]
} -returnCodes error -match glob -result {*no states*}

cleanupTests
