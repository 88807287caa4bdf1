# ==============================================================================
# tone_scan.test -- decision margins of test tones under held-sample errors
# ==============================================================================
source [file join $::project scripts tone_scan.tcl]

test tone_scan-1 "exact samples of 0.795 FS at 27 deg keep 19.9 mV" -body {
    format %.2f [expr {1e3 * [tone_scan::margin 0.636 27 32 0.0 0]}]
} -result 19.86

test tone_scan-2 "1.5 mV of held-sample error leaves that tone 3.3 mV" -body {
    format %.2f [expr {1e3 * [tone_scan::margin 0.636 27 32 0.0015]}]
} -result 3.27

test tone_scan-3 "the former 137 deg tone keeps almost nothing" -body {
    expr {[tone_scan::margin 0.636 137 32 0.0015] < 0.5e-3}
} -result 1

test tone_scan-4 "an input on a tie reads zero margin" -body {
    tone_scan::margin 0.4 0 32 0.0 0
} -result 0.0

test tone_scan-5 "a garbled clock count fails" -body {
    tone_scan::margin 0.636 27 x32 0.0015
} -returnCodes error -match glob -result "*clocks per channel*"

test tone_scan-6 "the scan puts the best tone first, whatever the order" -body {
    set rows [tone_scan::scan 32 0.0015 {0.74 0.795} 3]
    list [lindex $rows 0 0] [format %.2f [expr {1e3 * [lindex $rows 0 2]}]]
} -result {0.795 3.27}
