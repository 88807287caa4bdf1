# ==============================================================================
# runs.tcl -- a bench's ngspice runs, the second and later only on idle cores
# ==============================================================================
# Sign-off counts a command bench as one job on one core and starts a job for
# every core. A bench with several runs therefore starts its first run at once
# and each further run only while a core of the machine is idle, so that it
# puts no more runs than cores on the machine while the sign-off run is full
# (each run then takes more CPU time for the same work, design notes 1.13),
# and still uses the cores that the sign-off run leaves idle towards its end.
# Which runs go side by side changes when the figures are ready, never what
# they are: every run has its own folder and its own deck.
namespace eval runs {
    # Runs of one bench at once, at most
    variable most 4
    # A started run shows in the count of runnable processes at once; the next
    # start waits this long all the same, so that two benches that saw the
    # same idle core do not both fill it again
    variable settle_ms 3000
    # Time between two looks at the runs and the machine
    variable poll_ms 1000
}

proc runs::cores {} {
    if {[catch {exec nproc} cores] || ![string is integer -strict $cores] || $cores < 1} {
        error "nproc gives no core count"
    }
    return $cores
}

# Processes that the kernel counts as runnable, this one included
proc runs::runnable {} {
    if {[catch {set text [read [set fd [open /proc/stat]]][close $fd]} message]} {
        error "no /proc/stat: $message"
    }
    if {![regexp -line {^procs_running (\d+)$} $text -> count]} {
        error "no procs_running in /proc/stat"
    }
    return $count
}

# True when a core is idle: the most of five readings, a tenth of a second
# apart, so that a run that waits on its disk for a moment does not count
# as idle. The reader itself is one of the runnable processes.
proc runs::idle_core {} {
    set cores [cores]
    set most 0
    for {set reading 0} {$reading < 5} {incr reading} {
        set most [expr {max($most, [runnable])}]
        after 100
    }
    return [expr {$most - 1 < $cores}]
}

# True once the run behind the pipe has ended. Its output goes to its log, so
# the pipe carries nothing but its end.
proc runs::ended {pipe} {
    fconfigure $pipe -blocking 0
    read $pipe
    return [eof $pipe]
}

# Runs every job of JOBS, a list of label and script pairs; each script starts
# one run and returns its pipe. The first run starts at once, and each next
# one, in the order given, while fewer than `most` runs go and a core is idle.
# Returns label and pipe pairs in the order given, each pipe blocking and
# ended, for the caller to close and judge. An error in a start script ends
# the runs already going.
proc runs::all {jobs} {
    variable most
    variable settle_ms
    variable poll_ms
    if {[llength $jobs] % 2} {
        error "runs::all takes label and script pairs"
    }
    if {[llength [lsort -unique [dict keys $jobs]]] != [llength $jobs] / 2} {
        error "runs::all takes each label once"
    }
    set waiting $jobs
    set going [dict create]
    set ended [dict create]
    if {[catch {
        while {[llength $waiting] || [dict size $going]} {
            foreach label [dict keys $going] {
                set pipe [dict get $going $label]
                if {[ended $pipe]} {
                    fconfigure $pipe -blocking 1
                    dict set ended $label $pipe
                    dict unset going $label
                }
            }
            if {[llength $waiting]
                    && ([dict size $going] == 0 || ([dict size $going] < $most && [idle_core]))} {
                lassign $waiting label script
                set waiting [lrange $waiting 2 end]
                dict set going $label [uplevel #0 $script]
                after $settle_ms
                continue
            }
            if {[dict size $going]} {
                after $poll_ms
            }
        }
    } message]} {
        foreach pipe [dict values $going] {
            catch {exec kill {*}[pid $pipe]}
            catch {close $pipe}
        }
        error $message
    }
    set result {}
    foreach {label script} $jobs {
        lappend result $label [dict get $ended $label]
    }
    return $result
}
