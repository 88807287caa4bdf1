# ==============================================================================
# netlist.tcl -- netlist one xschem cell into build/xschem
# ==============================================================================
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/netlist.tcl CELL"
    exit 2
}
set cell [lindex $argv 0]
set root [file dirname [file dirname [file normalize [info script]]]]
set outdir [file join $root build xschem]
file mkdir $outdir

# xschem exits 1 with no netlist when HOME has no .xschem
if {[info exists env(HOME)] && $env(HOME) ne ""} {
    file mkdir [file join $env(HOME) .xschem]
}

set netlist [file join $outdir $cell.spice]
file delete -force $netlist
set status [catch {
    exec xschem -n -s -q -x --rcfile [file join $root xschemrc] \
        -o $outdir -N $cell.spice [file join $root xschem $cell.sch] 2>@1
} log]
if {$status || ![file exists $netlist] || [file size $netlist] == 0} {
    puts stderr "netlist.tcl: xschem gave no netlist for $cell\n$log"
    exit 1
}

# leaf cells must not carry unresolved symbols
set text [read [set fd [open $netlist]]][close $fd]
if {[regexp -line {^\*\*.*(not found|missing)} $text line]} {
    puts stderr "netlist.tcl: $cell: $line"
    exit 1
}
puts "netlisted $cell"
