# ==============================================================================
# flow.tcl -- OpenROAD flow and slack of the sequencer
# ==============================================================================
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here figures.tcl]

proc fail {message {log ""}} {
    puts stderr "flow.tcl: $message"
    if {$log ne "" && [file readable $log]} {
        set fd [open $log]
        set lines [split [string trimright [read $fd]] \n]
        close $fd
        puts stderr [join [lrange $lines end-19 end] \n]
    }
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || ![file isdirectory $env($name)]} {
        fail "$name does not name a folder"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}

# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------
if {[info exists env(SIGNOFF_DIR)]} {
    set run [file normalize $env(SIGNOFF_DIR)]
} else {
    set run [file join $root build flow]
}
file mkdir $run
foreach folder {logs objects reports results} {
    file delete -force [file join $run $folder]
}

set config [file join $here config.mk]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$run]

# ------------------------------------------------------------------------------
# Flow settings
# ------------------------------------------------------------------------------
set names {SLOW_LIB_FILES FAST_LIB_FILES RCX_RULES RESULTS_DIR LOG_DIR SDC_FILE}
if {[catch {exec {*}$make -s {*}[lmap name $names {string cat print- $name}]} text]} {
    fail "the flow's settings could not be read: $text"
}
foreach name $names {
    if {![regexp -line "^$name: (\\S+)\$" $text -> value]} {
        fail "the flow gives no single value of $name"
    }
    set setting($name) $value
}

# ------------------------------------------------------------------------------
# Synthesis to detailed route
# ------------------------------------------------------------------------------
set flow_log [file join $run flow.log]
if {[catch {exec {*}$make route >& $flow_log}]} {
    fail "the flow stopped" $flow_log
}
set routed [file join $setting(RESULTS_DIR) 5_route.odb]
if {![file exists $routed]} {
    fail "the flow left no $routed"
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
if {[catch {
    set violations [figures::route_violations \
        [figures::read_text [file join $setting(LOG_DIR) 5_2_route.log]]]
} message]} {
    fail $message
}

set env(SPOQI_ODB) $routed
set env(SPOQI_SDC) $setting(SDC_FILE)
set env(SPOQI_RCX) $setting(RCX_RULES)
set setup {}
set hold {}
foreach corner {slow fast} {
    set env(SPOQI_LIB) $setting([string toupper $corner]_LIB_FILES)
    set log [file join $run timing_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit \
            [file join $here timing.tcl] >& $log}]} {
        fail "timing at the $corner corner stopped" $log
    }
    if {[catch {
        set text [figures::read_text $log]
        lappend setup [figures::slack $text max]
        lappend hold [figures::slack $text min]
    } message]} {
        fail "$corner corner: $message"
    }
    puts [format "corner %s: setup slack %.3f ns, hold slack %.3f ns" \
        $corner [lindex $setup end] [lindex $hold end]]
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.3f" [figures::worst $setup]]
puts [format "hold_slack_ns = %.3f" [figures::worst $hold]]
