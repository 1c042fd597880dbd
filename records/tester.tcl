# ==============================================================================
#  tester.tcl   Trim logic against the whole transistor circuit
# ==============================================================================
# The search on the whole circuit takes 37 us of simulated time, several
# CPU-hours on one thread, so it is a record and not a sign-off bench. make
# tester runs it through `signoff sim records/records.toml tester --corner
# tt`; `tclsh records/tester.tcl report FOLDER ?CPU? ?MODEL_CPU_FILE?
# ?MODEL_RUN? ?SHORT_CPU SHORT_NS?` writes runs/tester.md from the windows
# that a run has finished, finished or not, with the CPU time of a shorter
# run of the same deck when one is given.

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

# The reference, reset, trim and start sequence and the time limit on done
# are the model trim loop's (scripts/model.tcl).
namespace eval tester {
    variable after_done    200e-9
}

# The harness with benches/sources.spice written in and its bit sources
# taken out: the logic drives the bits through the same 1 kohm with 100 ps
# edges.
proc tester::harness {header} {
    set sources [file join $vco::root benches sources.spice]
    set kept {}
    set dropped 0
    foreach line [split [vco::slurp $sources] \n] {
        if {[regexp {^vb[0-4]\s} $line]} {
            incr dropped
        } else {
            lappend kept $line
        }
    }
    if {$dropped != 10} {
        error "tester: $sources holds $dropped bit sources, not two sets of five"
    }
    set lines {}
    set found 0
    foreach line [split [vco::harness $header 0.6 1] \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]
                && [file normalize $path] eq [file normalize $sources]} {
            lappend lines {*}$kept
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "tester: benches/harness.spice does not include $sources once"
    }
    join $lines \n
}

proc tester::deck {folder header netlist image} {
    variable after_done
    foreach name {ref_period reset_release trim_rise start_rise start_fall done_limit} {
        set $name [set model::$name]
    }
    set high [format %.6g [expr {$ref_period / 2 - 100e-12}]]
    set deck [file join $folder tester.sp]
    vco::spit $deck [join [list \
        "* lcvco trim logic against the whole circuit" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params 0] \
        [harness $header] \
        ".param kick=1m" \
        "" \
        "* reference, reset, trim and start" \
        "vclk    clk  0  pulse(0 1.2 [expr {$ref_period / 2}] 100p 100p $high $ref_period)" \
        "vrst    rst  0  pwl(0 0 $reset_release 0 [expr {$reset_release + 100e-12}] 1.2)" \
        "vtrim   trm  0  pwl(0 0 $trim_rise 0 [expr {$trim_rise + 100e-12}] 1.2)" \
        "vstart  stt  0  pwl(0 0 $start_rise 0 [expr {$start_rise + 100e-12}] 1.2\
            $start_fall 1.2 [expr {$start_fall + 100e-12}] 0)" \
        "acontrol  \[clk rst trm stt ck4 0 0 0 0 0\] \[ref rst_n trim start c4d f4 f3 f2 f1 f0\]  logic_in" \
        ".model logic_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p" \
        "" \
        "* trim logic in Icarus, bank to the bit inputs through 1 kohm" \
        "atrim   \[ref rst_n trim start c4d f4 f3 f2 f1 f0\] \[k4 k3 k2 k1 k0 c4 c3 c2 c1 c0 dn ms\]  trim_logic" \
        ".model trim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=10p" \
        "abank   \[k0 k1 k2 k3 k4 dn\] \[bs0 bs1 bs2 bs3 bs4 done\]  bank_out" \
        ".model bank_out dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(done)" \
        "stop when v(done) > 0.6" \
        "tran 10p [expr {$done_limit + $after_done}] 0 $vco::step" \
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
        "eprint dn ms c4 c3 c2 c1 c0" \
        ".endc" \
        ".end" \
    ] \n]
    return $deck
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc tester::windows {folder} {
    set path [file join $folder tester_windows.txt]
    set rows {}
    if {[file readable $path]} {
        foreach line [split [vco::slurp $path] \n] {
            if {[regexp {^(\d+) window (\d+) trial (\d+) count (\d+)$} $line -> time window trial count]} {
                lappend rows [list window $time $window $trial $count]
            } elseif {[regexp {^(\d+) done code (\d+) miss (\d+)$} $line -> time code miss]} {
                lappend rows [list done $time $code $miss]
            } elseif {[string trim $line] ne ""} {
                error "tester: can't read \"$line\" in $path"
            }
        }
    }
    return $rows
}

# cpu: the run's CPU seconds so far when it has not finished; model: the
# .cpu file of the model's trim loop at the same process, for the speed
# comparison.
proc tester::report {folder {cpu ""} {model ""} {model_run ""} {short_cpu ""} {short_ns ""}} {
    set rows [windows $folder]
    set result {}
    if {[file readable [file join $folder result.txt]]} {
        set result [vco::slurp [file join $folder result.txt]]
    }
    set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
    set place [string map [list $vco::root/ ""] $folder]
    set lines [list "# Trim logic against the whole transistor circuit" "" \
        "Generated by records/tester.tcl (make tester) at commit $commit from the run" \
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
                lappend lines [format "| %.3f | %d | %d | %d | %.2f |" [expr {$time / 1e6}] \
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
        set simulated [expr {[lindex $rows end 1] / 1e6}]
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
    vco::spit [file join $vco::root runs tester.md] [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

if {[lindex $argv 0] eq "report"} {
    lassign $argv - folder cpu model model_run short_cpu short_ns
    tester::report [file normalize $folder] $cpu $model $model_run $short_cpu $short_ns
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
        [file join $vco::root rtl lcvco_trim.sv]} message]} {
    error "tester: iverilog failed: $message"
}
set deck [tester::deck $folder $header $netlist $image]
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
tester::report $folder
puts "code = $code"
puts "tester_err_pct = [format %.4f $error]"
puts "cpu_s = [format %.0f $cpu]"
