# ==============================================================================
# flow.test -- routing and slack figures of the OpenROAD flow
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project flow figures.tcl]

set cases [file join $::project tests cases]

proc case_text {name} {
    global cases
    return [figures::read_text [file join $cases $name.log]]
}

# Run flow.tcl from the project root with stand-ins for make and openroad.
# The stand-in make prints the flow's settings and leaves the named router
# log; the stand-in openroad prints the named timing log of each corner.
proc run_flow {route slow fast {route_status 0}} {
    global cases
    set folder [makeDirectory flow_run]
    set work [file join $folder work]
    set tools [file join $folder tools]
    file mkdir $work $tools

    set fd [open [file join $tools make] w]
    puts $fd "#!/bin/sh"
    puts $fd "for argument; do"
    puts $fd "    case \$argument in WORK_HOME=*) work=\${argument#WORK_HOME=} ;; esac"
    puts $fd "done"
    puts $fd "case \"\$*\" in"
    puts $fd "*print-*)"
    puts $fd "    echo \"SLOW_LIB_FILES: \$work/slow.lib\""
    puts $fd "    echo \"FAST_LIB_FILES: \$work/fast.lib\""
    puts $fd "    echo \"RCX_RULES: \$work/rcx.rules\""
    puts $fd "    echo \"RESULTS_DIR: \$work/results/spoqi_seq\""
    puts $fd "    echo \"LOG_DIR: \$work/logs/spoqi_seq\""
    puts $fd "    echo \"SDC_FILE: \$work/spoqi_seq.sdc\" ;;"
    puts $fd "*route)"
    puts $fd "    mkdir -p \$work/results/spoqi_seq \$work/logs/spoqi_seq"
    puts $fd "    touch \$work/results/spoqi_seq/5_route.odb"
    puts $fd "    cp '[file join $cases $route.log]' \$work/logs/spoqi_seq/5_2_route.log"
    puts $fd "    exit $route_status ;;"
    puts $fd "*) exit 2 ;;"
    puts $fd "esac"
    close $fd

    set fd [open [file join $tools openroad] w]
    puts $fd "#!/bin/sh"
    puts $fd "case \"\$SPOQI_LIB\" in"
    puts $fd "*slow.lib) cat '[file join $cases $slow.log]' ;;"
    puts $fd "*fast.lib) cat '[file join $cases $fast.log]' ;;"
    puts $fd "*) exit 1 ;;"
    puts $fd "esac"
    close $fd

    set fd [open [file join $tools yosys] w]
    puts $fd "#!/bin/sh"
    close $fd
    foreach tool {make openroad yosys} {
        file attributes [file join $tools $tool] -permissions 0755
    }

    set names {PATH FLOW_HOME PDK_ROOT SIGNOFF_DIR}
    set saved [array get ::env]
    set ::env(PATH) "$tools:$::env(PATH)"
    set ::env(FLOW_HOME) $folder
    set ::env(PDK_ROOT) $folder
    set ::env(SIGNOFF_DIR) $work
    set here [pwd]
    cd $::project
    set status [catch {exec [info nameofexecutable] flow/flow.tcl 2>@1} output]
    cd $here

    # Each name is unset on its own, because an unset of the whole array
    # leaves the names in the environment that exec hands on.
    foreach name $names {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    removeDirectory flow_run
    return [list $status $output]
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# The first iteration of each log reads 130 violations; the final route reads 0
test flow-route-clean {the final count of a clean route} -body {
    figures::route_violations [case_text flow_route]
} -result 0

test flow-route-left {a route that ends with violations keeps its final count} -body {
    figures::route_violations [case_text flow_route_left]
} -result 3

test flow-route-rerun {a rerun after antenna repair that stops fails} -body {
    figures::route_violations [case_text flow_route_rerun]
} -returnCodes error -result {figures: the router's log stops before its routing is complete}

test flow-slack-slow {setup and hold slack of the slow corner} -body {
    set text [case_text flow_timing_slow]
    list [figures::slack $text max] [figures::slack $text min]
} -result {34.9584 0.7475}

test flow-slack-negative {a violated hold slack stays negative} -body {
    figures::slack [case_text flow_timing_fast] min
} -result -0.077

test flow-worst-orders {the worst of two corners in both orders} -body {
    set slow [case_text flow_timing_slow]
    set fast [case_text flow_timing_fast]
    set setup [list [figures::slack $slow max] [figures::slack $fast max]]
    set hold [list [figures::slack $slow min] [figures::slack $fast min]]
    list [figures::worst $setup] [figures::worst [lreverse $setup]] \
        [figures::worst $hold] [figures::worst [lreverse $hold]]
} -result {34.9584 34.9584 -0.077 -0.077}

test flow-script {the script prints the three figures of known logs} -constraints unix -body {
    lassign [run_flow flow_route flow_timing_slow flow_timing_fast] status output
    list $status [regexp -all -inline -line {^\S+ = .*$} $output]
} -result {0 {{route_violations = 0} {setup_slack_ns = 34.958} {hold_slack_ns = -0.077}}}

test flow-script-orders {the corners' roles exchanged give the same figures} -constraints unix -body {
    lassign [run_flow flow_route_left flow_timing_fast flow_timing_slow] status output
    list $status [regexp -all -inline -line {^\S+ = .*$} $output]
} -result {0 {{route_violations = 3} {setup_slack_ns = 34.958} {hold_slack_ns = -0.077}}}

# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------
test flow-missing {a missing log fails} -body {
    figures::read_text [file join $cases flow_no_such.log]
} -returnCodes error -match glob -result {figures: missing file *flow_no_such.log}

test flow-route-cut {a router log without its closing message fails} -body {
    figures::route_violations [case_text flow_route_cut]
} -returnCodes error -result {figures: the router's log stops before its routing is complete}

test flow-route-garbled {a count that is not a number fails} -body {
    figures::route_violations [case_text flow_route_garbled]
} -returnCodes error -result {figures: violation count '-' is not a whole number}

test flow-route-empty {a log with no count fails} -body {
    figures::route_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -result {figures: no violation count in the router's log}

test flow-slack-inf {an unconstrained INF slack fails} -body {
    figures::slack [case_text flow_timing_inf] max
} -returnCodes error -result {figures: max slack 'INF' is not a finite number}

test flow-slack-cut {a timing log without its hold slack fails} -body {
    figures::slack [case_text flow_timing_cut] min
} -returnCodes error -result {figures: 0 lines of min slack, not one}

test flow-slack-twice {two setup slacks in one log fail} -body {
    figures::slack [case_text flow_timing_twice] max
} -returnCodes error -result {figures: 2 lines of max slack, not one}

test flow-worst-empty {no corner at all fails} -body {
    figures::worst {}
} -returnCodes error -result {figures: no slack to compare}

test flow-script-stopped {a stopped flow prints no figure} -constraints unix -body {
    lassign [run_flow flow_route flow_timing_slow flow_timing_fast 2] status output
    list $status [regexp {= } $output] [string match "*the flow stopped*" $output]
} -result {1 0 1}

test flow-script-garbled {a garbled corner prints no figure} -constraints unix -body {
    lassign [run_flow flow_route flow_timing_slow flow_timing_inf] status output
    list $status [regexp -line {^\S+ = } $output] [string match "*fast corner*" $output]
} -result {1 0 1}
