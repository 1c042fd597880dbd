# ==============================================================================
#  tester_transistor.tcl   Trim logic against the whole transistor circuit
# ==============================================================================
# The search on the whole circuit takes 37 us of simulated time, several
# CPU-hours on one thread, so it is a record and not a sign-off bench. make
# tester-transistor runs it through `signoff sim records/records.toml
# tester_transistor --corner tt`; `tclsh records/tester_transistor.tcl report
# FOLDER ?CPU? ?MODEL_CPU_FILE? ?MODEL_RUN? ?SHORT_CPU SHORT_NS?` writes
# runs/tester_transistor.md from the windows that a run has finished,
# finished or not, with the CPU time of a shorter run of the same deck when
# one is given. The bench tester_rate (make tester-rate) runs the same deck
# for a short time under each of several bridge and step settings, one at a
# time, and writes runs/tester_rate.md; `tclsh records/tester_transistor.tcl
# rate-report FOLDER` writes it again from the runs in FOLDER.

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

# The reference, reset, trim and start sequence and the time limit on done
# are the model trim loop's (scripts/model.tcl).
namespace eval transistor {
    variable after_done    200e-9

    # bridge delays, edges and the maximum step of the deck
    variable settings {
        adc_delay    10e-12
        cosim_delay  10e-12
        clock_edge   100e-12
        bank_edge    100e-12
        step         8e-12
        irreversible 1
        cosim        1
        logic        1
    }

    # rate runs: length, and each setting tried against the deck's own
    variable rate_stop 150e-9
    variable rate_runs {
        deck         {}
        no_logic     {logic 0}
        adc_100p     {adc_delay 100e-12}
        cosim_100p   {cosim_delay 100e-12}
        clock_1n     {clock_edge 1e-9}
        bank_1n      {bank_edge 1e-9}
        step_16p     {step 16e-12}
        reversible   {irreversible 0}
        no_cosim     {cosim 0}
    }
}

# The harness with benches/sources.spice written in and its bit sources
# taken out: the logic drives the bits through the same 1 kohm with 100 ps
# edges.
proc transistor::harness {header} {
    vco::harness_without $header {{{^vb[0-4]\s} 10 "bit sources"}}
}

# changes: settings that differ from transistor::settings; stop: the end of a
# short run, which then writes no waveform. With logic 0 the bits keep the
# harness's own sources at code 0 and there is no digital part.
proc transistor::deck {folder header netlist image {changes {}} {stop ""} {name tester}} {
    variable after_done
    variable settings
    foreach key [dict keys $changes] {
        if {![dict exists $settings $key]} {
            error "tester: unknown setting $key (known: [join [dict keys $settings]])"
        }
    }
    dict with settings {}
    dict with changes {}
    foreach name_ {ref_period reset_release trim_rise start_rise start_fall done_limit} {
        set $name_ [set model::$name_]
    }
    set high [format %.6g [expr {$ref_period / 2 - $clock_edge}]]
    set deck [file join $folder $name.sp]
    set lines [list \
        "* lcvco trim logic against the whole circuit" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params 0]]
    if {$logic} {
        lappend lines [harness $header]
    } else {
        lappend lines [vco::harness $header 0.6 1]
    }
    lappend lines ".param kick=1m" ""
    if {$logic} {
        lappend lines \
            "* reference, reset, trim and start" \
            "vclk    clk  0  pulse(0 1.2 [expr {$ref_period / 2}] $clock_edge $clock_edge $high $ref_period)" \
            "vrst    rst  0  pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] 1.2)" \
            "vtrim   trm  0  pwl(0 0 $trim_rise 0 [expr {$trim_rise + 100e-12}] 1.2)" \
            "vstart  stt  0  pwl(0 0 $start_rise 0 [expr {$start_rise + 100e-12}] 1.2\
                $start_fall 1.2 [expr {$start_fall + 100e-12}] 0)" \
            "acontrol  \[clk rst trm stt ck4 0 0 0 0 0\] \[ref rst_n trim start c4d f4 f3 f2 f1 f0\]  logic_in" \
            ".model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=$adc_delay fall_delay=$adc_delay" \
            "" \
            "* trim logic in Icarus, bank to the bit inputs through 1 kohm"
        if {$cosim} {
            lappend lines \
                "atrim   \[ref rst_n trim start c4d f4 f3 f2 f1 f0\] \[k4 k3 k2 k1 k0 c4 c3 c2 c1 c0 dn ms\]  trim_logic" \
                ".model trim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=$cosim_delay[expr {$irreversible == 1 ? "" : " irreversible=$irreversible"}]"
        } else {
            # buffers from the fuse inputs in place of the logic, for the rate runs
            foreach bit {4 3 2 1 0} {
                lappend lines "ak$bit  f$bit  k$bit  fuse_buffer"
            }
            lappend lines "adn  f0  dn  fuse_buffer" \
                ".model fuse_buffer d_buffer rise_delay=$cosim_delay fall_delay=$cosim_delay"
        }
        lappend lines \
            "abank   \[k0 k1 k2 k3 k4 dn\] \[bs0 bs1 bs2 bs3 bs4 done\]  bank_out" \
            ".model bank_out dac_bridge out_low=0 out_high=1.2 t_rise=$bank_edge t_fall=$bank_edge" \
            ""
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames"
    if {$stop ne ""} {
        lappend lines "save v(lp)" "tran 10p $stop 0 $step"
    } else {
        lappend lines \
            "save v(done)" \
            "stop when v(done) > 0.6" \
            "tran 10p [expr {$done_limit + $after_done}] 0 $step" \
            "let last = length(time) - 1" \
            "let paused = time\[last\]" \
            "print paused" \
            "if paused < $done_limit" \
            "  delete all" \
            "  save v(lp) v(ln) v(ck4)" \
            "  let until = paused + $after_done" \
            "  stop when time > \$&until" \
            "  resume" \
            "  wrdata [file join $folder tester.txt] v(lp) v(ln) v(ck4)" \
            "end" \
            "eprint dn ms c4 c3 c2 c1 c0"
    }
    lappend lines ".endc" ".end"
    vco::spit $deck [join $lines \n]
    return $deck
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc transistor::windows {folder} {
    set path [file join $folder tester_windows.txt]
    if {![file readable $path]} {
        return {}
    }
    model::windows [vco::slurp $path]
}

# cpu: the run's CPU seconds so far when it has not finished; model: the
# .cpu file of the model's trim loop at the same process, for the speed
# comparison.
proc transistor::report {folder {cpu ""} {model ""} {model_run ""} {short_cpu ""} {short_ns ""}} {
    set rows [windows $folder]
    set result {}
    if {[file readable [file join $folder result.txt]]} {
        set result [vco::slurp [file join $folder result.txt]]
    }
    set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
    set place [string map [list $vco::root/ ""] $folder]
    set lines [list "# Trim logic against the whole transistor circuit" "" \
        "Generated by records/tester_transistor.tcl (make tester-transistor) at commit $commit from the run" \
        "in $place, on the extracted core at tt, 27 C and 1.2 V, VTUNE 0.6 V." \
        "The logic runs in Icarus through d_cosim and counts the transistor" \
        "divider's CK4, with one ngspice thread." ""]
    if {[llength $rows] == 0} {
        lappend lines "The run finished no counting window." ""
    } else {
        lappend lines "Each counting window that the run finished is listed below." "" \
            "| Time (us) | Window | Trial code | Count | Frequency (MHz) |" \
            "|---|---|---|---|---|"
        foreach row $rows {
            if {[lindex $row 0] eq "window"} {
                lassign $row - time window trial count
                lappend lines [format "| %.3f | %d | %d | %d | %.2f |" [expr {$time * 1e6}] \
                    $window $trial $count [expr {$count * 0.75}]]
            }
        }
        lappend lines ""
    }
    if {$result ne ""} {
        lappend lines {*}[split [string trim $result] \n] ""
    } else {
        lappend lines "The run had not finished when this record was written, so no code" \
            "was chosen on transistors yet." ""
    }
    if {$cpu ne "" && [llength $rows] == 0} {
        lappend lines [format "When this record was written the run had taken %.0f CPU seconds." $cpu] ""
    } elseif {$cpu ne ""} {
        set simulated [expr {[lindex $rows end 1] * 1e6}]
        lappend lines [format "When this record was written the run had taken %.0f CPU seconds for\n%.2f us of simulated time, %.0f CPU seconds a microsecond, which puts\nthe whole search (37 us) near %.1f CPU-hours." \
            $cpu $simulated [expr {$cpu / $simulated}] [expr {37 * $cpu / $simulated / 3600}]] ""
    }
    if {$short_cpu ne ""} {
        lappend lines [format "A separate run of the same deck stopped at %.0f ns took %.0f CPU seconds,\n%.2f CPU seconds a nanosecond from the supply ramp, which puts the whole\nsearch near %.0f CPU-hours." \
            $short_ns $short_cpu [expr {double($short_cpu) / $short_ns}] [expr {37e3 * $short_cpu / $short_ns / 3600}]] ""
    }
    if {$model ne ""} {
        lappend lines [format "The model with the same logic searched in %.0f CPU seconds on one\nthread (trim bench at tt, %s)." \
            [vco::cpu_seconds [file rootname $model].sp] \
            [expr {$model_run eq "" ? [file dirname $model] : $model_run}]] ""
    }
    lappend lines "Short runs of the same deck under other bridge and step settings are in" \
        "runs/tester_rate.md (make tester-rate)." ""
    vco::spit [file join $vco::root runs tester_transistor.md] [join $lines \n]
}

# Time points of a finished transient, from its log.
proc transistor::data_rows {text} {
    set counts [regexp -all -inline -line {^No\. of Data Rows : (\d+)\s*$} $text]
    if {[llength $counts] != 2} {
        error "tester: the log holds [expr {[llength $counts] / 2}] data row counts, not one"
    }
    return [lindex $counts 1]
}

# Every rate run in the folder, in the order of rate_runs, with its CPU
# time and time points.
proc transistor::rate_report {folder} {
    variable settings
    variable rate_runs
    variable rate_stop
    set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
    set place [string map [list $vco::root/ ""] $folder]
    set ns [format %.0f [expr {$rate_stop * 1e9}]]
    set lines [list "# Speed of the transistor tester deck" "" \
        "Generated by records/tester_transistor.tcl rate (make tester-rate) at commit" \
        "$commit from the runs in $place, at tt, 27 C and 1.2 V. Each run is the deck" \
        "of make tester-transistor stopped at $ns ns with one setting changed, one run at" \
        "a time on one ngspice thread. The rate is the run's CPU seconds over its" \
        "simulated nanoseconds, parsing and the supply ramp included. The logic is" \
        "held in reset for the whole run. CPU times on a shared machine vary from" \
        "run to run, so the time points show best what a setting changes." "" \
        "| Run | Setting | Time points | CPU (s) | CPU s/ns |" "|---|---|---|---|---|"]
    set found 0
    dict for {name changes} $rate_runs {
        set deck [file join $folder rate_$name.sp]
        if {![file exists [file rootname $deck].cpu]} {
            continue
        }
        set text [vco::checked_log $deck]
        set cpu [vco::cpu_seconds $deck]
        set words {}
        dict for {key value} $changes {
            lappend words "$key = $value"
        }
        if {$words eq ""} {
            set words [list "the deck's own"]
        }
        lappend lines [format "| %s | %s | %d | %.0f | %.3f |" $name [join $words ", "] \
            [data_rows $text] $cpu [expr {$cpu / ($rate_stop * 1e9)}]]
        incr found
    }
    if {$found == 0} {
        error "tester: $folder holds no finished rate run"
    }
    lappend lines "" "The deck's own settings are [join [lmap {key value} $settings {string cat "$key = $value"}] {, }]." ""
    vco::spit [file join $vco::root runs tester_rate.md] [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

if {[info exists tester_library]} {
    return
}
if {[lindex $argv 0] eq "report"} {
    lassign $argv - folder cpu model model_run short_cpu short_ns
    transistor::report [file normalize $folder] $cpu $model $model_run $short_cpu $short_ns
    exit 0
} elseif {[lindex $argv 0] eq "rate-report"} {
    transistor::rate_report [file normalize [lindex $argv 1]]
    exit 0
}

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set header  [vco::trim_header]

set image [file join $folder lcvco_trim.vvp]
if {[catch {exec iverilog -g2012 -s lcvco_trim_tester -o $image \
        "-DWINDOWS_FILE=\"[file join $folder tester_windows.txt]\"" \
        [file join $vco::root benches lcvco_trim_tester.sv] \
        [file join $vco::root benches lcvco_trim_cosim.sv] \
        [file join $vco::root rtl lcvco_trim.sv] \
        [file join $vco::root rtl lcvco_amp.sv]} message]} {
    error "tester: iverilog failed: $message"
}

# short runs under each setting, one at a time
if {[lindex $argv 0] eq "rate"} {
    set names [lrange $argv 1 end]
    if {$names eq ""} {
        set names [dict keys $transistor::rate_runs]
    }
    foreach name $names {
        if {![dict exists $transistor::rate_runs $name]} {
            error "tester: no rate run $name (known: [join [dict keys $transistor::rate_runs]])"
        }
        set deck [transistor::deck $folder $header $netlist $image \
            [dict get $transistor::rate_runs $name] $transistor::rate_stop rate_$name]
        vco::ngspice $deck
        set cpu [vco::cpu_seconds $deck]
        puts "rate_$name = [format %.4f [expr {$cpu / ($transistor::rate_stop * 1e9)}]]"
    }
    transistor::rate_report $folder
    exit 0
} elseif {$argv ne ""} {
    error "tester: unknown argument $argv"
}

set deck [transistor::deck $folder $header $netlist $image]
set start [clock seconds]
set text [vco::ngspice $deck]
set cpu [vco::cpu_seconds $deck]

set rows [model::events $text {dn ms c4 c3 c2 c1 c0}]
lassign [lindex $rows end] last values
if {[lindex $values 0] ne "1" || "U" in $values} {
    error "tester: the search did not finish ([join $values])"
}
set code [expr "0b[join [lrange $values 2 6] {}]"]
set data [measure::read_waveform [file join $folder tester.txt] {time v(lp) v(ln) v(ck4)}]
set times [measure::column $data time]
set stop [lindex $times end]
set ck4 [measure::clock_frequency $data v(ck4) 0.6 [expr {$stop - 150e-9}] $stop 20]
set error [expr {(4 * $ck4 / $vco::target - 1) * 100}]

set summary [format "The search chose code %d (miss %s). After done, CK4 times 4 read %.3f MHz,\n%+.3f%% from 960 MHz. The run took %.0f CPU seconds." \
    $code [lindex $values 1] [expr {4 * $ck4 / 1e6}] $error $cpu]
vco::spit [file join $folder result.txt] $summary
transistor::report $folder
puts "code = $code"
puts "tester_err_pct = [format %.4f $error]"
puts "cpu_s = [format %.0f $cpu]"
