# ==============================================================================
# ideal.tcl -- ideal incremental modulator and code comparison
# ==============================================================================
namespace eval ideal {
    variable c1 0.2
    variable c2 0.25
    variable vref 0.8
}

# ------------------------------------------------------------------------------
# One channel: M samples in, code and decision margins out
# ------------------------------------------------------------------------------
# The first decision is preset to +1, as the comparator's SR latch is. Each
# later decision is the sign of u1 + 2 u2 taken before that clock's update.
proc ideal::convert {samples} {
    variable c1
    variable c2
    variable vref

    set count [llength $samples]
    if {$count < 2} {
        error "ideal::convert: needs at least two samples, got $count"
    }
    set u1 0.0
    set u2 0.0
    set sum1 0
    set code 0
    set bits {}
    set margins {}
    set k 0
    foreach x $samples {
        if {![string is double -strict $x]} {
            error "ideal::convert: sample [expr {$k + 1}] is not a number: '$x'"
        }
        set u1_seen $u1
        set u2_seen $u2
        set y [expr {$u1 + 2.0 * $u2}]
        if {$k == 0} {
            set v 1
        } else {
            set v [expr {$y > 0.0 ? 1 : -1}]
            lappend margins [expr {abs($y)}]
        }
        lappend bits $v
        set b [expr {($v + 1) / 2}]
        incr sum1 $b
        incr code $sum1
        set u2 [expr {$u2 + $c2 * $u1}]
        set u1 [expr {$u1 + $c1 * ($x - $vref * $v)}]
        incr k
    }
    set levels [levels $count]
    set estimate [expr {$vref * (2.0 * $code / $levels - 1.0) + ($u1 + $u2 / $c2) / ($c1 * $levels)}]
    return [dict create code $code bits $bits margins $margins \
        min_margin [tcl::mathfunc::min {*}$margins] \
        u1_last $u1_seen u2_last $u2_seen estimate $estimate]
}

# ------------------------------------------------------------------------------
# Residue-corrected estimate of one channel
# ------------------------------------------------------------------------------
# The code plus the final states gives the decimator's weighted mean of the
# samples exactly: sum_k sum_j<=k (x_j - Vr v_j) = (u1[M] + u2[M] / c2) / c1.
# The reset replaces the last integration, so u1[M] and u2[M] are formed here
# from the states seen at the last decision, the last sample and its bit.
proc ideal::fine_estimate {code m x_last v_last u1_last u2_last {c1 ""} {c2 ""}} {
    variable vref
    if {$c1 eq ""} {
        set c1 $ideal::c1
    }
    if {$c2 eq ""} {
        set c2 $ideal::c2
    }
    foreach name {code m x_last v_last u1_last u2_last c1 c2} {
        set value [set $name]
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "ideal::fine_estimate: $name is not a number: '$value'"
        }
    }
    if {abs($v_last) != 1 || $c1 <= 0 || $c2 <= 0 || $m < 2} {
        error "ideal::fine_estimate: bit $v_last, c1 $c1, c2 $c2 or M $m out of range"
    }
    set levels [levels $m]
    set u1 [expr {$u1_last + $c1 * ($x_last - $vref * $v_last)}]
    set u2 [expr {$u2_last + $c2 * $u1_last}]
    return [expr {$vref * (2.0 * $code / $levels - 1.0) + ($u1 + $u2 / $c2) / ($c1 * $levels)}]
}

# Decimator's weighted mean of a channel's samples: sample j of M counts M - j + 1 times
proc ideal::weighted_mean {samples} {
    set count [llength $samples]
    set sum 0.0
    set weight $count
    foreach x $samples {
        set sum [expr {$sum + $weight * $x}]
        incr weight -1
    }
    return [expr {$sum / [levels $count]}]
}

# Full-scale code count and the input that a code stands for
proc ideal::levels {m} {
    return [expr {$m * ($m + 1) / 2}]
}

proc ideal::estimate {code m} {
    variable vref
    return [expr {$vref * (2.0 * $code / [levels $m] - 1.0)}]
}

# ------------------------------------------------------------------------------
# Split one conversion's 2M samples into I (even clocks) and Q (odd clocks)
# ------------------------------------------------------------------------------
proc ideal::split {samples} {
    set count [llength $samples]
    if {$count < 4 || $count % 2} {
        error "ideal::split: a conversion has an even count of samples, got $count"
    }
    set i {}
    set q {}
    foreach {a b} $samples {
        lappend i $a
        lappend q $b
    }
    return [list $i $q]
}

# Samples that the swap pattern +, -, -, + makes of a constant I and Q
proc ideal::tone_samples {amplitude degrees m} {
    set phase [expr {$degrees * acos(-1) / 180.0}]
    set i [expr {$amplitude * cos($phase)}]
    set q [expr {$amplitude * sin($phase)}]
    set samples {}
    for {set k 0} {$k < $m} {incr k} {
        lappend samples $i $q
    }
    return $samples
}

# ------------------------------------------------------------------------------
# Worst code difference, in LSB, of two {code_i code_q} lists
# ------------------------------------------------------------------------------
proc ideal::worst_error {measured reference} {
    if {[llength $measured] != [llength $reference] || [llength $measured] == 0} {
        error "ideal::worst_error: [llength $measured] codes against [llength $reference]"
    }
    set worst 0
    foreach a $measured b $reference {
        foreach value [list $a $b] {
            if {![string is integer -strict $value]} {
                error "ideal::worst_error: code '$value' is not an integer"
            }
        }
        set worst [expr {max($worst, abs($a - $b))}]
    }
    return $worst
}
