# ==============================================================================
# device_area.test -- device area of a cell from its netlist
# ==============================================================================
source [file join $::project scripts device_area.tcl]

set cases [file join $::project tests cases]

# MIM 10 x 10 x 2 = 200; nfet 2 x (0.15 + 2 x 0.29) = 1.46; two pfets of
# 2 x (2 x 0.5 + 3 x 0.29) = 3.74 each
test device_area-1 "MOS and MIM area of a cell with its subcircuits" -body {
    lmap value [device_area::cell [file join $cases device_area.spice] top] {format %.2f $value}
} -result {8.94 200.00}

test device_area-2 "a subcircuit alone" -body {
    lmap value [device_area::cell [file join $cases device_area.spice] leaf] {format %.2f $value}
} -result {3.74 0.00}

test device_area-3 "an instance of an unknown subcircuit fails" -body {
    device_area::cell [file join $cases device_area_unknown.spice] top
} -returnCodes error -match glob -result "*missing is not in the netlist*"

test device_area-4 "a transistor without a width fails" -body {
    device_area::cell [file join $cases device_area_no_width.spice] top
} -returnCodes error -match glob -result "*no w in*"

test device_area-5 "a missing netlist fails" -body {
    device_area::cell [file join $cases device_area_absent.spice] top
} -returnCodes error -match glob -result "*cannot read*"
