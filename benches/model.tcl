# ==============================================================================
# model.tcl -- modulator model parameters at one corner
# ==============================================================================
set root [file normalize [pwd]]
source [file join $root scripts model_params.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}

# ------------------------------------------------------------------------------
# Block runs and parameters
# ------------------------------------------------------------------------------
if {[catch {model_params::run $env(SIGNOFF_DIR)} result]} {
    fail $result
}

puts "model: parameters in [file join $env(SIGNOFF_DIR) params.txt]"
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

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
foreach name $model_params::names {
    puts [format "param_%s = %.6g" $name [dict get $result $name]]
}
puts [format "c1_run_i = %.6g" [dict get $result c1_run_i]]
puts [format "c1_run_q = %.6g" [dict get $result c1_run_q]]
puts [format "c1_noise = %.6g" [dict get $result c1_noise]]
