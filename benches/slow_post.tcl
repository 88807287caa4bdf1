# ==============================================================================
# slow_post.tcl -- code error of the slow-mode conversion
# ==============================================================================
set root [file normalize [pwd]]
source [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "slow_post: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set dir $env(SIGNOFF_DIR)

# The tone as the deck set it
set deck [file join $dir run.sp]
if {![file readable $deck]} {
    fail "missing $deck"
}
set text [read [set fd [open $deck]]][close $fd]
if {![regexp -line {^\.param fast=0 amp=(\S+) phase=(\S+) } $text -> amplitude phase]} {
    fail "no slow-mode tone in $deck"
}

set signals {v(xmod.p1e) v(xmod.p1) v(xmod.xsh.sample_p) v(xmod.xsh.sample_n)
    v(xmod.xsh.top_p) v(xmod.xsh.top_n)}
if {[catch {
    set result [measure::from_run $dir $signals [expr {$env(SIGNOFF_VDD) / 2.0}] 64 \
        [list measure::sine_emf $amplitude 2e6 $phase] \
        {u1 v(xmod.u1p) v(xmod.u1n) sum v(xmod.sump) v(xmod.sumn) u2 v(xmod.u2p) v(xmod.u2n)}]
} message]} {
    fail $message
}
puts [measure::describe "slow tone" $result]
puts [measure::figures [list $result]]
