# ==============================================================================
# model.tcl -- model SNDR and image rejection from block runs
# ==============================================================================
set root [file normalize [pwd]]
source [file join $root scripts model_params.tcl]
source [file join $root scripts model.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $env(SIGNOFF_DIR)]

# An I/Q charge-sharing fraction of int1 may be given to study the hold drift
# (make model-share). Sign-off runs give none, and the model then shares no
# charge.
set share ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--share"} {
    set share [lindex $argv 1]
}
if {([llength $argv] && $share eq "")
        || ($share ne "" && (![string is double -strict $share] || $share <= 0))} {
    fail "usage: tclsh benches/model.tcl ?--share FRACTION?"
}

# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------
# -3 dBFS, 127 cycles in 1024 conversions: 7.75 kHz above 2 MHz in slow mode.
# The phase is that of the first I sample; the ideal loop reads its lowest
# slow-mode SNDR near 60 degrees (62.0 dB, 63.0 dB at 0 degrees).
set amplitude   [expr {0.8 * pow(10.0, -3.0 / 20.0)}]
set conversions 1024
set cycles      127
set phase       60
set seed        1

# ------------------------------------------------------------------------------
# Block runs and parameters
# ------------------------------------------------------------------------------
if {[catch {model_params::run $dir} result]} {
    fail $result
}
set params [file join $dir params.txt]

puts "model: parameters in $params"
puts "model: a1 from int1's [dict get $result a1_netlist] netlist, a2 from int2's\
    [dict get $result a2_netlist] netlist"
if {[dict get $result a1_netlist] eq "extracted"} {
    puts "model: int1's extraction holds capacitance only, so its operating point is the schematic's"
}
puts "model: noise from .noise of static phase 2, an estimate, not a transient"
foreach {key fit} [dict get $result steps] {
    puts [format "model: %-9s step %+.4f V, slew %.4g V/us, tau %.4g ns" $key \
        [dict get $fit step] [expr {1e-6 * [dict get $fit slew]}] [expr {1e9 * [dict get $fit tau]}]]
}
dict for {deck seconds} [dict get $result cpu] {
    puts [format "model: %-14s %6.1f ngspice CPU s" $deck $seconds]
}
foreach name $model_params::names {
    puts [format "param_%s = %.6g" $name [dict get $result $name]]
}
puts [format "c1_run_i = %.6g" [dict get $result c1_run_i]]
puts [format "c1_run_q = %.6g" [dict get $result c1_run_q]]
puts [format "c1_noise = %.6g" [dict get $result c1_noise]]

# ------------------------------------------------------------------------------
# Model records and their spectra
# ------------------------------------------------------------------------------
proc record {image params folder mode prefix} {
    global root amplitude conversions cycles phase seed
    set m [expr {$mode eq "fast" ? 32 : 64}]
    set rate [expr {8e6 / (2 * $m)}]
    set run [model::run $image $folder $params -mode $mode -conversions $conversions \
        -amp $amplitude -df [expr {$cycles * $rate / $conversions}] -phase $phase -seed $seed]
    set path [file join $folder record.txt]
    set fd [open $path w]
    foreach pair [dict get $run codes] {
        puts $fd [join $pair]
    }
    close $fd
    set command [list python3 [file join $root scripts spectrum.py] measure $path \
        --levels [expr {$m * ($m + 1) / 2}] --conversions $conversions --cycles $cycles]
    if {$prefix ne ""} {
        lappend command --prefix $prefix
    }
    return [exec {*}$command 2>@1]
}

if {[catch {
    set image [model::compile [file join $dir model]]
    puts "model: slow and fast records of $conversions conversions, -3 dBFS, seed $seed, no charge sharing"
    puts [record $image $params [file join $dir slow] slow ""]
    puts [record $image $params [file join $dir fast] fast fast]
    if {$share ne ""} {
        set shared [file join $dir share]
        file mkdir $shared
        file copy -force $params [file join $shared params.txt]
        set fd [open [file join $shared params.txt] a]
        puts $fd "share = $share"
        close $fd
        puts "model: slow record again with int1 I/Q charge sharing of $share at each swap"
        puts [record $image [file join $shared params.txt] $shared slow share]
    }
} message]} {
    fail $message
}
