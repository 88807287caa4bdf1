# ==============================================================================
# cpu_time.tcl -- CPU seconds of the calling ngspice process
# ==============================================================================
# Run from an ngspice control block by `shell`, which drops the child's output,
# so the figure goes to ngspice_cpu.txt in the run folder. The shell may or may
# not sit between ngspice and this script, so the ancestors are searched by name.
proc stat_fields {pid} {
    set text [read [set fd [open /proc/$pid/stat]]][close $fd]
    # The command name is in parentheses and may hold spaces
    set close [string last ")" $text]
    set name [string range $text [expr {[string first "(" $text] + 1}] [expr {$close - 1}]]
    return [list $name {*}[string range $text [expr {$close + 2}] end]]
}

set ticks [exec getconf CLK_TCK]
set pid [pid]
while {$pid > 1} {
    set fields [stat_fields $pid]
    if {[string match ngspice* [lindex $fields 0]]} {
        # utime and stime are fields 14 and 15 of /proc/PID/stat
        set seconds [expr {double([lindex $fields 12] + [lindex $fields 13]) / $ticks}]
        set fd [open ngspice_cpu.txt a]
        puts $fd [format "ngspice_cpu_s = %.1f" $seconds]
        close $fd
        exit 0
    }
    set pid [lindex $fields 2]
}
puts stderr "cpu_time.tcl: no ngspice process above [pid]"
exit 1
