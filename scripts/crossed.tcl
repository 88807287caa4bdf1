# ==============================================================================
# crossed.tcl -- each block's shortest bench at the crossed corners
# ==============================================================================
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configuration signoff/crossed/crossed.toml
set benches {switch_ron comp_tie comp_weight clkgen_timing int1_loop int2_loop int1_settle}

set text [read [set fd [open $configuration]]][close $fd]
set corners [regexp -all -inline -line {^name\s*=\s*"([^"]+)"} $text]
set names {}
foreach {line name} $corners {
    lappend names $name
}
if {[llength $names] == 0} {
    puts stderr "crossed.tcl: no corner in $configuration"
    exit 1
}

set cores [expr {[llength $argv] > 0 ? [lindex $argv 0] : 4}]
set status [catch {
    exec signoff sim $configuration {*}$benches --corner [join $names ,] -j $cores \
        --out build/signoff/crossed >@stdout 2>@stderr
}]
exit $status
