# ==============================================================================
# spectrum.test -- SNDR, image rejection and worst-corner pick
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*

set spectrum_script [file join $::project scripts spectrum.py]
set records [makeDirectory spectrum_records]

# 2^30 codes per full scale keep code rounding about 180 dB below the tone, so
# the printed figures are the hand figures to the last digit.
set full_scale [expr {2 ** 30}]

# ------------------------------------------------------------------------------
# Records and runs
# ------------------------------------------------------------------------------
# Each component is {bin amplitude degrees}, the complex exponential
# amplitude e^(j (2 pi bin n / L + phase)) with I the real and Q the imaginary
# part. Bin 0 at 0 degrees is an I offset and at 90 degrees a Q offset.
proc write_record {name components {conversions 1024} {swap 0}} {
    global records full_scale
    set pi [expr {acos(-1)}]
    set path [file join $records $name]
    set fd [open $path w]
    for {set n 0} {$n < $conversions} {incr n} {
        set x_i 0.0
        set x_q 0.0
        foreach {bin amplitude degrees} $components {
            set angle [expr {2.0 * $pi * $bin * $n / $conversions + $degrees * $pi / 180.0}]
            set x_i [expr {$x_i + $amplitude * cos($angle)}]
            set x_q [expr {$x_q + $amplitude * sin($angle)}]
        }
        set code_i [expr {round(($x_i / 0.8 + 1.0) * $full_scale / 2)}]
        set code_q [expr {round(($x_q / 0.8 + 1.0) * $full_scale / 2)}]
        if {$swap} {
            puts $fd "$code_q $code_i"
        } else {
            puts $fd "$code_i $code_q"
        }
    }
    close $fd
    return $path
}

proc write_text {name text} {
    global records
    set path [file join $records $name]
    set fd [open $path w]
    puts -nonewline $fd $text
    close $fd
    return $path
}

# Exit status and the merged stdout and stderr of one call
proc run_spectrum {args} {
    global spectrum_script
    set status [catch {exec python3 $spectrum_script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc run_record {path args} {
    global full_scale
    return [run_spectrum measure $path --levels $full_scale {*}$args]
}

proc worst_of {kind text} {
    global spectrum_script
    set status [catch {exec python3 $spectrum_script worst $kind << $text 2>@1} output]
    return [list $status $output]
}

# Each printed figure against its hand value: ok within 0.05 dB, else the
# printed value
proc against {result hand} {
    lassign $result status output
    set checks [list status $status]
    dict for {name value} $hand {
        if {![regexp -line "^$name = (\\S+)\$" $output -> printed]} {
            lappend checks $name missing
        } elseif {abs($printed - $value) <= 0.05} {
            lappend checks $name ok
        } else {
            lappend checks $name $printed
        }
    }
    return $checks
}

proc has_figure {output} {
    return [regexp -line {^\S+ = } $output]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Tone 0.5 V at +127 (0.25 V^2) and image 5 mV at -127: IRR 40.00 dB. Noise:
# 1 mV at bins 10, -300 and 500, a 2 mV harmonic at 381 and a 1.5 mV I offset,
# 9.25e-6 V^2 in all, so SNDR = 10 log10(0.25 / 9.25e-6) = 44.32 dB. Counting
# the image as noise would read 38.63 dB, and leaving out DC 45.53 dB.
set mixture {
    127  0.5     30
    -127 0.005   0
    10   0.001   45
    -300 0.001   120
    500  0.001   200
    381  0.002   10
    0    0.0015  0
}

test spectrum-known {tone, image, small tones, harmonic and DC give the hand figures} -body {
    against [run_record [write_record mixture.txt $mixture]] {sndr_db 44.32 irr_db 40.00}
} -result {status 0 sndr_db ok irr_db ok}

test spectrum-prefix {a prefix goes into both figure names} -body {
    lassign [run_record [file join $records mixture.txt] --prefix fast] status output
    list $status [regexp -all -line -inline {^\S+ = } $output]
} -result {0 {{sndr_fast_db = } {irr_fast_db = }}}

# Q + jI is j times the conjugate, so the 0.5 V tone lands on -127 and the
# 5 mV image on +127: SNDR = 10 log10(25e-6 / 9.25e-6) = 4.32 dB
test spectrum-swapped {I and Q swapped put the tone on the image side} -body {
    against [run_record [write_record swapped.txt $mixture 1024 1]] {sndr_db 4.32 irr_db -40.00}
} -result {status 0 sndr_db ok irr_db ok}

# A -3 dBFS tone holds 0.64 x 10^-0.3 = 0.32076 V^2 and a 0.43 mV offset
# 1.849e-7 V^2, 62.39 dB below it on either channel. 0.86 mV reads 56.37 dB.
# The image sits 50 dB under the tone.
test spectrum-offset {a channel offset alone sets the SNDR that it leaves} -body {
    set tone [expr {0.8 * 10 ** (-3.0 / 20)}]
    set image [expr {$tone * 10 ** (-50.0 / 20)}]
    set checks {}
    foreach {name offset degrees hand} {
        offset_q.txt        0.43e-3 90 62.39
        offset_i.txt        0.43e-3 0  62.39
        offset_double.txt   0.86e-3 90 56.37
    } {
        set path [write_record $name [list 127 $tone 0 -127 $image 60 0 $offset $degrees]]
        lappend checks [against [run_record $path] [list sndr_db $hand irr_db 50.00]]
    }
    set checks
} -result [lrepeat 3 {status 0 sndr_db ok irr_db ok}]

# A tone at a quarter of the rate has exact codes. The 16-point FFT leaves
# the image bin at exactly zero, and the 1028-point one (257 is prime) at
# about 1e-34 V^2 of rounding, which must count as empty too.
test spectrum-empty-image {an image bin with no power fails} -body {
    lmap conversions {16 1028} {
        set cycles [expr {$conversions / 4}]
        set path [write_record exact_$conversions.txt [list $cycles 0.4 0] $conversions]
        lassign [run_record $path --conversions $conversions --cycles $cycles] status output
        list $status [has_figure $output] [string match "*no power at the image bin*" $output]
    }
} -result {{1 0 1} {1 0 1}}

test spectrum-empty-tone {a record without the tone fails} -body {
    set checks {}
    foreach {name components} {mid_scale.txt {} dc_only.txt {0 0.3 45}} {
        lassign [run_record [write_record $name $components]] status output
        lappend checks $status [has_figure $output] [string match "*no power at the tone bin*" $output]
    }
    set checks
} -result {1 0 1 1 0 1}

# ------------------------------------------------------------------------------
# Worst-corner pick
# ------------------------------------------------------------------------------
test spectrum-worst-min {a min-type row picks the lowest value in either order} -body {
    list [worst_of min "tt 61.20\nss_hot 58.40\n"] [worst_of min "ss_hot 58.40\ntt 61.20\n"] \
        [worst_of min "tt 0.5\nss_cold -19.3\nff_cold 17.7\n"]
} -result {{0 {ss_hot 58.40}} {0 {ss_hot 58.40}} {0 {ss_cold -19.3}}}

test spectrum-worst-max {a max-type row picks the highest value in either order} -body {
    list [worst_of max "tt 31.2\nss_hot 36.5\n"] [worst_of max "ss_hot 36.5\ntt 31.2\n"] \
        [worst_of max "tt -0.16\nss_cold -19.3\nff_cold -0.30\n"]
} -result {{0 {ss_hot 36.5}} {0 {ss_hot 36.5}} {0 {tt -0.16}}}

test spectrum-worst-tie {a tie keeps the first corner} -body {
    list [worst_of min "tt 1.0\nss_hot 1.0\n"] [worst_of max "ss_hot 1.0\ntt 1.0\n"]
} -result {{0 {tt 1.0}} {0 {ss_hot 1.0}}}

test spectrum-worst-garbled {a non-number, a short line or no values fail} -body {
    lmap text {"tt 1.0\nss_hot abc\n" "tt nan\n" "tt 1.0\nss_hot\n" "tt 1.0 2.0\n" ""} {
        lassign [worst_of min $text] status output
        list $status [string match "spectrum.py: *" $output]
    }
} -result {{1 1} {1 1} {1 1} {1 1} {1 1}}

# ------------------------------------------------------------------------------
# Missing or garbled records
# ------------------------------------------------------------------------------
test spectrum-truncated {a record shorter or longer than expected fails} -body {
    set lines [split [string trimright [read [set fd [open [file join $records mixture.txt]]]] \n] \n]
    close $fd
    set short [write_text short.txt "[join [lrange $lines 0 end-1] \n]\n"]
    set long [write_text long.txt "[join [linsert $lines end [lindex $lines 0]] \n]\n"]
    set checks {}
    foreach path [list $short $long] {
        lassign [run_record $path] status output
        lappend checks $status [has_figure $output] [regexp {holds \d+ conversions, expected 1024} $output]
    }
    set checks
} -result {1 0 1 1 0 1}

test spectrum-garbled {a line that is not two integer codes fails} -body {
    set good [expr {$full_scale / 2}]
    lmap line [list "$good abc" "$good" "$good $good $good" "$good.5 $good" "" "$good,$good"] {
        set path [write_text garbled.txt "[string repeat "$good $good\n" 511]$line\n[string repeat "$good $good\n" 512]"]
        lassign [run_record $path] status output
        list $status [has_figure $output] [string match "*line 512 is not two integer codes*" $output]
    }
} -result [lrepeat 6 {1 0 1}]

test spectrum-out-of-range {a code outside 0..N fails} -body {
    set good [expr {$full_scale / 2}]
    lmap line [list "$good [expr {$full_scale + 1}]" "-1 $good"] {
        set path [write_text range.txt "[string repeat "$good $good\n" 1023]$line\n"]
        lassign [run_record $path] status output
        list $status [has_figure $output] [string match "*line 1024: code * is outside 0..$full_scale*" $output]
    }
} -result {{1 0 1} {1 0 1}}

test spectrum-missing {a missing record or corner file fails} -body {
    lassign [run_record [file join $records absent.txt]] status output
    lassign [run_spectrum worst max [file join $records absent.txt]] worst_status worst_output
    list $status [has_figure $output] [string match "*cannot read*" $output] \
        $worst_status [string match "*cannot read*" $worst_output]
} -result {1 0 1 1 1}

removeDirectory spectrum_records
cleanupTests
