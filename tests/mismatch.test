# ==============================================================================
# mismatch.test -- offset and gain error post-processing
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project benches mismatch_post.tcl]

set cases [file join $::project tests cases]
set post [file join $::project benches mismatch_post.tcl]

proc run_post {folder} {
    global post
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $post 2>@1} output]
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# One table in the deck's format from per-channel offsets in mV (c1 = 0.2)
proc offset_table {offset_i offset_q} {
    set text "input_v 0.4\nreference_v 0.8\nclocks_per_channel 32\nclock channel polarity bit u1_v\n"
    set u {0.0 0.0}
    for {set clock 2} {$clock <= 11} {incr clock} {
        set channel [expr {$clock % 2}]
        set polarity [expr {($clock % 4 == 1 || $clock % 4 == 2) ? -1 : 1}]
        set bit [expr {($clock >= 4 && $clock <= 7) ? -1 : 1}]
        set drift [expr {0.2e-3 * [lindex [list $offset_i $offset_q] $channel]}]
        append text "$clock $channel $polarity $bit [lindex $u $channel]\n"
        lset u $channel [expr {[lindex $u $channel] + 0.08 * $polarity - 0.16 * $bit + $drift}]
    }
    return $text
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
test mismatch-gain {Cs 0.10 % above Cd reads as 0.10 % gain error} -body {
    lassign [run_post [file join $cases mismatch_gain]] status output
    set gain [figure $output gain_error_pct]
    list $status [expr {abs($gain - 0.10) <= 0.03}] [expr {abs([figure $output offset_mv]) < 1e-6}]
} -result {0 1 1}

test mismatch-offset {drift and reset error add with their signs} -body {
    lassign [run_post [file join $cases mismatch_offset]] status output
    # I: (-0.2 mV + 2 x 1 mV / 32) / 0.2 = -0.6875 mV, Q: 0.05 mV / 0.2 = 0.25 mV
    list $status [figure $output offset_i_mv] [figure $output offset_q_mv] \
        [figure $output offset_mv] [figure $output reset_error_i_mv] \
        [figure $output iq_offset_difference_mv]
} -result {0 -0.6875 0.25 -0.6875 1 0.9375}

test mismatch-difference {the I and Q offset difference has no sign} -body {
    set first [mismatch::figures [mismatch::parse [offset_table 0.3 -0.5]]]
    set second [mismatch::figures [mismatch::parse [offset_table -0.5 0.3]]]
    list [format %.4f [dict get $first iq_offset_difference_mv]] \
        [format %.4f [dict get $second iq_offset_difference_mv]]
} -result {0.8000 0.8000}

test mismatch-worst-q {the larger channel offset is kept with its sign} -body {
    set result [mismatch::figures [mismatch::parse [offset_table 0.3 -0.5]]]
    format %.4f [dict get $result offset_mv]
} -result -0.5000

test mismatch-worst-i {the same pick with the channels swapped} -body {
    set result [mismatch::figures [mismatch::parse [offset_table -0.5 0.3]]]
    format %.4f [dict get $result offset_mv]
} -result -0.5000

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
test mismatch-missing {no table fails} -setup {
    set folder [makeDirectory mismatch_empty]
} -body {
    lassign [run_post $folder] status output
    list $status [regexp {= } $output]
} -cleanup {
    removeDirectory mismatch_empty
} -result {1 0}

test mismatch-garbled {a row that is not numbers fails} -body {
    lassign [run_post [file join $cases mismatch_garbled]] status output
    list $status [regexp {= } $output]
} -result {1 0}

test mismatch-short {a run cut after two channel clocks fails} -body {
    lassign [run_post [file join $cases mismatch_short]] status output
    list $status [regexp {= } $output]
} -result {1 0}

test mismatch-nan {a nan read fails} -body {
    regsub -line {^7 1 1 -1 \S+$} [offset_table 0 0] {7 1 1 -1 nan} text
    mismatch::parse $text
} -returnCodes error -match glob -result {u1 is not a number*}
