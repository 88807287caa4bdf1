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
source [file join $root scripts noise.tcl]
source [file join $root scripts corner_deck.tcl]

# ------------------------------------------------------------------------------
# Run one helper deck with the corner's header and cells
# ------------------------------------------------------------------------------
proc run_deck {name} {
    global env root dir
    set deck [file join $dir $name.sp]
    if {[catch {corner_deck::write [file join $root benches $name.sp] $deck} message]} {
        fail $message
    }

    # The decks call scripts/cpu_time.tcl through $ROOT, as under a deck bench
    set env(ROOT) $root
    set log [file join $dir $name.log]
    cd $dir
    set status [catch {exec ngspice -b $deck >& $log} message]
    cd $root
    if {$status} {
        fail "$name: ngspice failed, see $log"
    }
    set text [read [set fd [open $log]]][close $fd]
    if {[catch {noise::parse $text $name} figures]} {
        fail $figures
    }
    return $figures
}

# ------------------------------------------------------------------------------
# Input-referred figure over 64 clocks per channel
# ------------------------------------------------------------------------------
set sample [run_deck noise_sample]
set transfer [run_deck noise_transfer]
if {[catch {
    set result [noise::combine $sample $transfer 64]

    # kT/C of the Cs pair, a check on the sampled term
    set ktc [noise::ktc 0.5e-12 $env(SIGNOFF_TEMP)]
} message]} {
    fail $message
}

puts "noise: estimate from .noise of static phases and sampled kT/C, not from a transient"
puts [format "noise_sample_cs_uv = %.4g" [dict get $result sample_cs]]
puts [format "noise_sample_cd_uv = %.4g" [dict get $result sample_cd]]
puts [format "noise_ktc_cs_uv = %.4g" $ktc]
puts [format "noise_transfer_uv = %.4g" [dict get $result transfer_high]]
puts [format "noise_transfer_low_uv = %.4g" [dict get $result transfer_low]]
puts [format "noise_per_sample_uv = %.4g" [dict get $result per_sample]]
puts [format "input_noise_uv = %.4g" [dict get $result total]]
