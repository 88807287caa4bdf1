# ==============================================================================
# ideal.test -- ideal incremental modulator and code comparison
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts ideal.tcl]

proc constant {x m} {
    return [lrepeat $m $x]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test ideal-zero-fast {zero input gives mid-scale in fast mode} -body {
    dict get [ideal::convert [constant 0.0 32]] code
} -result 264

test ideal-zero-slow {zero input gives mid-scale in slow mode} -body {
    dict get [ideal::convert [constant 0.0 64]] code
} -result 1040

# One fast LSB is 3.03 mV: a doubled coefficient or reference moves these by far more
test ideal-dc-estimates {DC inputs come back within 2 LSB, with their sign} -body {
    set misses {}
    foreach x {0.3 -0.3 0.5 -0.62 0.1} {
        set code [dict get [ideal::convert [constant $x 32]] code]
        set error [expr {([ideal::estimate $code 32] - $x) / (1.6 / 528)}]
        if {abs($error) > 2.0} {
            lappend misses "$x: $code ([format %.2f $error] LSB)"
        }
    }
    set misses
} -result {}

test ideal-sign {a positive input gives a code above mid-scale} -body {
    expr {[dict get [ideal::convert [constant 0.2 32]] code] > 264 &&
          [dict get [ideal::convert [constant -0.2 32]] code] < 264}
} -result 1

# ------------------------------------------------------------------------------
# First-bit preset
# ------------------------------------------------------------------------------
test ideal-preset {the first decision is +1 whatever the input} -body {
    list [lindex [dict get [ideal::convert [constant -0.7 32]] bits] 0] \
         [lrange [dict get [ideal::convert [constant 0.0 32]] bits] 0 2]
} -result {1 {1 -1 -1}}

test ideal-preset-count {the first decision has no margin} -body {
    llength [dict get [ideal::convert [constant 0.1 32]] margins]
} -result 31

# ------------------------------------------------------------------------------
# Test tones: 0.795 FS at 2.5, 137 and 267.5 degrees keep 4.8 mV of margin
# ------------------------------------------------------------------------------
test ideal-tone-margins {every decision after the first clears 4.8 mV in both modes} -body {
    set worst 1.0
    foreach m {32 64} {
        foreach degrees {2.5 137 267.5} {
            foreach channel [ideal::split [ideal::tone_samples [expr {0.795 * 0.8}] $degrees $m]] {
                set worst [expr {min($worst, [dict get [ideal::convert $channel] min_margin])}]
            }
        }
    }
    expr {$worst >= 0.0048 && $worst < 0.0050}
} -result 1

test ideal-tie-tone {a tone at 0 degrees puts a decision on an exact tie} -body {
    lassign [ideal::split [ideal::tone_samples [expr {0.795 * 0.8}] 0 32]] i q
    dict get [ideal::convert $q] min_margin
} -result 0.0

test ideal-split-order {even samples go to I and odd ones to Q} -body {
    ideal::split {1 2 3 4 5 6}
} -result {{1 3 5} {2 4 6}}

# ------------------------------------------------------------------------------
# Code comparison
# ------------------------------------------------------------------------------
test ideal-worst-both-orders {the worst error is found in either order} -body {
    list [ideal::worst_error {100 205 300} {101 200 300}] \
         [ideal::worst_error {101 200 300} {100 205 300}] \
         [ideal::worst_error {10 20} {13 20}] [ideal::worst_error {20 13} {20 10}]
} -result {5 5 3 3}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test ideal-garbled-sample {a sample that is not a number fails} -body {
    ideal::convert {0.1 0.2 abc 0.1}
} -returnCodes error -match glob -result {*sample 3 is not a number*}

test ideal-short-record {a record with too few samples fails} -body {
    ideal::convert {0.1}
} -returnCodes error -match glob -result {*at least two samples*}

test ideal-odd-record {a conversion cut short by one sample fails} -body {
    ideal::split {0.1 0.2 0.3 0.4 0.5}
} -returnCodes error -match glob -result {*even count*}

test ideal-missing-codes {codes missing on one side fail} -body {
    ideal::worst_error {100 200} {100}
} -returnCodes error -match glob -result {*2 codes against 1*}

test ideal-garbled-code {a code that is not an integer fails} -body {
    ideal::worst_error {100 2x0} {100 200}
} -returnCodes error -match glob -result {*not an integer*}

# ------------------------------------------------------------------------------
# Residue-corrected estimate
# ------------------------------------------------------------------------------
# The estimate is the decimator's weighted mean of the samples whatever the
# code; a code one LSB off or a swapped u1 and u2 move it by far more than 1 uV.
test ideal-estimate-identity {code plus final states give the weighted mean} -body {
    set misses {}
    foreach m {32 64} {
        foreach channel [ideal::split [ideal::tone_samples [expr {0.795 * 0.8}] 153 $m]] {
            set result [ideal::convert $channel]
            set mean [ideal::weighted_mean $channel]
            set direct [dict get $result estimate]
            set fine [ideal::fine_estimate [dict get $result code] $m [lindex $channel end] \
                [lindex [dict get $result bits] end] [dict get $result u1_last] [dict get $result u2_last]]
            foreach value [list $direct $fine] {
                if {abs($value - $mean) > 1e-9} {
                    lappend misses "M $m: $value against $mean"
                }
            }
        }
    }
    set misses
} -result {}

test ideal-estimate-sensitivity {a code one LSB off or swapped states move the estimate} -body {
    set channel [lindex [ideal::split [ideal::tone_samples [expr {0.795 * 0.8}] 27 32]] 0]
    set result [ideal::convert $channel]
    set args [list 32 [lindex $channel end] [lindex [dict get $result bits] end]]
    set good [ideal::fine_estimate [dict get $result code] {*}$args \
        [dict get $result u1_last] [dict get $result u2_last]]
    set shifted [ideal::fine_estimate [expr {[dict get $result code] + 1}] {*}$args \
        [dict get $result u1_last] [dict get $result u2_last]]
    set swapped [ideal::fine_estimate [dict get $result code] {*}$args \
        [dict get $result u2_last] [dict get $result u1_last]]
    list [expr {abs($shifted - $good) > 2.9e-3}] [expr {abs($swapped - $good) > 1e-5}]
} -result {1 1}

test ideal-weighted-mean {the first sample weighs M and the last one} -body {
    ideal::weighted_mean {3.0 0.0 0.0}
} -result 1.5

test ideal-estimate-garbled {a state that is not a number fails} -body {
    ideal::fine_estimate 264 32 0.1 1 0.01 nan
} -returnCodes error -match glob -result {*u2_last is not a number*}

test ideal-estimate-bit {a bit other than +-1 fails} -body {
    ideal::fine_estimate 264 32 0.1 0 0.01 0.02
} -returnCodes error -match glob -result {*out of range*}

cleanupTests
