# ==============================================================================
# measure.tcl -- held samples, codes and errors of a modulator transient
# ==============================================================================
source [file join [file dirname [info script]] ideal.tcl]

namespace eval measure {
    variable lsb_fast [expr {1.6 / 528}]
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
proc measure::lines {path} {
    if {![file readable $path]} {
        error "measure: missing file $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    set rows {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    return $rows
}

proc measure::numbers {row width path} {
    if {[llength $row] != $width} {
        error "measure: $path: expected $width fields, got '[join $row]'"
    }
    foreach value $row {
        if {![string is double -strict $value]} {
            error "measure: $path: not a number in '[join $row]'"
        }
    }
    return $row
}

# ngspice wrdata with wr_singlescale and wr_vecnames: one time column, named
proc measure::read_table {path names} {
    set rows [lines $path]
    if {[llength $rows] < 3} {
        error "measure: $path holds no waveform"
    }
    set header [lindex $rows 0]
    set table [dict create]
    set columns {}
    foreach name [concat time $names] {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "measure: $path has no column $name"
        }
        lappend columns $index
        dict set table $name {}
    }
    set width [llength $header]
    foreach row [lrange $rows 1 end] {
        numbers $row $width $path
        foreach name [concat time $names] index $columns {
            dict lappend table $name [lindex $row $index]
        }
    }
    return $table
}

# Sequencer records: clocks.txt {t pre n}, bits.txt {t pre n bit}, codes.txt {t i q}
proc measure::read_records {path width} {
    set records {}
    foreach row [lines $path] {
        lappend records [numbers $row $width $path]
    }
    if {[llength $records] == 0} {
        error "measure: $path is empty"
    }
    return $records
}

# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
proc measure::crossings {times values level edge} {
    set found {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set up [expr {$v0 < $level && $v >= $level}]
        set down [expr {$v0 > $level && $v <= $level}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
        }
        set t0 $t
        set v0 $v
    }
    return $found
}

# Linear interpolation; times ascend
proc measure::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times $high]} {
        error "measure: time $t lies outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set ta [lindex $times $low]
    set tb [lindex $times $high]
    set va [lindex $values $low]
    set vb [lindex $values $high]
    if {$tb == $ta} {
        return $va
    }
    return [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}]
}

proc measure::first_after {times after before} {
    foreach t $times {
        if {$t >= $after && $t <= $before} {
            return $t
        }
    }
    return ""
}

# ------------------------------------------------------------------------------
# One conversion: held samples, bits and codes
# ------------------------------------------------------------------------------
# The sample of clock n is the differential voltage across both Cs when p1e
# falls. The top plates then float and hold the charge that phase 2 transfers.
# Read at p1's fall instead, the sample would carry the input's slope through
# the top plates' parasitic capacitance (design notes, 6.2). Times in the
# waveform are seconds and in the sequencer records nanoseconds.
proc measure::conversion {wave plates level m clocks bits codes} {
    lassign $plates sp sn tp tn
    set times [dict get $wave time]
    set p1e_falls [crossings $times [dict get $wave p1e] $level fall]
    set p1_falls [crossings $times [dict get $wave p1] $level fall]

    set start -1
    set index 0
    foreach record $clocks {
        lassign $record t pre n
        if {!$pre && $n == 0} {
            set start $index
            break
        }
        incr index
    }
    if {$start < 0} {
        error "measure: no conversion starts in the record"
    }
    set run [lrange $clocks $start [expr {$start + 2 * $m - 1}]]
    if {[llength $run] != 2 * $m} {
        error "measure: the conversion holds [llength $run] of [expr {2 * $m}] clocks"
    }

    set samples {}
    set instants {}
    set expected 0
    foreach record $run {
        lassign $record t pre n
        if {$pre || $n != $expected} {
            error "measure: clock $expected of the conversion reads as pre=$pre n=$n"
        }
        set middle [expr {$t * 1e-9}]
        set opened [first_after $p1e_falls [expr {$middle - 10e-9}] [expr {$middle + 20e-9}]]
        if {$opened eq ""} {
            error "measure: no p1e edge near clock $n at [format %.1f $t] ns"
        }
        if {[first_after $p1_falls $opened [expr {$opened + 20e-9}]] eq ""} {
            error "measure: no p1 edge after p1e in clock $n"
        }
        set value 0.0
        foreach {plate sign} [list $sp 1 $tp -1 $sn -1 $tn 1] {
            set value [expr {$value + $sign * [value_at $times [dict get $wave $plate] $opened]}]
        }
        lappend samples $value
        lappend instants $opened
        incr expected
    }

    set last [lindex $run end 0]
    set found {}
    foreach record $codes {
        if {[lindex $record 0] > $last} {
            set found [lrange $record 1 2]
            break
        }
    }
    if {$found eq ""} {
        error "measure: no code follows the conversion"
    }

    set decided [dict create]
    set first [lindex $run 0 0]
    foreach record $bits {
        lassign $record t pre n bit
        if {$t > $first && $t <= $last + 125.0 && !$pre} {
            dict set decided $n $bit
        }
    }
    set bitlist {}
    for {set n 0} {$n < 2 * $m} {incr n} {
        if {![dict exists $decided $n]} {
            error "measure: no bit sampled for clock $n"
        }
        lappend bitlist [dict get $decided $n]
    }

    return [dict create samples $samples instants $instants codes $found bits $bitlist]
}

# Code of each channel from the sampled bits, as the decimator should form it
proc measure::decimate {bitlist} {
    set result {}
    foreach channel [ideal::split $bitlist] {
        set sum1 0
        set code 0
        foreach bit $channel {
            incr sum1 $bit
            incr code $sum1
        }
        lappend result $code
    }
    return $result
}

# Polarity that the sample-and-hold gives clock n: +, -, -, +
proc measure::polarity {n} {
    return [expr {($n % 4 == 1 || $n % 4 == 2) ? -1 : 1}]
}

# ------------------------------------------------------------------------------
# Figures of one conversion against the ideal modulator
# ------------------------------------------------------------------------------
# emf is a command prefix that returns the source EMF (V differential) at time t.
proc measure::judge {conversion emf} {
    set samples [dict get $conversion samples]
    set ideal_codes {}
    set margins {}
    set firsts {}
    foreach channel [ideal::split $samples] {
        set result [ideal::convert $channel]
        lappend ideal_codes [dict get $result code]
        lappend margins [dict get $result min_margin]
    }
    set emf_samples {}
    set sample_error 0.0
    set n 0
    foreach value $samples t [dict get $conversion instants] {
        set expected [expr {[polarity $n] * [{*}$emf $t]}]
        lappend emf_samples $expected
        set sample_error [expr {max($sample_error, abs($value - $expected))}]
        incr n
    }
    set emf_codes {}
    foreach channel [ideal::split $emf_samples] {
        lappend emf_codes [dict get [ideal::convert $channel] code]
    }
    set codes [dict get $conversion codes]
    set bitlist [dict get $conversion bits]
    return [dict create \
        codes $codes ideal_codes $ideal_codes emf_codes $emf_codes \
        code_error [ideal::worst_error $codes $ideal_codes] \
        emf_code_error [ideal::worst_error $codes $emf_codes] \
        decimator_mismatch [expr {$codes ne [decimate $bitlist]}] \
        first_bits [lrange $bitlist 0 1] \
        first_misses [expr {2 - [lindex $bitlist 0] - [lindex $bitlist 1]}] \
        sample_error $sample_error \
        min_margin [tcl::mathfunc::min {*}$margins]]
}

# ------------------------------------------------------------------------------
# Everything one transient left in its folder
# ------------------------------------------------------------------------------
# signals: ngspice names of p1e, p1 and the four Cs plates, as saved. pairs:
# label, positive and negative net of each common mode read at the first
# sample of the conversion.
proc measure::from_run {folder signals level m emf {pairs {}}} {
    set names $signals
    foreach {label positive negative} $pairs {
        lappend names $positive $negative
    }
    set wave [read_table [file join $folder wave.txt] $names]
    lassign $signals p1e p1
    dict set wave p1e [dict get $wave $p1e]
    dict set wave p1 [dict get $wave $p1]
    set conversion [conversion $wave [lrange $signals 2 5] $level $m \
        [read_records [file join $folder clocks.txt] 3] \
        [read_records [file join $folder bits.txt] 4] \
        [read_records [file join $folder codes.txt] 3]]
    set result [judge $conversion $emf]
    dict set result common_modes [common_modes $wave $pairs [lindex [dict get $conversion instants] 0]]
    dict set result samples [dict get $conversion samples]
    dict set result bits [dict get $conversion bits]
    set labels {}
    foreach {label positive negative} $pairs {
        lappend labels $label
    }
    if {"u1" in $labels && "u2" in $labels} {
        dict set result states [states $wave $pairs [dict get $conversion instants]]
    }
    return $result
}

# Differential u1 and u2 at each decision (p1e's fall), as the comparator sees them
proc measure::states {wave pairs instants} {
    set times [dict get $wave time]
    set found {}
    foreach t $instants {
        set pair [dict create]
        foreach {label positive negative} $pairs {
            if {$label in {u1 u2}} {
                dict set pair $label [expr {[value_at $times [dict get $wave $positive] $t] \
                    - [value_at $times [dict get $wave $negative] $t]}]
            }
        }
        lappend found [list [dict get $pair u1] [dict get $pair u2]]
    }
    return $found
}

# Mean of each pair of nets at time t
proc measure::common_modes {wave pairs t} {
    set levels {}
    set times [dict get $wave time]
    foreach {label positive negative} $pairs {
        set mean [expr {([value_at $times [dict get $wave $positive] $t] \
            + [value_at $times [dict get $wave $negative] $t]) / 2.0}]
        lappend levels $label $mean
    }
    return $levels
}

proc measure::describe {label result} {
    set text [format "%s: codes %s, ideal %s, from EMF %s, first bits %s, margin %.1f mV, sample error %.2f mV" \
        $label [dict get $result codes] [dict get $result ideal_codes] [dict get $result emf_codes] \
        [dict get $result first_bits] [expr {1e3 * [dict get $result min_margin]}] \
        [expr {1e3 * [dict get $result sample_error]}]]
    if {[dict exists $result common_modes] && [llength [dict get $result common_modes]]} {
        set levels {}
        foreach {name value} [dict get $result common_modes] {
            lappend levels [format "%s %.3f V" $name $value]
        }
        append text ", at the first sample [join $levels {, }]"
    }
    return $text
}

# Worst of several results, printed as the bench's figures
proc measure::figures {results} {
    set worst [dict create code_error 0 emf_code_error 0 sample_error 0.0 \
        decimator_mismatch 0 first_misses 0 min_margin 1.0]
    foreach result $results {
        foreach key {code_error emf_code_error sample_error decimator_mismatch first_misses} {
            dict set worst $key [expr {max([dict get $worst $key], [dict get $result $key])}]
        }
        dict set worst min_margin [expr {min([dict get $worst min_margin], [dict get $result min_margin])}]
    }
    return [join [list \
        "code_error_lsb = [dict get $worst code_error]" \
        "emf_code_error_lsb = [dict get $worst emf_code_error]" \
        [format "sample_error_mv = %.3f" [expr {1e3 * [dict get $worst sample_error]}]] \
        [format "min_margin_mv = %.2f" [expr {1e3 * [dict get $worst min_margin]}]] \
        "decimator_mismatch = [dict get $worst decimator_mismatch]" \
        "first_bit_misses = [dict get $worst first_misses]"] \n]
}

# Source EMF of a tone whose sine phase at t = 0 is given in degrees
proc measure::sine_emf {amplitude frequency degrees t} {
    set pi [expr {acos(-1)}]
    return [expr {$amplitude * sin(2.0 * $pi * $frequency * $t + $degrees * $pi / 180.0)}]
}
