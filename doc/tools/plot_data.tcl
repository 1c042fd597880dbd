# ==============================================================================
#  plot_data.tcl   Simulated data for the datasheet plots
# ==============================================================================
# usage: tclsh doc/tools/plot_data.tcl ?RUN? ?CORNER ...?
#        tclsh doc/tools/plot_data.tcl startup      (the startup_wave bench)
# Writes corners.txt, f_vtune.txt, f_code.txt, transistors.txt and
# model_check.txt into build/plots/, or startup.txt and
# startup_conditions.txt from the bench. doc/tools/plots.py draws them.

source [file join [file dirname [file normalize [info script]]] .. .. scripts model.tcl]

namespace eval plot {
    variable output [file join $vco::root build plots]
    variable osdi   [file join $vco::root build models lcvco.osdi]

    variable corners  {tt ss_cold ff_hot}
    variable compared {0 15 16 31}

    # model sweeps
    variable sweep_codes {0 8 16 24 31}
    variable vtune_low   0.2
    variable vtune_step  0.05
    variable vtune_steps 16
    variable vtune_trim  0.6

    # The sweeps take the frequency from the model's own equations. These
    # points are simulated as well, two runs at a time, and every one must
    # agree within the tolerance.
    variable checked   {{0 0.2} {31 1.0} {8 0.4} {24 0.8}}
    variable tolerance 0.05

    # start-up waveform
    variable start_code  16
    variable start_vtune 0.6
    variable start_stop  250e-9
}

# ------------------------------------------------------------------------------
#  Sign-off logs
# ------------------------------------------------------------------------------

proc plot::corner_folder {run corner} {
    file join $run spec model $corner
}

# Process, supply and temperature of a corner, from the header that the
# model bench simulated with.
proc plot::conditions {run corner} {
    set path [file join [corner_folder $run $corner] header.spice]
    if {![file readable $path]} {
        error "plot_data: corner $corner has no header at $path"
    }
    set text [vco::slurp $path]
    if {![regexp -line {cornerMOSlv\.lib\s+mos_(\S+)\s*$} $text -> process]
            || ![regexp -line {^\.param\s+vdd\s*=\s*(\S+)\s*$} $text -> vdd]
            || ![regexp -line {^\.temp\s+(\S+)\s*$} $text -> temp]
            || ![measure::is_number $vdd] || ![measure::is_number $temp]} {
        error "plot_data: $path names no MOS corner, vdd or temperature"
    }
    dict create process $process vdd $vdd temp $temp
}

# Parameters and compared frequencies that the model bench printed.
# Returns a dict of params (key -> value) and frequencies (code ->
# {transistor_mhz model_mhz}).
proc plot::read_log {run corner} {
    variable compared
    set path [file join [corner_folder $run $corner] command.log]
    if {![file readable $path]} {
        error "plot_data: corner $corner has no model bench log at $path"
    }
    set text [vco::slurp $path]
    if {![regexp -line {^agree_pct\s*=\s*\S+} $text]} {
        error "plot_data: $path holds no agree_pct; the model bench did not finish"
    }

    # parameters, the lines after "# parameters"; kick is not fitted, so
    # the bench leaves it at the model's default
    if {[catch {model::logged_parameters $text $path} params]} {
        error "plot_data: $params"
    }

    set pattern {^#\s+code\s+(\d+)\s+transistors\s+(\S+)\s+MHz\s+model\s+(\S+)\s+MHz}
    set frequencies {}
    foreach line [split $text \n] {
        if {[regexp $pattern $line -> code transistor model]} {
            if {![measure::is_number $transistor] || ![measure::is_number $model]} {
                error "plot_data: $path holds an unread frequency: $line"
            }
            dict set frequencies [scan $code %d] [list $transistor $model]
        }
    }
    foreach code $compared {
        if {![dict exists $frequencies $code]} {
            error "plot_data: $path gives no transistor frequency at code $code"
        }
    }
    dict create params $params frequencies $frequencies
}

# ------------------------------------------------------------------------------
#  Model sweeps
# ------------------------------------------------------------------------------

proc plot::mhz {params vdd code vtune} {
    expr {[dict get [model::predicted $params $vdd $code $vtune] frequency] / 1e6}
}

proc plot::error_pct {value reference} {
    expr {($value / $reference - 1) * 100}
}

proc plot::check_row {corner code vtune equations simulated source} {
    variable tolerance
    set error [error_pct $equations $simulated]
    set row [format "%-8s %4d  %7.2f  %13.4f  %13.4f  %+9.4f  %s" \
        $corner $code $vtune $equations $simulated $error $source]
    puts $row
    if {abs($error) > $tolerance} {
        error [format "plot_data: at %s, code %d, VTUNE %s V the model's\
            equations give %.4f MHz and its simulation %.4f MHz, %.4f%% apart,\
            over %s%%" $corner $code $vtune $equations $simulated $error $tolerance]
    }
    return $row
}

# The equations against simulation: first the bench's own model runs at
# VTUNE 0.6 V, then the points of plot::checked.
proc plot::check_model {folder corner params vdd frequencies} {
    variable osdi
    variable checked
    variable compared
    variable vtune_trim
    set rows {}
    foreach code $compared {
        set logged [lindex [dict get $frequencies $code] 1]
        lappend rows [check_row $corner $code $vtune_trim \
            [mhz $params $vdd $code $vtune_trim] $logged log]
    }
    for {set index 0} {$index < [llength $checked]} {incr index 2} {
        set runs {}
        foreach point [lrange $checked $index [expr {$index + 1}]] {
            lassign $point code vtune
            lappend runs [list ${corner}_${code}_[string map {. p} $vtune] $code $vtune]
        }
        set simulated [model::frequencies $folder $osdi $params $vdd $runs]
        foreach run $runs {
            lassign $run name code vtune
            lappend rows [check_row $corner $code $vtune [mhz $params $vdd $code $vtune] \
                [expr {[dict get $simulated $name] / 1e6}] run]
        }
    }
    return $rows
}

proc plot::write_table {name header rows} {
    variable output
    vco::spit [file join $output $name] "[join [list $header {*}$rows] \n]\n"
}

proc plot::model_data {run selected} {
    variable output
    variable osdi
    variable compared
    variable sweep_codes
    variable vtune_low
    variable vtune_step
    variable vtune_steps
    variable vtune_trim
    model::check_file $osdi "model library"

    # every log is read before any simulation
    foreach corner $selected {
        set logs($corner) [read_log $run $corner]
        set points($corner) [conditions $run $corner]
    }

    file mkdir $output
    set folder [file join $output check]
    file delete -force $folder
    set corner_rows {}
    set vtune_rows {}
    set code_rows {}
    set transistor_rows {}
    set check_rows {}
    puts "corner   code  vtune_v  equations_mhz  simulated_mhz  error_pct  source"
    foreach corner $selected {
        set params [dict get $logs($corner) params]
        set frequencies [dict get $logs($corner) frequencies]
        dict with points($corner) {}
        lappend corner_rows [format "%-8s %-8s %5.2f  %4g" $corner $process $vdd $temp]

        # frequency against VTUNE
        foreach code $sweep_codes {
            for {set step 0} {$step <= $vtune_steps} {incr step} {
                set vtune [format %.2f [expr {$vtune_low + $step * $vtune_step}]]
                lappend vtune_rows [format "%-8s %4d  %7.2f  %10.4f" $corner $code \
                    $vtune [mhz $params $vdd $code $vtune]]
            }
        }

        # frequency against code
        for {set code 0} {$code < 32} {incr code} {
            lappend code_rows [format "%-8s %4d  %7.2f  %10.4f" $corner $code \
                $vtune_trim [mhz $params $vdd $code $vtune_trim]]
        }

        # transistors, as the model bench printed them
        foreach code $compared {
            lassign [dict get $frequencies $code] transistor logged
            lappend transistor_rows [format "%-8s %4d  %7.2f  %14.3f  %9.3f" \
                $corner $code $vtune_trim $transistor $logged]
        }

        lappend check_rows {*}[check_model $folder $corner $params $vdd $frequencies]
    }

    write_table corners.txt "corner   process  vdd_v  temp_c" $corner_rows
    write_table f_vtune.txt "corner   code  vtune_v  f_mhz" $vtune_rows
    write_table f_code.txt "corner   code  vtune_v  f_mhz" $code_rows
    write_table transistors.txt "corner   code  vtune_v  transistor_mhz  model_mhz" \
        $transistor_rows
    write_table model_check.txt \
        "corner   code  vtune_v  equations_mhz  simulated_mhz  error_pct  source" \
        $check_rows
}

# ------------------------------------------------------------------------------
#  Start-up waveform, a command bench
# ------------------------------------------------------------------------------

# The whole circuit from the bare supply ramp with the bench's own kick,
# saved whole for the plot.
proc plot::startup {} {
    variable output
    variable start_code
    variable start_vtune
    variable start_stop
    set folder  [vco::need SIGNOFF_DIR]
    set netlist [vco::need SIGNOFF_NETLIST]
    set vdd     [vco::need SIGNOFF_VDD]

    set header [vco::point_header]
    set deck [file join $folder startup.sp]
    set wave [file join $folder startup.txt]
    set vectors {v(lp) v(ln) v(ck4)}
    file delete $wave
    vco::spit $deck [join [list \
        "* lcvco start-up waveform at code $start_code, VTUNE $start_vtune" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params $start_code] \
        [vco::harness $header $start_vtune 1] \
        ".save [join $vectors]" \
        ".tran 10p [format %.0fn [expr {$start_stop * 1e9}]] 0 $vco::step" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata $wave [join $vectors]" \
        ".endc" \
        ".end" \
    ] \n]
    vco::ngspice $deck

    # a short or garbled waveform fails here, not in the plot
    set data [measure::read_waveform $wave [list time {*}$vectors]]
    set times [measure::column $data time]
    if {[lindex $times end] < 0.999 * $start_stop} {
        error "plot_data: the start-up run ended at [lindex $times end] s"
    }
    set swing [measure::swing $data v(lp) v(ln) 100e-9]

    file mkdir $output
    file copy -force $wave [file join $output startup.txt]
    write_table startup_conditions.txt "corner   process  vdd_v  temp_c  code  vtune_v" \
        [list [format "%-8s %-8s %5.2f  %4g  %4d  %7.2f" [vco::need SIGNOFF_CORNER] \
            [vco::need SIGNOFF_PROCESS] $vdd [vco::need SIGNOFF_TEMP] \
            $start_code $start_vtune]]
    puts "swing_v = [format %.4f [dict get $swing swing_v]]"
}

# ------------------------------------------------------------------------------
#  Main
# ------------------------------------------------------------------------------

try {
    if {$argv eq "startup"} {
        plot::startup
    } else {
        set run [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/lcvco"}]
        set selected [lrange $argv 1 end]
        if {[llength $selected] == 0} {
            set selected $plot::corners
        }
        foreach corner $selected {
            if {$corner ni $plot::corners} {
                error "plot_data: unknown corner $corner (known: [join $plot::corners])"
            }
        }
        plot::model_data $run $selected
    }
} on error {message} {
    puts stderr $message
    exit 1
}
