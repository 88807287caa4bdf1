# ==============================================================================
# measure.test -- held samples, codes and errors of a modulator transient
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts measure.tcl]

set cases [file join $::project tests cases]

# ------------------------------------------------------------------------------
# A synthetic M = 2 transient: two reset clocks, then clocks 0 to 3
# ------------------------------------------------------------------------------
# Each clock's held sample is x, split over the four Cs plates. p1e falls
# 1 ns and p1 2 ns after the clock's falling CLK edge.
proc write_run {folder samples bits codes} {
    file mkdir $folder
    set wave [open [file join $folder wave.txt] w]
    set clocks [open [file join $folder clocks.txt] w]
    set sampled [open [file join $folder bits.txt] w]
    set coded [open [file join $folder codes.txt] w]
    puts $wave " time v(p1e) v(p1) v(sp) v(sn) v(tp) v(tn)"
    set index 0
    foreach {pre n} {1 0 1 1 0 0 0 1 0 2 0 3} {
        set fall [expr {72.75e-9 + 125e-9 * $index}]
        set x [expr {$pre ? 0.0 : [lindex $samples $n]}]
        foreach {dt p1e p1} {-60e-9 1.8 1.8 0.5e-9 1.8 1.8 1.5e-9 0.0 1.8 2.5e-9 0.0 0.0} {
            puts $wave [format " %.6e %g %g %g %g %g %g" [expr {$fall + $dt}] $p1e $p1 \
                [expr {0.9 + $x / 4}] [expr {0.9 - $x / 4}] [expr {0.55 - $x / 4}] [expr {0.55 + $x / 4}]]
        }
        puts $clocks [format "%.3f %d %d" [expr {$fall * 1e9}] $pre $n]
        puts $sampled [format "%.3f %d %d %d" [expr {($fall + 62.5e-9) * 1e9}] $pre $n \
            [expr {$pre ? 0 : [lindex $bits $n]}]]
        incr index
    }
    puts $coded [format "%.3f %d %d" [expr {(72.75e-9 + 125e-9 * $index) * 1e9}] {*}$codes]
    foreach channel [list $wave $clocks $sampled $coded] {
        close $channel
    }
}

proc constant_emf {value t} {
    return $value
}

set signals {v(p1e) v(p1) v(sp) v(sn) v(tp) v(tn)}

# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
test measure-crossings {rising and falling crossings are told apart} -body {
    set times {0 1 2 3 4}
    set values {0 2 0 2 0}
    list [measure::crossings $times $values 1.0 rise] [measure::crossings $times $values 1.0 fall]
} -result {{0.5 2.5} {1.5 3.5}}

test measure-value-at {linear interpolation between points} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 1.5
} -result 2.0

test measure-value-outside {a time outside the waveform fails} -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 2.5
} -returnCodes error -match glob -result {*outside the waveform*}

test measure-polarity {the sample-and-hold polarity runs +, -, -, +} -body {
    lmap n {0 1 2 3 4 5} {measure::polarity $n}
} -result {1 -1 -1 1 1 -1}

# ------------------------------------------------------------------------------
# A whole conversion
# ------------------------------------------------------------------------------
test measure-run-known {held samples, codes and errors of a known conversion} -setup {
    set folder [makeDirectory run_known]
    # I samples 0.3 and -0.3 V, Q samples 0.2 and -0.2 V: the ideal M = 2
    # loop decides +1 (preset) then -1 in both, so both codes are 1 + 1 = 2
    write_run $folder {0.3 0.2 -0.3 -0.2} {1 1 0 0} {2 2}
} -body {
    set result [measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}]
    list [dict get $result codes] [dict get $result ideal_codes] [dict get $result code_error] \
        [dict get $result decimator_mismatch] [dict get $result first_misses] \
        [format %.3f [dict get $result sample_error]]
} -cleanup {
    removeDirectory run_known
} -result {{2 2} {2 2} 0 0 0 0.500}

test measure-swap-broken {samples taken without the swap miss the EMF by twice its value} -setup {
    set folder [makeDirectory run_straight]
    write_run $folder {0.3 0.3 0.3 0.3} {1 1 1 1} {3 3}
} -body {
    set result [measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}]
    format %.3f [dict get $result sample_error]
} -cleanup {
    removeDirectory run_straight
} -result 0.600

test measure-code-error {a logic code off by 2 shows as 2 LSB and as a decimator miss} -setup {
    set folder [makeDirectory run_off]
    write_run $folder {0.3 0.2 -0.3 -0.2} {1 1 0 0} {4 2}
} -body {
    set result [measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}]
    list [dict get $result code_error] [dict get $result decimator_mismatch]
} -cleanup {
    removeDirectory run_off
} -result {2 1}

test measure-first-bits {a first decision of -1 is counted} -setup {
    set folder [makeDirectory run_first]
    write_run $folder {0.3 0.2 -0.3 -0.2} {1 0 0 0} {2 1}
} -body {
    dict get [measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}] first_misses
} -cleanup {
    removeDirectory run_first
} -result 1

test measure-figures-order {the worst of two results is found in either order} -body {
    set a [dict create code_error 1 emf_code_error 3 sample_error 0.002 decimator_mismatch 0 \
        first_misses 0 min_margin 0.005]
    set b [dict create code_error 2 emf_code_error 0 sample_error 0.001 decimator_mismatch 1 \
        first_misses 0 min_margin 0.007]
    expr {[measure::figures [list $a $b]] eq [measure::figures [list $b $a]]}
} -result 1

test measure-figures-values {the figures carry the worst values} -body {
    set a [dict create code_error 1 emf_code_error 3 sample_error 0.002 decimator_mismatch 0 \
        first_misses 0 min_margin 0.005]
    set b [dict create code_error 2 emf_code_error 0 sample_error 0.001 decimator_mismatch 1 \
        first_misses 0 min_margin 0.007]
    measure::figures [list $a $b]
} -result {code_error_lsb = 2
emf_code_error_lsb = 3
sample_error_mv = 2.000
min_margin_mv = 5.00
decimator_mismatch = 1
first_bit_misses = 0}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test measure-missing-file {a missing waveform fails} -body {
    measure::read_table [file join $cases no_such_wave.txt] {v(p1e)}
} -returnCodes error -match glob -result {*missing file*}

test measure-garbled-wave {a waveform with a word in it fails} -body {
    measure::read_table [file join $cases wave_garbled.txt] {v(p1e) v(p1)}
} -returnCodes error -match glob -result {*not a number*}

test measure-missing-column {a waveform without a saved signal fails} -body {
    measure::read_table [file join $cases wave_missing_column.txt] {v(p1e) v(p1)}
} -returnCodes error -match glob -result {*no column v(p1)*}

test measure-empty-codes {an empty code record fails} -body {
    measure::read_records [file join $cases codes_empty.txt] 3
} -returnCodes error -match glob -result {*is empty*}

test measure-cut-conversion {a conversion cut short fails} -setup {
    set folder [makeDirectory run_cut]
    write_run $folder {0.3 0.2 -0.3 -0.2} {1 1 0 0} {2 2}
    file copy -force [file join $cases clocks_cut.txt] [file join $folder clocks.txt]
} -body {
    measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}
} -cleanup {
    removeDirectory run_cut
} -returnCodes error -match glob -result {*holds 2 of 4 clocks*}

test measure-skipped-clock {a conversion that skips a clock fails} -setup {
    set folder [makeDirectory run_skip]
    write_run $folder {0.3 0.2 -0.3 -0.2} {1 1 0 0} {2 2}
    file copy -force [file join $cases clocks_skipped.txt] [file join $folder clocks.txt]
} -body {
    measure::from_run $folder $signals 0.9 2 {constant_emf 0.3}
} -cleanup {
    removeDirectory run_skip
} -returnCodes error -match glob -result {*clock 1 of the conversion reads as*}

cleanupTests

# ------------------------------------------------------------------------------
# Common modes at the first sample
# ------------------------------------------------------------------------------
test measure-common-modes {the mean of each pair at a time, pair by pair} -body {
    set wave [dict create time {0 1 2} a {1.0 1.2 1.4} b {0.6 0.6 0.6} c {0.5 0.5 0.5} d {0.7 0.9 1.1}]
    set levels [measure::common_modes $wave {first a b second c d} 1.5]
    list [lindex $levels 0] [format %.3f [lindex $levels 1]] [lindex $levels 2] [format %.3f [lindex $levels 3]]
} -result {first 0.950 second 0.750}

test measure-common-modes-missing {a pair whose net was not saved fails} -body {
    set folder [makeDirectory run_cm_missing]
    write_run $folder {0.4 0.4 0.4 0.4} {1 1 0 1} {2 2}
    measure::from_run $folder $signals 0.9 2 {constant_emf 0.4} {u1 v(u1p) v(u1n)}
} -returnCodes error -match glob -result "*has no column v(u1p)*"
