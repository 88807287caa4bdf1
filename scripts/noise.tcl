# ==============================================================================
# noise.tcl -- input-referred noise arithmetic, slow mode
# ==============================================================================
namespace eval noise {
    variable boltzmann 1.380649e-23
}

# ------------------------------------------------------------------------------
# Figures echoed by a helper deck
# ------------------------------------------------------------------------------
# string is double lets nan and inf through, so letters are refused too. A
# noise figure of zero or less means a failed analysis and is refused as well.
proc noise::positive {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text] || $text <= 0} {
        error "$what reads '$text'"
    }
    return [expr {double($text)}]
}

proc noise::parse {text name} {
    if {[regexp -line {^.*(Error|error:|aborted|singular).*$} $text line]} {
        error "$name: $line"
    }
    set figures [dict create]
    foreach {- key value} [regexp -all -line -inline {^(\w+) = (\S+)$} $text] {
        dict set figures $key [positive $value "$name: $key"]
    }
    return $figures
}

proc noise::take {figures key} {
    if {![dict exists $figures $key]} {
        error "no $key"
    }
    return [positive [dict get $figures $key] $key]
}

# ------------------------------------------------------------------------------
# Sampled kT/C of a differential pair in uV rms
# ------------------------------------------------------------------------------
proc noise::ktc {capacitance celsius} {
    variable boltzmann
    set capacitance [positive $capacitance capacitance]
    if {![string is double -strict $celsius] || [string match -nocase *n* $celsius]} {
        error "temperature reads '$celsius'"
    }
    set kelvin [expr {$celsius + 273.15}]
    if {$kelvin <= 0} {
        error "temperature $celsius C is below absolute zero"
    }
    return [expr {1e6 * sqrt(2 * $boltzmann * $kelvin / $capacitance)}]
}

# ------------------------------------------------------------------------------
# Decimator averaging
# ------------------------------------------------------------------------------
# Sample j of M enters the code with weight (M - j + 1) / N, N = M (M + 1) / 2.
proc noise::averaging {clocks} {
    if {![string is integer -strict $clocks] || $clocks < 1} {
        error "clocks per channel reads '$clocks'"
    }
    set weights 0.0
    for {set m 1} {$m <= $clocks} {incr m} {
        set weights [expr {$weights + $m * $m}]
    }
    return [expr {sqrt($weights) / ($clocks * ($clocks + 1) / 2.0)}]
}

# ------------------------------------------------------------------------------
# Input-referred figure
# ------------------------------------------------------------------------------
# Cd equals Cs, so DAC charge noise refers to the input one to one, and
# charge noise on CI refers to it through c1 = Cd / CI as the deck measures it.
# Noise below the conversion rate is common to all samples and passes whole.
proc noise::combine {sample transfer clocks} {
    set c1 [take $transfer transfer_c1]
    set sample_cs [take $sample sample_cs_uv]
    set sample_cd [take $sample sample_cd_uv]
    set transfer_high [expr {[take $transfer transfer_ci_high_uv] / $c1}]
    set transfer_low [expr {[take $transfer transfer_ci_low_uv] / $c1}]
    set white [expr {sqrt($sample_cs ** 2 + $sample_cd ** 2 + $transfer_high ** 2)}]
    set total [expr {sqrt(([averaging $clocks] * $white) ** 2 + $transfer_low ** 2)}]
    return [dict create sample_cs $sample_cs sample_cd $sample_cd \
        transfer_high $transfer_high transfer_low $transfer_low \
        per_sample $white total $total]
}
