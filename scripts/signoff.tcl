# ==============================================================================
# signoff.tcl -- run every sign-off configuration and print what stays open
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

set failed 0
foreach configuration $configurations {
    set name [file rootname [file tail $configuration]]
    puts "=== signoff run $configuration"
    set started [clock seconds]
    if {[catch {exec signoff run $configuration >@stdout 2>@stderr}]} {
        set failed 1
    }
    puts [format "=== %s took %.1f minutes" $name [expr {([clock seconds] - $started) / 60.0}]]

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

    # Minutes of each bench, from the first and last file times of each run folder
    foreach bench [lsort [glob -nocomplain -type d -directory [file join build signoff $name spec] *]] {
        set longest 0
        set total 0
        set runs 0
        foreach run [glob -nocomplain -type d -directory $bench *] {
            set times {}
            foreach file [glob -nocomplain -directory $run *] {
                lappend times [file mtime $file]
            }
            lappend times [file mtime $run]
            set span [expr {[tcl::mathfunc::max {*}$times] - [tcl::mathfunc::min {*}$times]}]
            set longest [expr {max($longest, $span)}]
            incr total $span
            incr runs
        }
        puts [format "    bench %-12s %2d runs, longest %5.1f min, total %6.1f min" \
            [file tail $bench] $runs [expr {$longest / 60.0}] [expr {$total / 60.0}]]
    }
}

puts "=== signoff/pending"
if {[file readable signoff/pending]} {
    puts [string trimright [read [set fd [open signoff/pending]]][close $fd]]
} else {
    puts stderr "signoff.tcl: signoff/pending is missing"
    set failed 1
}
exit $failed
