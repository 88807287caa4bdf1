# ==============================================================================
# noise.tcl -- input-referred noise estimate, slow mode
# ==============================================================================
# ngspice devices are silent in transient, so every term below is an estimate
# from .noise of one phase held static.

proc fail {message} {
    puts stderr "noise: $message"
    exit 1
}

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set root [file normalize [pwd]]
set dir [file normalize $env(SIGNOFF_DIR)]

# ------------------------------------------------------------------------------
# Run one helper deck with the corner's header and cells
# ------------------------------------------------------------------------------
proc run_deck {name} {
    global env root dir
    set source [file join $root benches $name.sp]
    if {![file readable $source]} {
        fail "missing $source"
    }
    set lines [split [read [set fd [open $source]]][close $fd] \n]
    set deck [file join $dir $name.sp]
    set fd [open $deck w]
    puts $fd [lindex $lines 0]
    puts $fd ".include $env(SIGNOFF_HEADER)"
    puts $fd ".include $env(SIGNOFF_NETLIST)"
    puts $fd [join [lrange $lines 1 end] \n]
    close $fd

    set log [file join $dir $name.log]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $root
    if {$status} {
        fail "$name: ngspice failed, see $log"
    }
    set text [read [set fd [open $log]]][close $fd]
    if {[regexp -line {^.*(Error|error:|aborted|singular).*$} $text line]} {
        fail "$name: $line"
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        if {![string is double -strict $value] || [string match -nocase *n* $value] || $value <= 0} {
            fail "$name: $key reads '$value'"
        }
        dict set figures $key $value
    }
    return $figures
}

proc take {figures key} {
    if {![dict exists $figures $key]} {
        fail "no $key"
    }
    return [dict get $figures $key]
}

# ------------------------------------------------------------------------------
# Terms per channel sample, referred to the input in uV rms
# ------------------------------------------------------------------------------
# Cd equals Cs, so DAC charge noise refers to the input one to one, and
# charge noise on CI refers to it through c1 = Cd / CI as the deck measures it.
set sample [run_deck noise_sample]
set transfer [run_deck noise_transfer]
set c1 [take $transfer transfer_c1]
set sample_cs [take $sample sample_cs_uv]
set sample_cd [take $sample sample_cd_uv]
set transfer_high [expr {[take $transfer transfer_ci_high_uv] / $c1}]
set transfer_low [expr {[take $transfer transfer_ci_low_uv] / $c1}]
set white [expr {sqrt($sample_cs ** 2 + $sample_cd ** 2 + $transfer_high ** 2)}]

# ------------------------------------------------------------------------------
# Decimator averaging, slow mode
# ------------------------------------------------------------------------------
# Sample j of M enters the code with weight (M - j + 1) / N, N = M (M + 1) / 2.
# Noise below the conversion rate is common to all samples and passes whole.
set clocks 64
set weights 0.0
for {set m 1} {$m <= $clocks} {incr m} {
    set weights [expr {$weights + $m * $m}]
}
set averaging [expr {sqrt($weights) / ($clocks * ($clocks + 1) / 2.0)}]
set total [expr {sqrt(($averaging * $white) ** 2 + $transfer_low ** 2)}]

# Sampled kT/C of the Cs pair, as a check on the first term
set ktc [expr {1e6 * sqrt(2 * 1.380649e-23 * ($env(SIGNOFF_TEMP) + 273.15) / 0.5e-12)}]

puts "noise: estimate from .noise of static phases and sampled kT/C, not from a transient"
puts [format "noise_sample_cs_uv = %.4g" $sample_cs]
puts [format "noise_sample_cd_uv = %.4g" $sample_cd]
puts [format "noise_ktc_cs_uv = %.4g" $ktc]
puts [format "noise_transfer_uv = %.4g" $transfer_high]
puts [format "noise_transfer_low_uv = %.4g" $transfer_low]
puts [format "noise_per_sample_uv = %.4g" $white]
puts [format "input_noise_uv = %.4g" $total]
