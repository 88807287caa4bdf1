# ==============================================================================
# tone_scan.tcl -- test tones whose decisions stay clear of a tie
# ==============================================================================
source [file join [file dirname [info script]] ideal.tcl]

namespace eval tone_scan {}

# ------------------------------------------------------------------------------
# Smallest decision margin of a tone when its held samples move
# ------------------------------------------------------------------------------
# The held samples differ from the exact I and Q by a few millivolts: an offset
# per channel, a part that follows the swap polarity, and a part that varies
# from sample to sample. Each is tried at +-spread, the last with seeded draws.
proc tone_scan::margin {amplitude degrees m spread {draws 20}} {
    if {![string is integer -strict $m] || $m < 2} {
        error "tone_scan::margin: clocks per channel must be an integer of at least 2, got '$m'"
    }
    foreach {name value} [list amplitude $amplitude degrees $degrees spread $spread] {
        if {![string is double -strict $value]} {
            error "tone_scan::margin: $name is not a number: '$value'"
        }
    }
    lassign [ideal::split [ideal::tone_samples $amplitude $degrees $m]] exact_i exact_q

    set cases {}
    foreach a [list 0.0 $spread -$spread] {
        foreach b [list 0.0 $spread -$spread] {
            lappend cases [list offset $a $b] [list swap $a $b]
        }
    }
    for {set seed 1} {$seed <= $draws} {incr seed} {
        lappend cases [list draw $seed $spread]
    }

    set worst Inf
    foreach case $cases {
        lassign $case kind a b
        if {$kind eq "draw"} {
            expr {srand($a)}
        }
        set samples_i {}
        set samples_q {}
        for {set k 0} {$k < $m} {incr k} {
            # I sits on clocks with polarity +, -, Q on clocks with -, +
            set sign [expr {$k % 2 ? -1 : 1}]
            switch $kind {
                offset {
                    set error_i $a
                    set error_q $b
                }
                swap {
                    set error_i [expr {$sign * $a}]
                    set error_q [expr {-$sign * $b}]
                }
                draw {
                    set error_i [expr {(2.0 * rand() - 1.0) * $b}]
                    set error_q [expr {(2.0 * rand() - 1.0) * $b}]
                }
            }
            lappend samples_i [expr {[lindex $exact_i $k] + $error_i}]
            lappend samples_q [expr {[lindex $exact_q $k] + $error_q}]
        }
        foreach samples [list $samples_i $samples_q] {
            set worst [expr {min($worst, [dict get [ideal::convert $samples] min_margin])}]
        }
    }
    return $worst
}

# ------------------------------------------------------------------------------
# Scan of amplitudes and whole degrees, best first
# ------------------------------------------------------------------------------
proc tone_scan::scan {m spread fractions {count 12}} {
    set found {}
    foreach fraction $fractions {
        set amplitude [expr {$fraction * $ideal::vref}]
        for {set degrees 0} {$degrees < 360} {incr degrees} {
            lappend found [list $fraction $degrees [margin $amplitude $degrees $m $spread]]
        }
    }
    return [lrange [lsort -real -decreasing -index 2 $found] 0 [expr {$count - 1}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/tone_scan.tcl CLOCKS_PER_CHANNEL SPREAD_MV"
        exit 2
    }
    lassign $argv m spread_mv
    foreach row [tone_scan::scan $m [expr {$spread_mv * 1e-3}] {0.70 0.72 0.74 0.76 0.78 0.795}] {
        lassign $row fraction degrees margin
        puts [format "%.3f FS %3d deg: %.2f mV" $fraction $degrees [expr {1e3 * $margin}]]
    }
}
