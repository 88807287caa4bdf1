# ==============================================================================
# logic.tcl -- sequencer testbench and reset test in Icarus
# ==============================================================================
set root [file normalize [pwd]]
source [file join $root scripts logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set dir [file normalize $env(SIGNOFF_DIR)]
set params [file join $root benches logic_params.txt]

proc keep {path text} {
    set fd [open $path w]
    puts $fd $text
    close $fd
}

# ------------------------------------------------------------------------------
# Compile both testbenches
# ------------------------------------------------------------------------------
if {[catch {
    set bench_image [logic::compile $dir logic_tb]
    set reset_image [logic::compile $dir logic_reset_tb]
} message]} {
    fail $message
}

# ------------------------------------------------------------------------------
# Self-checking bench around the model, noise off
# ------------------------------------------------------------------------------
if {[catch {
    set output [logic::run $bench_image +params=$params +noise=0]
    keep [file join $dir logic_tb.log] $output
    set failures [logic::figure $output failures]
} message]} {
    fail $message
}
foreach line [split $output \n] {
    if {[string match "logic_tb: *" $line] && ![string match "logic_tb: FAIL *" $line]} {
        puts "logic: [string range $line 10 end]"
    }
}
foreach line [logic::failure_lines $output 20] {
    puts stderr $line
}

# ------------------------------------------------------------------------------
# Reset test in both modes
# ------------------------------------------------------------------------------
set unknown 0
foreach mode {fast slow} {
    if {[catch {
        set output [logic::run $reset_image +mode=$mode]
        keep [file join $dir logic_reset_$mode.log] $output
        incr unknown [logic::figure $output unknown_outputs]
    } message]} {
        fail $message
    }
    foreach line [split $output \n] {
        if {[string match "logic_reset_tb: *" $line]} {
            puts "logic: reset test, [string range $line 16 end]"
        }
    }
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
puts "failures = $failures"
puts "unknown_outputs = $unknown"
