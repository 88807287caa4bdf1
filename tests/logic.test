# ==============================================================================
# logic.test -- logic bench figures and the bench's ideal modulator
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts logic.tcl]
source [file join $::project scripts ideal.tcl]

set logic_runs [makeDirectory logic_runs]

# Bench output around one figure line
proc bench_output {figure} {
    return [join [list \
        "logic_tb: 6 fast and 3 slow conversions checked, smallest ideal margin 0.524 mV" \
        "logic_tb: failing checks of controls 0, valid 0, decimator 0, ideal 0" \
        $figure] \n]
}

# ------------------------------------------------------------------------------
# Figure lines
# ------------------------------------------------------------------------------
test logic-figure {the count of a well-formed figure line is read} -body {
    list [logic::figure [bench_output "failures = 452"] failures] \
         [logic::figure "unknown_outputs = 0" unknown_outputs]
} -result {452 0}

test logic-figure-missing {output without the figure line fails} -body {
    logic::figure [bench_output "logic_tb: no figure"] failures
} -returnCodes error -result {logic::figure: 0 lines of failures, expected one}

test logic-figure-cut {empty output fails} -body {
    logic::figure "" unknown_outputs
} -returnCodes error -match glob -result {*0 lines of unknown_outputs*}

test logic-figure-garbled {a figure line that is not a count fails} -body {
    set passed {}
    foreach line {"failures = x" "failures = 2.5" "failures = -1" "failures =" \
                  "failures 4" "failures = 3 more" "failures = 0x10"} {
        if {![catch {logic::figure [bench_output $line] failures}]} {
            lappend passed $line
        }
    }
    set passed
} -result {}

test logic-figure-twice {two figure lines of one name fail} -body {
    logic::figure [bench_output "failures = 0\nfailures = 3"] failures
} -returnCodes error -result {logic::figure: 2 lines of failures, expected one}

test logic-figure-other-name {a longer name is not the figure} -body {
    logic::figure "failures_listed = 5" failures
} -returnCodes error -result {logic::figure: 0 lines of failures, expected one}

# ------------------------------------------------------------------------------
# Runs that cannot give a figure
# ------------------------------------------------------------------------------
test logic-run-no-image {a missing image fails} -body {
    logic::run [file join $logic_runs absent.vvp]
} -returnCodes error -match glob -result {logic::run: no image*}

test logic-run-fatal {a testbench that stops on \$fatal fails} -body {
    logic::run [logic::compile $logic_runs logic_reset_tb]
} -returnCodes error -match glob -result {*+mode= must be slow or fast*}

test logic-unknown-bench {an unknown testbench is not compiled} -body {
    logic::compile $logic_runs logic_flow_tb
} -returnCodes error -result {logic::sources: no testbench logic_flow_tb}

# ------------------------------------------------------------------------------
# The bench's ideal modulator against ideal::convert
# ------------------------------------------------------------------------------
# Held samples of the test tones, 0.795 FS at 27, 153 and 297 degrees
proc ideal_pkg_codes {m} {
    global logic_runs
    set samples {}
    foreach degrees {27 153 297} {
        lappend samples {*}[ideal::tone_samples [expr {0.795 * 0.8}] $degrees $m]
    }
    set path [file join $logic_runs tones_$m.txt]
    set fd [open $path w]
    puts $fd [join $samples \n]
    close $fd

    set image [file join $logic_runs ideal_codes.vvp]
    exec iverilog -g2012 -o $image [file join $::project benches spoqi_ideal_pkg.sv] \
        [file join $::project tests cases ideal_codes.sv]
    set codes {}
    foreach line [split [exec vvp -n $image +samples=$path +m=$m] \n] {
        if {[llength $line] == 3} {
            lappend codes [lrange $line 0 1]
        }
    }

    set reference {}
    for {set start 0} {$start < [llength $samples]} {incr start [expr {2 * $m}]} {
        lassign [ideal::split [lrange $samples $start [expr {$start + 2 * $m - 1}]]] i q
        lappend reference [list [dict get [ideal::convert $i] code] [dict get [ideal::convert $q] code]]
    }
    return [list $codes $reference]
}

test logic-ideal-fast {the bench's ideal modulator gives the test tones' codes, fast mode} -body {
    lassign [ideal_pkg_codes 32] codes reference
    list $codes [expr {$codes eq $reference}]
} -result {{{450 359} {78 359} {359 78}} 1}

test logic-ideal-slow {the bench's ideal modulator agrees with ideal::convert, slow mode} -body {
    lassign [ideal_pkg_codes 64] codes reference
    list $codes [expr {$codes eq $reference}]
} -result {{{1776 1415} {304 1415} {1415 304}} 1}

cleanupTests
