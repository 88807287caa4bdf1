# ==============================================================================
# model.tcl -- compile and run the real-number modulator model
# ==============================================================================
namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable names {
        vref c1_i c1_q c2_i c2_q gain_i gain_q offset_i offset_q reset_i reset_q
        a1 a2 tau1 tau2 slew1 slew2 phase1_s phase2_s cs cd temp_c noise_ota
        noise_low comp_offset comp_weight couple_i couple_q carry share
    }
}

# ------------------------------------------------------------------------------
# Compile
# ------------------------------------------------------------------------------
# The package must come ahead of the modules that import it.
proc model::compile {folder} {
    variable root

    file mkdir $folder
    set image [file join [file normalize $folder] spoqi_model.vvp]
    set package [file join $root model spoqi_model_pkg.sv]
    set sources [list $package]
    foreach path [lsort [glob -directory [file join $root model] *.sv]] {
        if {$path ne $package} {
            lappend sources $path
        }
    }
    lappend sources [file join $root rtl spoqi_seq.sv]

    file delete $image
    if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
        error "model::compile: iverilog failed: $message"
    }
    if {![file exists $image]} {
        error "model::compile: iverilog wrote no $image"
    }
    return $image
}

# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------
proc model::write_params {path values} {
    variable names

    set fd [open $path w]
    dict for {name value} $values {
        if {$name ni $names} {
            close $fd
            error "model::write_params: no parameter $name"
        }
        puts $fd [format "%-12s = %s" $name $value]
    }
    close $fd
    return $path
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
# Options: -mode slow|fast and -conversions N, then either -samples (held
# samples with the swap polarity applied, 2M a conversion) or -amp, -df and
# -phase (V, Hz, degrees), and optionally -seed, -noise 0|1 and -trace 0|1.
# Returns a dict of codes {{i q} ...} and, with -trace 1, trace rows
# {conversion clock channel sample bit u1 u2}.
proc model::run {image folder params args} {
    set options [dict create -seed 1 -noise 1 -trace 0]
    foreach {key value} $args {
        if {$key ni {-mode -conversions -samples -amp -df -phase -seed -noise -trace}} {
            error "model::run: unknown option $key"
        }
        dict set options $key $value
    }
    foreach key {-mode -conversions} {
        if {![dict exists $options $key]} {
            error "model::run: $key is required"
        }
    }
    set mode [dict get $options -mode]
    if {$mode ni {slow fast}} {
        error "model::run: -mode is slow or fast, got '$mode'"
    }
    set m [expr {$mode eq "fast" ? 32 : 64}]
    set conversions [dict get $options -conversions]
    if {![string is integer -strict $conversions] || $conversions < 1} {
        error "model::run: -conversions reads '$conversions'"
    }
    if {![file readable $params]} {
        error "model::run: missing parameter file $params"
    }

    file mkdir $folder
    set folder [file normalize $folder]
    set codes_path [file join $folder model_codes.txt]
    set trace_path [file join $folder model_trace.txt]
    file delete $codes_path $trace_path

    set plusargs [list +params=[file normalize $params] +mode=$mode \
        +conversions=$conversions +codes=$codes_path \
        +seed=[dict get $options -seed] +noise=[dict get $options -noise]]
    if {[dict get $options -trace]} {
        lappend plusargs +trace=$trace_path
    }

    # Input
    set tone [expr {[dict exists $options -amp] || [dict exists $options -df]
                    || [dict exists $options -phase]}]
    if {[dict exists $options -samples] == $tone} {
        error "model::run: give either -samples or -amp, -df and -phase"
    }
    if {$tone} {
        foreach key {-amp -df -phase} {
            if {![dict exists $options $key]} {
                error "model::run: a tone needs $key"
            }
            lappend plusargs +[string range $key 1 end]=[dict get $options $key]
        }
    } else {
        set samples_path [file join $folder model_samples.txt]
        set fd [open $samples_path w]
        foreach value [dict get $options -samples] {
            puts $fd $value
        }
        close $fd
        lappend plusargs +samples=$samples_path
    }

    # vvp exits with status 1 on $fatal, but a failed system task only prints,
    # so the log is searched as well.
    if {[catch {exec vvp -n $image {*}$plusargs 2>@1} log]} {
        error "model::run: vvp failed: $log"
    }
    if {[regexp -line {^.*(FATAL|ERROR|[Ee]rror).*$} $log line]} {
        error "model::run: vvp reported: $line"
    }

    set result [dict create codes [read_codes $codes_path $conversions $m]]
    if {[dict get $options -trace]} {
        dict set result trace [read_trace $trace_path [expr {2 * $m * $conversions}]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------
proc model::read_codes {path conversions m} {
    if {![file readable $path]} {
        error "model::run: no codes in $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {[llength $lines] != $conversions} {
        error "model::run: [llength $lines] codes in $path, expected $conversions"
    }
    set levels [expr {$m * ($m + 1) / 2}]
    set codes {}
    foreach line $lines {
        set pair [regexp -all -inline {\S+} $line]
        if {[llength $pair] != 2} {
            error "model::run: $path: '$line' is not a code pair"
        }
        foreach code $pair {
            if {![string is integer -strict $code] || $code < 0 || $code > $levels} {
                error "model::run: $path: code '$code' outside 0 to $levels"
            }
        }
        lappend codes $pair
    }
    return $codes
}

proc model::read_trace {path clocks} {
    if {![file readable $path]} {
        error "model::run: no trace in $path"
    }
    set fd [open $path]
    set lines [split [string trim [read $fd]] \n]
    close $fd
    if {[llength $lines] != $clocks} {
        error "model::run: [llength $lines] trace rows in $path, expected $clocks"
    }
    set rows {}
    foreach line $lines {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 7} {
            error "model::run: $path: '$line' is not a trace row"
        }
        lappend rows $row
    }
    return $rows
}
