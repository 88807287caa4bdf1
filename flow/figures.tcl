# ==============================================================================
# figures.tcl -- routing and slack figures from the flow's logs
# ==============================================================================
namespace eval figures {}

proc figures::read_text {path} {
    if {![file readable $path]} {
        error "figures: missing file $path"
    }
    set fd [open $path]
    set text [read $fd]
    close $fd
    return $text
}

# ------------------------------------------------------------------------------
# Detailed-router violations
# ------------------------------------------------------------------------------
# The router prints a count after each iteration, and again after every rerun
# for antenna repair, so the last count is that of the final route. A log
# without the closing message is of a run that stopped.
proc figures::route_violations {text} {
    set counts [regexp -all -inline -indices -line \
        {^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$} $text]
    if {[llength $counts] == 0} {
        error "figures: no violation count in the router's log"
    }
    set last [lindex $counts end-1]
    set ends [regexp -all -inline -indices -line \
        {^\[INFO DRT-0198\] Complete detail routing\.} $text]
    if {[llength $ends] == 0 || [lindex $ends end 0] < [lindex $last 0]} {
        error "figures: the router's log stops before its routing is complete"
    }
    set count [string range $text {*}[lindex $counts end]]
    if {![string is digit -strict $count]} {
        error "figures: violation count '$count' is not a whole number"
    }
    return [scan $count %d]
}

# ------------------------------------------------------------------------------
# Worst slack of one corner
# ------------------------------------------------------------------------------
# Path is max for setup and min for hold. OpenSTA prints INF where no path is
# constrained, which must not pass as slack.
proc figures::slack {text path} {
    set lines [regexp -all -inline -line "^worst slack $path (\\S+)\$" $text]
    if {[llength $lines] != 2} {
        error "figures: [expr {[llength $lines] / 2}] lines of $path slack, not one"
    }
    set value [lindex $lines 1]
    if {![string is double -strict $value]
            || [catch {expr {abs($value) < 1e6}} finite] || !$finite} {
        error "figures: $path slack '$value' is not a finite number"
    }
    return [expr {double($value)}]
}

proc figures::worst {values} {
    if {[llength $values] == 0} {
        error "figures: no slack to compare"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {$value < $worst} {
            set worst $value
        }
    }
    return $worst
}
