# ==============================================================================
# runs.tcl -- a bench's ngspice runs, the second and later only on idle cores
# ==============================================================================
# Sign-off counts a command bench as one job on one core and starts a job for
# every core while it has jobs waiting. A bench with several runs therefore
# starts its first run at once and each further run only when cores of the
# machine have stayed idle for a while, so that it adds no run while the
# sign-off run is full (each run then takes more CPU time for the same work,
# design notes 1.13) and still uses the cores that the sign-off run leaves
# idle towards its end. Which runs go side by side changes when the figures
# are ready, never what they are: every run has its own folder and deck.
namespace eval runs {
    # Runs of one bench at once, at most
    variable most 4
    # Cores that must stay idle, and for how long, before a further run
    # starts. While sign-off has jobs waiting it fills a freed core within
    # a second, so only the end of its run leaves cores idle for ten seconds;
    # the second idle core is kept against another bench that saw the same
    # cores.
    variable idle_cores 2
    variable watch_ms 10000
    variable reading_ms 200
    # A started run shows in the count of runnable processes at once; the next
    # look waits this long all the same
    variable settle_ms 3000
    # Time between two looks at the runs and the machine
    variable poll_ms 1000
}

# Cores of the machine that this process may use. Sign-off sets
# OMP_NUM_THREADS to 1 for each of its runs, and nproc would give that.
proc runs::cores {} {
    if {[catch {exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc} cores]
            || ![string is integer -strict $cores] || $cores < 1} {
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

# True when at least idle_cores cores have had no runnable process at every
# reading over watch_ms. The reader itself is one of the runnable processes.
proc runs::idle_core {} {
    variable idle_cores
    variable watch_ms
    variable reading_ms
    set cores [cores]
    set until [expr {[clock milliseconds] + $watch_ms}]
    while 1 {
        if {[runnable] - 1 > $cores - $idle_cores} {
            return 0
        }
        if {[clock milliseconds] >= $until} {
            return 1
        }
        after $reading_ms
    }
}

# True once every process behind the pipe has ended: gone, or a zombie that
# closing the pipe reaps. The pipe's own end tells nothing, since a run that
# sends its output to a log closes the pipe as it starts.
proc runs::ended {pipe} {
    foreach id [pid $pipe] {
        if {[catch {set text [read [set fd [open /proc/$id/stat]]][close $fd]}]} {
            continue
        }
        # The state follows the command name, which is in parentheses
        set state [string index [string trimleft [string range $text [expr {[string last ")" $text] + 1}] end]] 0]
        if {$state ni {Z X}} {
            return 0
        }
    }
    return 1
}

# Runs every job of JOBS, a list of label and script pairs; each script starts
# one run and returns its pipe. The first run starts at once, and each next
# one, in the order given, while fewer than `most` runs go and cores are idle.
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
