# ==============================================================================
# merge_fingers.test -- parallel fingers and MIM units merged into one device
# ==============================================================================
package require tcltest 2
namespace import -force tcltest::*
source [file join $::project scripts merge_fingers.tcl]

set cases [file join $::project tests cases]

proc read_case {name} {
    set fd [open [file join $::cases $name]]
    set text [read $fd]
    close $fd
    return $text
}

proc device_lines {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X}]
}

test merge-groups {three fingers, a lone device and two capacitors} -body {
    lassign [merge::netlist [read_case merge_fingers.spice]] text before after
    list $before $after [device_lines $text]
} -result [list 7 4 [list \
    "XM0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.386667 ps=3.05333 w=2 l=0.15 m=3 mult=3" \
    "XM1 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15" \
    "XC2 a b sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 m=2 mult=2" \
    "XC3 b a sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8"]]

test merge-wiring {wiring capacitors and the subcircuit lines stay as they are} -body {
    lassign [merge::netlist [read_case merge_fingers.spice]] text
    list [regexp -line {^Cw0 a b 1.5e-15$} $text] \
         [regexp -line {^\.subckt cell a b g vdd vss$} $text] \
         [regexp -line {^\.ends cell$} $text]
} -result {1 1 1}

test merge-continued {a continuation line is an error, not a skipped device} -body {
    merge::netlist [read_case merge_fingers_continued.spice]
} -returnCodes error -match glob -result {continuation lines are not read*}

test merge-unknown {a device the merge does not know is an error} -body {
    merge::netlist [read_case merge_fingers_unknown.spice]
} -returnCodes error -match glob -result {unknown device*}

test merge-multiplied {a device that already has m is an error} -body {
    merge::netlist [read_case merge_fingers_multiplied.spice]
} -returnCodes error -match glob -result {already multiplied*}

test merge-empty {a file with no subcircuit is an error} -body {
    merge::netlist "* nothing here\n"
} -returnCodes error -match glob -result {no .subckt*}

# The merged cell draws the same current as the fingers: both netlists of the
# case in one deck on the kit's typical models, each at the same bias.
test merge-same-current {the merged netlist conducts as the fingers do} -body {
    set dir [makeDirectory merge_fingers_sim]
    lassign [merge::netlist [read_case merge_fingers.spice]] text
    set fd [open [file join $dir merged.spice] w]
    puts $fd [string map {".subckt cell" ".subckt merged" ".ends cell" ".ends merged"} $text]
    close $fd
    set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set fd [open [file join $dir deck.sp] w]
    puts $fd "* fingers against merged"
    puts $fd ".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
    foreach file {continuous/parameters_fet_tt.spice continuous/parameters_res_nom.spice
                  continuous/parameters_cap_nom.spice continuous/models_global.spice
                  continuous/models_fet.spice continuous/models_bjt.spice
                  continuous/models_diodes.spice continuous/models_resistors.spice
                  continuous/models_capacitors.spice corners/tt.spice
                  corners/tt/specialized_cells.spice rescap/res_typical__cap_typical.spice
                  rescap/res_typical__cap_typical__lin.spice} {
        puts $fd ".include [file join $combined $file]"
    }
    puts $fd ".include [file join $::cases merge_fingers.spice]"
    puts $fd ".include merged.spice"
    puts $fd "Vd1 d1 0 1.2\nVd2 d2 0 1.2\nVg g 0 0.9\nVs s 0 0"
    puts $fd "X1 d1 s g vdd s cell\nX2 d2 s g vdd s merged\nVdd vdd 0 1.8"
    puts $fd ".control\nop\nlet fingers = -i(vd1)\nlet merged = -i(vd2)\necho \"fingers \$&fingers\"\necho \"merged \$&merged\"\nquit\n.endc\n.end"
    close $fd
    set log [exec sh -c "cd [list $dir] && ngspice -b deck.sp 2>&1"]
    if {![regexp -line {^fingers (\S+)$} $log -> fingers] ||
        ![regexp -line {^merged (\S+)$} $log -> merged]} {
        error "no currents in: $log"
    }
    expr {$fingers > 1e-4 && abs($merged / $fingers - 1.0) < 1e-6}
} -result 1

