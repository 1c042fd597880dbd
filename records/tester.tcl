# ==============================================================================
#  tester.tcl   Trim logic against the model, as a tester runs it
# ==============================================================================
# make tester runs this bench through `signoff sim records/records.toml
# tester` at the five process corners, two at a time, and then `tclsh
# records/tester.tcl report FOLDER` writes runs/tester.md from the run
# folders under FOLDER. Each corner fits the model to block runs of the
# extracted core at 27 C and 1.2 V of its process, as the trim bench does,
# and runs the logic on it through the model trim loop with its tester steps
# (scripts/model.tcl).

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

namespace eval tester {
    # frequency after the power cycle, against 960 MHz (%)
    variable limit_pct 0.5

    # corner of records.toml for each process, in the record's order
    variable corners {tt tt ss ss_cold ff ff_hot sf sf fs fs}

    variable result_keys {process code miss fuse bank done_us f_search_mhz
        f_cycled_mhz cycled_err_pct trim_cpu_s fit_cpu_s}
}

# ------------------------------------------------------------------------------
#  Result files
# ------------------------------------------------------------------------------

proc tester::write_result {path result} {
    variable result_keys
    set lines {}
    foreach key $result_keys {
        lappend lines "$key [dict get $result $key]"
    }
    vco::spit $path "[join $lines \n]\n"
}

# A result file as a dict; every key must be there exactly once.
proc tester::read_result {path} {
    variable result_keys
    set result {}
    foreach line [split [string trim [vco::slurp $path]] \n] {
        if {![regexp {^(\w+) (\S+)$} [string trim $line] -> key value]
                || $key ni $result_keys || [dict exists $result $key]} {
            error "tester: can't read \"$line\" in $path"
        }
        if {$key ne "process" && ![measure::is_number $value]} {
            error "tester: $key in $path is not a number: \"$value\""
        }
        dict set result $key $value
    }
    foreach key $result_keys {
        if {![dict exists $result $key]} {
            error "tester: $path holds no $key"
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Checks
# ------------------------------------------------------------------------------

# What a tester rejects in a trim result, as a list of reasons; empty passes.
proc tester::faults {result} {
    variable limit_pct
    set reasons {}
    if {[dict get $result miss] != 0} {
        lappend reasons "miss is high"
    }
    if {[dict get $result fuse] != [dict get $result code]} {
        lappend reasons "fuses [dict get $result fuse] differ from code [dict get $result code]"
    }
    if {[dict get $result bank] != [dict get $result fuse]} {
        lappend reasons "bank [dict get $result bank] differs from fuses [dict get $result fuse] after the power cycle"
    }
    set error [dict get $result cycled_err_pct]
    if {abs($error) > $limit_pct} {
        lappend reasons [format "frequency after the power cycle %+.3f%% from 960 MHz" $error]
    }
    return $reasons
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc tester::report {folder} {
    variable corners
    variable limit_pct
    set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
    set place [string map [list $vco::root/ ""] $folder]
    set summary {}
    set details {}
    set failed {}
    foreach {process corner} $corners {
        set run [file join $folder spec tester $corner]
        set path [file join $run tester_result.txt]
        if {![file exists $path]} {
            error "tester: the run at $corner left no result ($path)"
        }
        set result [read_result $path]
        if {[dict get $result process] ne $process} {
            error "tester: $path is a run at [dict get $result process], not $process"
        }
        set rows [model::windows [vco::slurp [file join $run tester_windows.txt]]]
        if {[llength [lsearch -all -index 0 $rows window]] < 5} {
            error "tester: the window log of $corner holds fewer than five windows"
        }
        if {[llength [faults $result]] > 0} {
            lappend failed $process
        }
        dict with result {}
        lappend summary [format "| %s | %d | %d | %d | %d | %.3f | %+.3f | %.0f | %.0f |" \
            $process $code $miss $fuse $bank $f_cycled_mhz $cycled_err_pct $trim_cpu_s \
            [expr {$trim_cpu_s + $fit_cpu_s}]]
        lappend details "" "### $process" "" \
            "The search ended at [format %.3f $done_us] us, and the model read\
            [format %.3f $f_search_mhz] MHz at the chosen code before the power cycle." "" \
            "| Time (us) | Window | Trial code | Count |" "|---|---|---|---|"
        foreach row $rows {
            if {[lindex $row 0] eq "window"} {
                lassign $row - time window trial count
                lappend details [format "| %.3f | %d | %d | %d |" [expr {$time * 1e6}] \
                    $window $trial $count]
            }
        }
    }

    set lines [list "# Trim logic against the model" "" \
        "Generated by records/tester.tcl (make tester) at commit $commit from the runs" \
        "in $place, one folder for each process." "" \
        "The trim logic runs in Icarus through d_cosim against the behavioural" \
        "model, whose parameters come from block runs of the extracted core at" \
        "27 C and 1.2 V of each process, as in the trim bench. The ss and ff runs" \
        "take the ss_cold and ff_hot corners of the specification with their" \
        "passive corners, at 27 C and 1.2 V. VTUNE is held at 0.6 V." "" \
        "The sequence is a tester's. The supply ramps with rst_n asserted, reset" \
        "is released, trim rises and start is pulsed. After done the code and miss" \
        "are read, the fuse inputs are set to the code read, rst_n and trim fall," \
        "the supply goes down and up again with rst_n asserted, and reset is" \
        "released with trim low. The bank must then equal the fuses, and the" \
        "model's frequency must be within $limit_pct% of 960 MHz." "" \
        "The co-simulated logic sees rst_n but not the supply, so it keeps its" \
        "state through the model's supply cycle. Power-up behaviour of the logic" \
        "is covered by the Icarus reset test of the logic bench, not by this run." \
        "The bank drive also stays at its levels through the cycle." "" \
        "## Results" "" \
        "The table below gives the result of each process. The frequency is read" \
        "after the power cycle, from 200 to 400 ns after the supply ramp. CPU" \
        "times are for one ngspice thread: the tester run alone, and the whole" \
        "corner with the block runs and the model fit." "" \
        "| Process | Code | Miss | Fuses | Bank | f after cycle (MHz) | Error (%) | Tester run CPU (s) | Corner CPU (s) |" \
        "|---|---|---|---|---|---|---|---|---|" \
        {*}$summary ""]
    if {$failed eq ""} {
        lappend lines "Every process passed." ""
    } else {
        lappend lines "The run failed at [join $failed {, }]." ""
    }
    lappend lines "## Windows" "" \
        "Each process's counting windows are listed below, with the trial code" \
        "and its count of CK4 in 128 reference cycles (target 1280)." \
        {*}$details ""
    vco::spit [file join $vco::root runs tester.md] [join $lines \n]
    if {$failed ne ""} {
        error "tester: the run failed at [join $failed {, }]"
    }
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

if {[info exists tester_library]} {
    return
}
if {[lindex $argv 0] eq "report"} {
    if {[llength $argv] != 2} {
        error "usage: tclsh records/tester.tcl report FOLDER"
    }
    tester::report [file normalize [lindex $argv 1]]
    exit 0
} elseif {$argv ne ""} {
    error "tester: unknown argument $argv"
}

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set process [vco::need SIGNOFF_PROCESS]
set header  [vco::trim_header]
set osdi    [file join $vco::root build models lcvco.osdi]
set rtl     [list [file join $vco::root rtl lcvco_trim.sv] [file join $vco::root rtl lcvco_amp.sv]]

# Parameters at 27 C and 1.2 V, from block runs one after the other, so
# that two corners side by side keep to two ngspice processes.
set decks [list [fit::ac_deck $folder $header $netlist 1.2] \
    [fit::large_deck $folder $header $netlist]]
foreach deck $decks {
    vco::ngspice $deck
}
set params [fit::trim_parameters $folder $osdi]
set fit_cpu 0.0
foreach deck [list {*}$decks [file join $folder model8.sp]] {
    set fit_cpu [expr {$fit_cpu + [vco::cpu_seconds $deck]}]
}

# the tester's sequence on the model
set run [model::trim $folder $osdi $params 1.2 $rtl [file join $folder tester_windows.txt]]
dict with run {}
set result [dict create process $process code $code miss $miss fuse $fuse bank $bank \
    done_us [format %.4f [expr {$done_time * 1e6}]] \
    f_search_mhz [format %.4f [expr {$frequency / 1e6}]] \
    f_cycled_mhz [format %.4f [expr {$cycled_frequency / 1e6}]] \
    cycled_err_pct [format %.4f [expr {($cycled_frequency / $vco::target - 1) * 100}]] \
    trim_cpu_s [format %.1f $cpu_s] fit_cpu_s [format %.1f $fit_cpu]]
tester::write_result [file join $folder tester_result.txt] $result

puts "# parameters\n[fit::report $params]"
foreach key {code miss fuse bank f_cycled_mhz cycled_err_pct trim_cpu_s fit_cpu_s} {
    puts "$key = [dict get $result $key]"
}
set reasons [tester::faults $result]
if {[llength $reasons] > 0} {
    error "tester: $process failed: [join $reasons {; }]"
}
