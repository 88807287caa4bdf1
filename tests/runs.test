# ==============================================================================
# runs.test -- a bench's runs started one by one on idle cores
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts runs.tcl]

# Short waits, so that the tests take seconds
set runs::settle_ms 20
set runs::poll_ms 20
set runs::watch_ms 300
set runs::reading_ms 50

set scratch [file join [tcltest::temporaryDirectory] runs-test]
file delete -force $scratch
file mkdir $scratch

# A run that waits, writes its label into a file and ends with the code given
proc fake_run {label seconds code} {
    global scratch
    set mark [file join $scratch $label]
    return [open "|sh -c [list "sleep $seconds; echo $label > '$mark'; exit $code"]" r]
}

# A run that sends its output to a file, as the benches' ngspice runs do, so
# that the pipe carries nothing and closes as the run starts
proc quiet_run {label seconds} {
    global scratch
    set mark [file join $scratch $label]
    return [open "|sh -c [list "exec sh -c 'sleep $seconds; echo $label' > '$mark' 2>&1 < /dev/null"]" r]
}

proc marks {} {
    global scratch
    return [lsort [lmap path [glob -nocomplain -directory $scratch *] {file tail $path}]]
}

proc clear_marks {} {
    global scratch
    foreach path [glob -nocomplain -directory $scratch *] {
        file delete $path
    }
}

test runs-proc-stat {the count of runnable processes reads as a whole number of at least one} -body {
    set count [runs::runnable]
    expr {[string is integer -strict $count] && $count >= 1}
} -result 1

test runs-cores {the core count is the machine's, whatever OMP_NUM_THREADS says} -setup {
    set saved [expr {[info exists ::env(OMP_NUM_THREADS)] ? $::env(OMP_NUM_THREADS) : ""}]
} -body {
    set ::env(OMP_NUM_THREADS) 1
    expr {[runs::cores] == [exec env -u OMP_NUM_THREADS nproc]}
} -cleanup {
    if {$saved eq ""} {
        unset -nocomplain ::env(OMP_NUM_THREADS)
    } else {
        set ::env(OMP_NUM_THREADS) $saved
    }
} -result 1

test runs-ended-quiet {a run with its output in a file has not ended while it runs} -setup clear_marks -body {
    set pipe [quiet_run quiet 0.5]
    after 100
    set before [runs::ended $pipe]
    after 800
    set after [runs::ended $pipe]
    close $pipe
    list $before $after [marks]
} -result {0 1 quiet}

test runs-idle-core {the idle-core look answers yes or no} -body {
    expr {[runs::idle_core] in {0 1}}
} -result 1

# The runner's own order and ends, with every core taken as idle
rename runs::idle_core runs::machine_idle_core
proc runs::idle_core {} {
    return 1
}

test runs-all-ended {every run has ended when all returns, its pipes in the order given} -setup clear_marks -body {
    set ended [runs::all [list \
        slow [list fake_run slow 0.4 0] \
        fast [list fake_run fast 0.1 0] \
        third [list fake_run third 0.2 0]]]
    set codes [lmap {label pipe} $ended {expr {[catch {close $pipe}] ? "failed" : "ended"}}]
    list [dict keys $ended] $codes [marks]
} -result {{slow fast third} {ended ended ended} {fast slow third}}

test runs-all-one-at-a-time {with most 1 the runs follow each other} -setup {
    clear_marks
    set saved $runs::most
    set runs::most 1
} -body {
    set times {}
    set start [clock milliseconds]
    set ended [runs::all [list \
        a [list fake_run a 0.3 0] \
        b [list fake_run b 0.3 0]]]
    foreach {label pipe} $ended {
        close $pipe
    }
    expr {[clock milliseconds] - $start >= 600}
} -cleanup {
    set runs::most $saved
} -result 1

test runs-all-quiet-one-at-a-time {runs with their output in files follow each other with most 1} -setup {
    clear_marks
    set saved $runs::most
    set runs::most 1
} -body {
    set start [clock milliseconds]
    set ended [runs::all [list \
        a [list quiet_run a 0.3] \
        b [list quiet_run b 0.3]]]
    foreach {label pipe} $ended {
        close $pipe
    }
    list [expr {[clock milliseconds] - $start >= 600}] [marks]
} -cleanup {
    set runs::most $saved
} -result {1 {a b}}

test runs-all-failed-run {a run that fails is reported when its pipe is closed} -setup clear_marks -body {
    set ended [runs::all [list \
        good [list fake_run good 0.1 0] \
        bad [list fake_run bad 0.1 3]]]
    lmap {label pipe} $ended {expr {[catch {close $pipe}] ? "failed" : "ended"}}
} -result {ended failed}

test runs-all-start-error {an error in a start script ends the runs already going} -setup clear_marks -body {
    set code [catch {runs::all [list \
        long [list fake_run long 2 0] \
        broken [list error "no such deck"]]} message]
    after 2500
    list $code $message [marks]
} -result {1 {no such deck} {}}

test runs-all-odd-list {an odd list is refused} -body {
    runs::all {only}
} -returnCodes error -result {runs::all takes label and script pairs}

test runs-all-twice {a label given twice is refused} -body {
    runs::all [list a {fake_run a 0 0} a {fake_run a 0 0}]
} -returnCodes error -result {runs::all takes each label once}

rename runs::idle_core {}
rename runs::machine_idle_core runs::idle_core
file delete -force $scratch
cleanupTests
