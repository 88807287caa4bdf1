# ==============================================================================
# signoff.tcl -- run every sign-off configuration, CPU time and open items
# ==============================================================================
package require json

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set configurations {}
foreach path [lsort [glob -nocomplain -directory signoff *.toml]] {
    if {![string match *.limits.toml $path]} {
        lappend configurations $path
    }
}
if {[llength $configurations] == 0} {
    puts stderr "signoff.tcl: no configuration in signoff/"
    exit 1
}
if {![file executable /usr/bin/time]} {
    puts stderr "signoff.tcl: /usr/bin/time is missing, so no CPU time can be taken"
    exit 1
}

# ------------------------------------------------------------------------------
# CPU seconds of every ngspice run below a folder, by bench
# ------------------------------------------------------------------------------
# Each deck leaves ngspice_cpu.txt in its run folder. The bench is the folder
# below spec/, and runs inside a planted fault's copy count under "fault".
proc ngspice_cpu {folder} {
    set seconds {}
    set missing 0
    foreach path [split [exec find $folder -name ngspice_cpu.txt] \n] {
        if {$path eq ""} {
            continue
        }
        set parts [file split [string range $path [string length $folder] end]]
        set index [lsearch $parts spec]
        if {$index < 0} {
            set bench other
        } else {
            set bench [lindex $parts [expr {$index + 1}]]
        }
        if {[lsearch $parts faults] >= 0} {
            set bench "fault $bench"
        }
        set text [read [set fd [open $path]]][close $fd]
        set lines [regexp -all -inline -line {^ngspice_cpu_s = ([0-9.]+)$} $text]
        if {[llength $lines] == 0} {
            puts stderr "signoff.tcl: no CPU time in $path"
            incr missing
            continue
        }
        foreach {line value} $lines {
            if {![dict exists $seconds $bench]} {
                dict set seconds $bench 0.0
            }
            dict set seconds $bench [expr {[dict get $seconds $bench] + $value}]
        }
    }
    return [list $seconds $missing]
}

set failed 0
set total_cpu 0.0
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    puts "=== signoff run $configuration"
    set started [clock seconds]
    set times [file join build signoff $name.time]
    file mkdir [file dirname $times]
    if {[catch {exec /usr/bin/time -f "%U %S" -o $times signoff run $configuration >@stdout 2>@stderr}]} {
        set failed 1
    }
    set wall [expr {([clock seconds] - $started) / 60.0}]

    # Process time of signoff and every run it waited for
    set cpu ""
    if {[file readable $times]} {
        set text [read [set fd [open $times]]][close $fd]
        regexp {([0-9.]+) ([0-9.]+)\s*$} $text -> user system
        if {[info exists user]} {
            set cpu [expr {($user + $system) / 60.0}]
            unset user system
        }
    }
    if {$cpu eq ""} {
        puts stderr "signoff.tcl: no process time for $name"
        set failed 1
        set cpu 0.0
    }
    set total_cpu [expr {$total_cpu + $cpu}]
    puts [format "=== %s took %.1f minutes and %.1f CPU minutes" $name $wall $cpu]

    # Minutes of each check from the report
    set report [file join build signoff $name report.json]
    if {![file readable $report]} {
        puts stderr "signoff.tcl: no report for $name"
        set failed 1
        continue
    }
    set data [json::json2dict [read [set fd [open $report]]][close $fd]]
    dict for {check body} [dict get $data checks] {
        if {[dict exists $body seconds]} {
            puts [format "    check %-12s %6.1f min" $check [expr {[dict get $body seconds] / 60.0}]]
        }
    }

    # ngspice's own CPU minutes of each bench, over its corners and samples
    lassign [ngspice_cpu [file join build signoff $name]] seconds missing
    if {$missing > 0} {
        set failed 1
    }
    set bench_sum 0.0
    foreach bench [lsort [dict keys $seconds]] {
        set minutes [expr {[dict get $seconds $bench] / 60.0}]
        set bench_sum [expr {$bench_sum + $minutes}]
        puts [format "    bench %-20s %7.1f CPU min" $bench $minutes]
    }
    puts [format "    bench %-20s %7.1f CPU min" "(sum)" $bench_sum]
}
puts [format "=== all configurations: %.1f CPU minutes (budget 200)" $total_cpu]

# ------------------------------------------------------------------------------
# Speed of the host after the runs
# ------------------------------------------------------------------------------
# The same deck alone has taken from 21.9 to 42.3 CPU s within one hour on this
# machine, as other loads on the host come and go, so CPU minutes are printed
# with the time of one fixed deck run alone: the tones bench's sampling-instant
# deck at tt, as the run wrote it (design notes, 1.13).
set reference [file join build signoff spoqi spec tones tt align align.sp]
set speed [file join build speed]
file delete -force $speed
file mkdir $speed
if {![file readable $reference]} {
    puts stderr "signoff.tcl: no $reference, so the host's speed is not read"
    set failed 1
} elseif {[catch {
    file copy $reference $speed
    exec sh -c "cd '$speed' && exec ngspice -b align.sp > ngspice.log 2>&1 < /dev/null"
    set text [read [set fd [open [file join $speed ngspice_cpu.txt]]]][close $fd]
    if {![regexp -line {^ngspice_cpu_s = ([0-9.]+)$} $text -> seconds]} {
        error "no CPU time in [file join $speed ngspice_cpu.txt]"
    }
    set seconds
} seconds]} {
    puts stderr "signoff.tcl: the reference deck failed: $seconds"
    set failed 1
} else {
    puts [format "=== reference deck alone: %.1f CPU s (21.9 s at the fastest reading), so about %.0f CPU minutes at that speed" \
        $seconds [expr {$total_cpu * 21.9 / $seconds}]]
}

puts "=== signoff/pending"
if {[file readable signoff/pending]} {
    puts [string trimright [read [set fd [open signoff/pending]]][close $fd]]
} else {
    puts stderr "signoff.tcl: signoff/pending is missing"
    set failed 1
}
exit $failed
