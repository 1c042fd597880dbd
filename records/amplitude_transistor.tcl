# ==============================================================================
#  amplitude_transistor.tcl   Amplitude loop against the whole transistor circuit
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

namespace eval amplitude {
    # inductor series resistance (ohm), Q 16
    variable rs 1.885

    # The bank code that the trim bench keeps at ss (README, trim table). The
    # swing hardly moves with the bank code, and a search of its own would
    # add a prediction and two transients ahead of the long run.
    variable bank_code 13

    # reference, bridges and step (s)
    variable clock_edge   100e-12
    variable bridge_delay 10e-12
    variable code_edge    100e-12
    variable step         8e-12

    # Reset and run length (s). rst_n rises once the swing has settled at
    # code 5 (77 ns at ss_cold), so the loop's first read at 479 ns sees it.
    # Reads follow every 333 ns, so the loop reaches code 0 at the read near
    # 2.15 us and judges it at 2.48 us. A run that is still stepping at the
    # limit has not settled.
    variable reset_release 100e-9
    variable run_limit     2.6e-6
    variable after_settle  100e-9

    # cycle peaks averaged for the swing at each code, before it steps
    variable swing_window 100e-9
}

# The harness with benches/sources.spice written in and its tail code and
# clock sources taken out: the logic drives A2..A0 through the same 1 kohm,
# and the deck's own clock runs the comparators.
proc amplitude::harness {header} {
    vco::harness_without $header {
        {{^va[0-2]\s} 6 "tail code sources"}
        {{^(vck|rck)\s} 2 "the comparators' clock"}
    }
}

proc amplitude::deck {folder header netlist image vdd stress nodes} {
    variable rs
    variable bank_code
    variable clock_edge
    variable bridge_delay
    variable code_edge
    variable step
    variable reset_release
    variable run_limit
    variable after_settle
    set period [expr {1.0 / 24e6}]
    set high [format %.6g [expr {$period / 2 - $clock_edge}]]
    set release $reset_release
    set half [format %.6g [expr {$vdd / 2.0}]]
    set deck [file join $folder amplitude.sp]
    set wave [file join $folder amplitude.txt]
    set saves [list v(settled) v(lp) v(ln) v(xdut.dh) v(xdut.dl) v(xdut.ref) {*}[lmap node $nodes {string cat v( $node )}]]

    set lines [list \
        "* lcvco amplitude loop against the whole circuit" \
        $header \
        ".include \"$netlist\"" \
        [vco::code_params $bank_code] \
        [harness $header] \
        ".param rs=$rs" \
        "" \
        "* The top's own detector and comparators give AHI and ALO, each" \
        "* loaded by the harness's inverter." \
        "" \
        "* reference and reset" \
        "vclk  clk  0  pulse(0 {vdd} [expr {$period / 2}] $clock_edge $clock_edge $high $period)" \
        "vrst  rst  0  pwl(0 0 $release 0 [expr {$release + 100e-12}] {vdd})" \
        "alogic_in  \[clk rst ens ahi alo\] \[d_clk d_rst d_en d_high d_low\]  logic_in" \
        ".model logic_in adc_bridge in_low=$half in_high=$half rise_delay=$bridge_delay fall_delay=$bridge_delay" \
        "" \
        "* trim logic in Icarus" \
        "atrim  \[d_clk d_rst d_en d_high d_low\] \[d_a2 d_a1 d_a0 d_settled\]  trim_logic" \
        ".model trim_logic d_cosim simulation=\"ivlng\" sim_args=\[\"$image\"\] delay=$bridge_delay" \
        "acode  \[d_a0 d_a1 d_a2 d_settled\] \[u_a0 u_a1 u_a2 settled\]  code_out" \
        ".model code_out dac_bridge out_low=0 out_high=1 t_rise=$code_edge t_fall=$code_edge" \
        "" \
        "* The code bits follow the supply on its ramp, as the harness's own" \
        "* sources do, so that no gate sees a level above VDD." \
        "ba0  as0  0  v=v(u_a0)*v(sup)" \
        "ba1  as1  0  v=v(u_a1)*v(sup)" \
        "ba2  as2  0  v=v(u_a2)*v(sup)" \
        "" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "stop when v(settled) > 0.5" \
        "save [join $saves]" \
        "tran 10p $run_limit 0 $step" \
        "let last = length(time) - 1" \
        "let paused = time\[last\]" \
        "print paused" \
        "if paused < [expr {$run_limit - $after_settle}]" \
        "  delete 1" \
        "  let until = paused + $after_settle" \
        "  stop when time > \$&until" \
        "  resume" \
        "end" \
        "let swing = v(lp) - v(ln)" \
        "wrdata $wave swing v(xdut.dh) v(xdut.dl) v(xdut.ref)" \
        {*}$stress \
        ".endc" \
        ".end"]
    vco::spit $deck [join $lines \n]
    return $deck
}

# ------------------------------------------------------------------------------
#  Code log and swing
# ------------------------------------------------------------------------------

# Rows of the logic's code log: {code TIME CODE} and
# {read TIME CODE HIGH LOW}, times in seconds.
proc amplitude::codes {folder} {
    set path [file join $folder amplitude_codes.txt]
    if {![file readable $path]} {
        return {}
    }
    set rows {}
    foreach line [split [vco::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^(\S+) code ([0-7])$} $line -> time code]} {
            lappend rows [list code [expr {$time * 1e-9}] $code]
        } elseif {[regexp {^(\S+) read code ([0-7]) high ([01]) low ([01])$} $line -> time code high low]} {
            lappend rows [list read [expr {$time * 1e-9}] $code $high $low]
        } else {
            error "amplitude: can't read the code log line \"$line\""
        }
    }
    return $rows
}

# Each code the tail held, as {code from to}, the last one up to stop.
proc amplitude::spans {rows stop} {
    set spans {}
    foreach row $rows {
        if {[lindex $row 0] ne "code"} {
            continue
        }
        lassign $row - time code
        if {[llength $spans] > 0} {
            lset spans end 2 $time
        }
        lappend spans [list $code $time $stop]
    }
    return $spans
}

# Mean cycle peak of the swing over the window that ends each span, with
# the detector's levels at that end.
proc amplitude::span_swings {data spans} {
    variable swing_window
    set times [measure::column $data time]
    set peaks [measure::cycle_peaks $times [measure::column $data swing]]
    set result {}
    foreach span $spans {
        lassign $span code from to
        set start [expr {max($from, $to - $swing_window)}]
        set values {}
        foreach peak $peaks {
            lassign $peak time value
            if {$time >= $start && $time <= $to} {
                lappend values $value
            }
        }
        if {[llength $values] < 10} {
            error "amplitude: [llength $values] cycles of code $code before\
                [measure::ns $to] ns, 10 needed"
        }
        set swing [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        set levels {}
        foreach name {v(xdut.dh) v(xdut.dl) v(xdut.ref)} {
            lappend levels [measure::value_at $times [measure::column $data $name] $to]
        }
        lappend result [list $code $from $to $swing {*}$levels]
    }
    return $result
}

# ------------------------------------------------------------------------------
#  Record
# ------------------------------------------------------------------------------

proc amplitude::report {folder {cpu ""} {simulated ""}} {
    set rows [codes $folder]
    set result {}
    if {[file readable [file join $folder result.txt]]} {
        set result [vco::slurp [file join $folder result.txt]]
    }
    set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
    set place [string map [list $vco::root/ ""] $folder]
    set lines [list "# Amplitude loop against the whole transistor circuit" "" \
        "Generated by records/amplitude_transistor.tcl (make amplitude-transistor) at" \
        "commit $commit from the run in $place, with" \
        "`signoff sim records/records.toml amplitude_transistor --corner ss_cold`." \
        "The corner is ss_cold (ss, 1.08 V, -40 C), the inductor's Q is 16" \
        "(rs 1.885 ohm), the bank code is $amplitude::bank_code and VTUNE is 0.6 V." \
        "Every block of the top, the peak detector and the two comparators among" \
        "them, is its extraction as in the start bench. The RTL" \
        "lcvco_trim runs in Icarus through d_cosim, clocked at 24 MHz with 100 ps" \
        "edges, with update, trim and start low and rst_n released at 100 ns." \
        "One ngspice thread ran the deck." ""]
    if {[llength $rows] == 0} {
        lappend lines "The logic logged no code." ""
    } else {
        lappend lines "The code log of the logic is listed below. A read row is a flag read" \
            "of the free mode, with the code it judged." "" \
            "| Time (ns) | Event | Code | amp_high | amp_low |" "|---|---|---|---|---|"
        foreach row $rows {
            if {[lindex $row 0] eq "code"} {
                lassign $row - time code
                lappend lines [format "| %.1f | code | %d | | |" [expr {$time * 1e9}] $code]
            } else {
                lassign $row - time code high low
                lappend lines [format "| %.1f | read | %d | %d | %d |" [expr {$time * 1e9}] $code $high $low]
            }
        }
        lappend lines ""
    }
    if {$result ne ""} {
        lappend lines {*}[split [string trim $result] \n] ""
    } else {
        lappend lines "The run had not finished when this record was written, so it gives" \
            "no swing and no settled code." ""
        if {$cpu ne ""} {
            lappend lines [format "It had taken %.0f CPU seconds by then%s." $cpu \
                [expr {$simulated eq "" ? "" : [format ", for %.0f ns of simulated time" $simulated]}]] ""
        }
    }
    vco::spit [file join $vco::root runs amplitude_transistor.md] [join $lines \n]
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

if {[lindex $argv 0] eq "report"} {
    lassign $argv - folder cpu simulated
    amplitude::report [file normalize $folder] $cpu $simulated
    exit 0
} elseif {$argv ne ""} {
    error "amplitude: unknown argument $argv"
}

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set vdd     [vco::need SIGNOFF_VDD]
set header  [vco::point_header]

set image [file join $folder lcvco_amp.vvp]
file delete [file join $folder amplitude_codes.txt] [file join $folder result.txt]
if {[catch {exec iverilog -g2012 -s lcvco_amp_record -o $image \
        "-DCODES_FILE=\"[file join $folder amplitude_codes.txt]\"" \
        [file join $vco::root benches lcvco_amp_record.sv] \
        [file join $vco::root rtl lcvco_trim.sv] \
        [file join $vco::root rtl lcvco_amp.sv]} message]} {
    error "amplitude: iverilog failed: $message"
}

lassign [vco::stress_lines $netlist] found stress nodes
set deck [amplitude::deck $folder $header $netlist $image $vdd $stress $nodes]
set text [vco::ngspice $deck]
set cpu [vco::cpu_seconds $deck]

set data [measure::read_waveform [file join $folder amplitude.txt] {time swing v(xdut.dh) v(xdut.dl) v(xdut.ref)}]
set stop [lindex [measure::column $data time] end]
set rows [amplitude::codes $folder]
set spans [amplitude::span_swings $data [amplitude::spans $rows $stop]]
lassign [vco::worst_stress $text $found] stress_v where

set table [list "The swing at each code is the mean cycle peak of V(LP,LN) over the" \
    "last 100 ns that the code held, with the detector's levels at its end." "" \
    "| Code | From (ns) | To (ns) | Swing (V) | DH (V) | DL (V) | REF (V) |" \
    "|---|---|---|---|---|---|---|"]
foreach span $spans {
    lassign $span code from to swing dh dl ref
    lappend table [format "| %d | %.1f | %.1f | %.4f | %.4f | %.4f | %.4f |" \
        $code [expr {$from * 1e9}] [expr {$to * 1e9}] $swing $dh $dl $ref]
}
lassign [lindex $spans end] code - - swing
# settled: the last flag read found both flags low at the code held
set settled 0
foreach row $rows {
    if {[lindex $row 0] eq "read"} {
        lassign $row - read_time read_code high low
        set settled [expr {$read_code == $code && !$high && !$low}]
    }
}
if {$settled} {
    set verdict [format "The loop settled at code %d, where the read at %.1f ns found both flags\nlow. The swing there was %.4f V over the last 100 ns of the run." \
        $code [expr {$read_time * 1e9}] $swing]
} else {
    set verdict [format "The loop did not settle by %.0f ns. It held code %d at the end, with a\nswing of %.4f V over the last 100 ns." \
        [expr {$stop * 1e9}] $code $swing]
}
set summary [join [list {*}$table "" $verdict "" \
    [format "The largest device stress over the whole run was %.4f V (%s)." $stress_v $where] "" \
    [format "The run took %.0f CPU seconds on one thread for %.1f ns of simulated time,\n%.2f CPU seconds a nanosecond." $cpu [expr {$stop * 1e9}] [expr {$cpu / ($stop * 1e9)}]]] \n]
vco::spit [file join $folder result.txt] $summary
amplitude::report $folder
file delete [file join $folder amplitude.txt]

puts "settled = $settled"
puts "code = $code"
puts "swing_v = [format %.4f $swing]"
puts "stress_v = [format %.4f $stress_v]"
puts "worst stress at $where"
puts "cpu_s = [format %.0f $cpu]"
if {!$settled} {
    exit 1
}
