# ==============================================================================
# cosim.tcl -- compile the sequencer for ngspice's d_cosim
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
set image [file join $root build cosim spoqi_cosim]
file mkdir [file dirname $image]
if {[catch {exec iverilog -g2012 -o $image \
        [file join $root benches spoqi_cosim.sv] [file join $root rtl spoqi_seq.sv] 2>@1} message]} {
    puts stderr "cosim.tcl: $message"
    exit 1
}
puts "compiled [file tail $image]"
