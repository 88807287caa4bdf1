# ==============================================================================
# corner_deck.tcl -- a bench deck with the corner's header and cells
# ==============================================================================
namespace eval corner_deck {}

# The title line stays first; the header and netlist that sign-off gives the
# command bench follow it.
proc corner_deck::write {source deck} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set"
        }
    }
    if {![file readable $source]} {
        error "missing $source"
    }
    set lines [split [read [set fd [open $source]]][close $fd] \n]
    set fd [open $deck w]
    puts $fd [lindex $lines 0]
    puts $fd ".include $env(SIGNOFF_HEADER)"
    puts $fd ".include $env(SIGNOFF_NETLIST)"
    puts $fd [join [lrange $lines 1 end] \n]
    close $fd
    return $deck
}
