# ==============================================================================
# logic.tcl -- compile and run the sequencer's Icarus testbenches
# ==============================================================================
namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------
# Packages come ahead of the modules that import them.
proc logic::sources {bench} {
    variable root

    set rtl [file join $root rtl spoqi_seq.sv]
    switch -- $bench {
        logic_tb {
            return [list \
                [file join $root model spoqi_model_pkg.sv] \
                [file join $root model spoqi_model.sv] \
                [file join $root benches spoqi_ideal_pkg.sv] \
                [file join $root benches logic_tb.sv] \
                $rtl]
        }
        logic_reset_tb {
            return [list [file join $root benches logic_reset_tb.sv] $rtl]
        }
        default {
            error "logic::sources: no testbench $bench"
        }
    }
}

proc logic::compile {folder bench} {
    set sources [sources $bench]
    file mkdir $folder
    set image [file join [file normalize $folder] $bench.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "logic::compile: iverilog failed on $bench: $message"
    }
    if {![file exists $image]} {
        error "logic::compile: iverilog wrote no $image"
    }
    return $image
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# vvp exits with status 1 on $fatal, but a failed system task only prints, so
# the output is searched as well. Returns the output.
proc logic::run {image args} {
    if {![file exists $image]} {
        error "logic::run: no image $image"
    }
    if {[catch {exec vvp -n $image {*}$args 2>@1} output]} {
        error "logic::run: vvp failed on [file tail $image]: $output"
    }
    if {[regexp -line {^.*(FATAL|ERROR|[Ee]rror).*$} $output line]} {
        error "logic::run: [file tail $image] reported: $line"
    }
    return $output
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
# The output must hold exactly one line "NAME = N" with N a count. A line
# that starts with the name and reads otherwise is an error too, so a
# garbled figure never passes as a missing one.
proc logic::figure {output name} {
    set found {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {![regexp "^$name\\M" $line]} {
            continue
        }
        if {![regexp "^$name = (\\d+)\$" $line -> value]} {
            error "logic::figure: '$line' is not a count of $name"
        }
        lappend found $value
    }
    if {[llength $found] != 1} {
        error "logic::figure: [llength $found] lines of $name, expected one"
    }
    return [scan [lindex $found 0] %d]
}

# Failure lines of the logic bench, at most count of them
proc logic::failure_lines {output count} {
    set lines {}
    foreach line [split $output \n] {
        if {[string match "logic_tb: FAIL *" $line] && [llength $lines] < $count} {
            lappend lines $line
        }
    }
    return $lines
}
