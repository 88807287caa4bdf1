# ==============================================================================
# noise.test -- input-referred noise arithmetic and its bench
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts noise.tcl]

set cases [file join $::project tests cases]

proc read_log {name} {
    global cases
    set fd [open [file join $cases $name.log]]
    set text [read $fd]
    close $fd
    return [noise::parse $text $name]
}

proc figures {cs cd low high c1} {
    return [list [dict create sample_cs_uv $cs sample_cd_uv $cd] \
        [dict create transfer_c1 $c1 transfer_ci_low_uv $low transfer_ci_high_uv $high]]
}

# Run the bench from the project root with a stand-in ngspice that prints the
# named logs, so the bench's own wiring is tested without a simulator.
proc run_bench {sample transfer} {
    global cases
    set folder [makeDirectory noise_bench]
    set fake [file join $folder ngspice]
    set fd [open $fake w]
    puts $fd "#!/bin/sh"
    puts $fd "case \"\$2\" in"
    puts $fd "    *noise_sample.sp) cat '[file join $cases $sample.log]' ;;"
    puts $fd "    *noise_transfer.sp) cat '[file join $cases $transfer.log]' ;;"
    puts $fd "    *) exit 1 ;;"
    puts $fd "esac"
    close $fd
    file attributes $fake -permissions 0755

    set saved [array get ::env]
    set ::env(PATH) "$folder:$::env(PATH)"
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        set ::env($name) [file join $folder $name.spice]
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_TEMP) 27
    set here [pwd]
    cd $::project
    set status [catch {exec [info nameofexecutable] benches/noise.tcl 2>@1} output]
    cd $here
    array unset ::env
    array set ::env $saved
    removeDirectory noise_bench
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Differential kT/C is sqrt(2 k T / C): 91.04 uV for 1 pF at 27 C. Single-ended
# kT/C would read 64.37 uV and a missing root far less.
test noise-ktc {sampled kT/C of a known pair at two temperatures} -body {
    list [format %.2f [noise::ktc 1e-12 27]] [format %.2f [noise::ktc 0.5e-12 -40]]
} -result {91.04 113.47}

# sqrt(1 + 4) / 3 for M = 2, sqrt(1 + 4 + 9) / 6 for M = 3
test noise-averaging-small {averaging gain worked by hand for small M} -body {
    list [format %.5f [noise::averaging 1]] [format %.5f [noise::averaging 2]] \
        [format %.5f [noise::averaging 3]]
} -result {1.00000 0.74536 0.62361}

# The sum of squares up to 64 is 64 x 65 x 129 / 6 = 89440, N = 2080
test noise-averaging-slow {averaging gain in slow mode} -body {
    format %.6f [noise::averaging 64]
} -result 0.143781

# Per sample sqrt(30^2 + 40^2 + (24 / 0.2)^2) = 130 uV. With M = 2 the total
# is sqrt(5 / 9 x 130^2 + (10 / 0.2)^2) = 109.04 uV.
test noise-combine {logs of known figures give the figure worked by hand} -body {
    set result [noise::combine [read_log noise_sample] [read_log noise_transfer] 2]
    list [format %.3f [dict get $result transfer_high]] [format %.3f [dict get $result transfer_low]] \
        [format %.3f [dict get $result per_sample]] [format %.2f [dict get $result total]]
} -result {120.000 50.000 130.000 109.04}

test noise-sum-orders {the per-sample sum is the same in every order of its terms} -body {
    set totals {}
    foreach terms {{30 40 24} {40 30 24} {120 40 6} {40 120 6}} {
        lassign [figures {*}[lrange $terms 0 1] 10 [lindex $terms 2] 0.2] sample transfer
        lappend totals [format %.3f [dict get [noise::combine $sample $transfer 1] per_sample]]
    }
    set totals
} -result {130.000 130.000 130.000 130.000}

# A largest-term pick instead of a sum would read 130 and 120 here
test noise-total-orders {white and low-frequency terms add the same either way round} -body {
    lassign [figures 30 40 10 24 0.2] sample transfer
    set white_larger [dict get [noise::combine $sample $transfer 1] total]
    lassign [figures 30 40 24 10 0.2] sample transfer
    set low_larger [dict get [noise::combine $sample $transfer 1] total]
    list [format %.3f $white_larger] [format %.3f $low_larger]
} -result {139.284 139.284}

# The bench over 64 clocks: sqrt(130^2 x 89440 / 2080^2 + 50^2) = 53.38 uV
test noise-bench {the bench prints the figure worked by hand} -constraints unix -body {
    lassign [run_bench noise_sample noise_transfer] status output
    list $status [regexp -line -inline {^input_noise_uv = .*$} $output] \
        [regexp -line -inline {^noise_ktc_cs_uv = .*$} $output]
} -result {0 {{input_noise_uv = 53.38}} {{noise_ktc_cs_uv = 128.7}}}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test noise-cut-log {a log that ends before the last figure fails} -body {
    noise::combine [read_log noise_sample] [read_log noise_transfer_cut] 64
} -returnCodes error -result {no transfer_ci_high_uv}

test noise-nan {a nan figure fails} -body {
    read_log noise_sample_nan
} -returnCodes error -result {noise_sample_nan: sample_cd_uv reads 'nan'}

test noise-zero {a zero figure fails rather than adding nothing} -body {
    noise::parse "sample_cs_uv = 0\nsample_cd_uv = 40\n" noise_sample
} -returnCodes error -result {noise_sample: sample_cs_uv reads '0'}

test noise-simulator-error {an error line in the log fails} -body {
    noise::parse "Error: no such vector onoise_total\nsample_cs_uv = 30\n" noise_sample
} -returnCodes error -match glob -result {noise_sample: Error: no such vector*}

test noise-zero-c1 {a zero transfer fails before it divides} -body {
    lassign [figures 30 40 10 24 0.0] sample transfer
    noise::combine $sample $transfer 64
} -returnCodes error -result {transfer_c1 reads '0.0'}

test noise-bad-arguments {a bad clock count, capacitance or temperature fails} -body {
    list [catch {noise::averaging 0}] [catch {noise::averaging 6.5}] \
        [catch {noise::ktc 0 27}] [catch {noise::ktc 1e-12 abc}] [catch {noise::ktc 1e-12 -300}]
} -result {1 1 1 1 1}

test noise-bench-cut {the bench stops on a cut log and prints no figure} -constraints unix -body {
    lassign [run_bench noise_sample noise_transfer_cut] status output
    list $status [regexp {= } $output] [string match *transfer_ci_high_uv* $output]
} -result {1 0 1}

cleanupTests
