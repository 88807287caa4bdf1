# ==============================================================================
# mismatch_post.tcl -- offset and gain error from the charge per clock
# ==============================================================================
namespace eval mismatch {}

# ------------------------------------------------------------------------------
# Table written by the deck
# ------------------------------------------------------------------------------
# string is double lets nan and inf through, so letters are refused too
proc mismatch::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$what is not a number: '$text'"
    }
    return [expr {double($text)}]
}

proc mismatch::parse {text} {
    set table [dict create rows {}]
    set header 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {!$header} {
            if {[lindex $fields 0] eq "clock"} {
                if {$fields ne {clock channel polarity bit u1_v}} {
                    error "unexpected columns: $line"
                }
                set header 1
                continue
            }
            if {[llength $fields] != 2} {
                error "garbled setting: $line"
            }
            lassign $fields key value
            dict set table $key [number $value $key]
            continue
        }
        if {[llength $fields] != 5} {
            error "garbled row: $line"
        }
        lassign $fields clock channel polarity bit u1
        foreach name {clock channel polarity bit u1} {
            set $name [number [set $name] $name]
        }
        if {$channel ni {0.0 1.0} || abs($polarity) != 1.0 || abs($bit) != 1.0} {
            error "row out of range: $line"
        }
        dict lappend table rows [list [expr {int($clock)}] [expr {int($channel)}] $polarity $bit $u1]
    }
    foreach key {input_v reference_v clocks_per_channel} {
        if {![dict exists $table $key]} {
            error "missing $key"
        }
    }
    if {[dict get $table input_v] == 0.0 || [dict get $table reference_v] <= 0.0
            || [dict get $table clocks_per_channel] < 1} {
        error "input, reference or clocks per channel out of range"
    }
    return $table
}

proc mismatch::read_table {path} {
    if {![file readable $path]} {
        error "missing $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return [parse $text]
}

# ------------------------------------------------------------------------------
# Least-squares fit of one channel
# ------------------------------------------------------------------------------
# Each step is du = A polarity - B bit + o, with A = c1 x from Cs, B = c1 Vr
# from Cd and o the drift per channel clock.
proc mismatch::solve3 {m v} {
    set det [det3 $m]
    if {abs($det) < 1e-12} {
        error "polarity and bit patterns do not separate input, DAC and drift"
    }
    set result {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $m value $v {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend result [expr {[det3 $replaced] / $det}]
    }
    return $result
}

proc mismatch::det3 {m} {
    lassign $m r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

proc mismatch::fit_channel {rows} {
    set rows [lsort -integer -index 0 $rows]
    if {[llength $rows] < 4} {
        error "a channel needs at least three integrating clocks, found [expr {[llength $rows] - 1}]"
    }
    set normal {{0 0 0} {0 0 0} {0 0 0}}
    set rhs {0 0 0}
    foreach now [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign $now clock channel polarity bit u1
        set step [expr {[lindex $next 4] - $u1}]
        set basis [list $polarity [expr {-$bit}] 1.0]
        foreach i {0 1 2} {
            lset rhs $i [expr {[lindex $rhs $i] + [lindex $basis $i] * $step}]
            foreach j {0 1 2} {
                lset normal $i $j [expr {[lindex $normal $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
        }
    }
    lassign [solve3 $normal $rhs] input_step dac_step drift
    return [dict create input_step $input_step dac_step $dac_step drift $drift \
        reset_error [lindex $rows 0 4]]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The reset error e moves a code by 2 e / (M c1), where M is the clocks per
# channel, so it is added to the drift in input terms.
proc mismatch::figures {table} {
    set input [dict get $table input_v]
    set reference [dict get $table reference_v]
    set clocks [dict get $table clocks_per_channel]
    set result [dict create]
    foreach channel {0 1} name {i q} {
        set rows [lsearch -all -inline -index 1 -integer [dict get $table rows] $channel]
        set fit [fit_channel $rows]
        set c1 [expr {[dict get $fit input_step] / $input}]
        set dac_c1 [expr {[dict get $fit dac_step] / $reference}]
        if {abs($c1) < 1e-6 || abs($dac_c1) < 1e-6} {
            error "channel $name shows no input or DAC charge"
        }
        set error [dict get $fit reset_error]
        set offset [expr {([dict get $fit drift] + 2.0 * $error / $clocks) / $c1}]
        dict set result offset_${name}_mv [expr {1e3 * $offset}]
        dict set result gain_${name} [expr {$c1 / $dac_c1}]
        dict set result reset_error_${name}_mv [expr {1e3 * $error}]
    }
    set offset_i [dict get $result offset_i_mv]
    set offset_q [dict get $result offset_q_mv]
    dict set result offset_mv [expr {abs($offset_q) > abs($offset_i) ? $offset_q : $offset_i}]
    dict set result iq_offset_difference_mv [expr {abs($offset_q - $offset_i)}]
    set gain [expr {([dict get $result gain_i] + [dict get $result gain_q]) / 2.0}]
    dict set result gain_error_pct [expr {100.0 * ($gain - 1.0)}]
    return $result
}

# ------------------------------------------------------------------------------
# Run as the bench's post step
# ------------------------------------------------------------------------------
proc mismatch::main {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set result [figures [read_table [file join $env(SIGNOFF_DIR) mismatch.txt]]]
    foreach name {offset_mv gain_error_pct offset_i_mv offset_q_mv iq_offset_difference_mv
            reset_error_i_mv reset_error_q_mv} {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main} message]} {
        puts stderr "mismatch_post: $message"
        exit 1
    }
}
