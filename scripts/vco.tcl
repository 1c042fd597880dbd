# ==============================================================================
#  vco.tcl   Deck writing, ngspice runs and the bench trim search
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval vco {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable target 960e6
    variable step 8p

    # Frequency window of a transient, which ends the run, and the whole
    # cycles that it must hold: 50 down to 833 MHz, counted from the first
    # rising crossing after 90 ns.
    variable window {90e-9 152e-9}
    variable cycles 50

    # Matrix solver of the transient decks. KLU ran a 152 ns run of the
    # whole circuit in 204 CPU s against 231 s with Sparse 1.3, with the
    # same frequency to 0.00001% and supply current to 0.05%. It stays out
    # of the AC and noise decks: KLU breaks .noise.
    variable solver ".options klu"

    # a search confirms at most this many codes by transient
    variable max_transients 6

    # The swing-averaged varactor holds less than its small-signal value, so
    # the transient runs above the AC resonance at the trimmed code, by an
    # amount that follows the process. The factor only picks the first pair
    # to confirm and the walk corrects a wrong guess, but every wrong guess
    # costs a 152 ns transient. Ratios at the trimmed code, 27 C and 1.2 V:
    # tt 1.0139, ss 1.0044, ff 1.0180 extracted, and 0.1% less on the
    # schematic (signoff run of lcvco.toml, 2026-12-23).
    variable ac_scale
    array set ac_scale {tt 1.0134 ss 1.0039 ff 1.0176 other 1.012}
}

proc vco::ac_scale {} {
    variable ac_scale
    set process [expr {[info exists ::env(SIGNOFF_PROCESS)] ? $::env(SIGNOFF_PROCESS) : ""}]
    if {[info exists ac_scale($process)]} {
        return $ac_scale($process)
    }
    return $ac_scale(other)
}

# ------------------------------------------------------------------------------
#  Environment from signoff
# ------------------------------------------------------------------------------

proc vco::need {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "vco: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

proc vco::slurp {path} {
    if {![file readable $path]} {
        error "vco: can't read $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc vco::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# The header's own .temp and vdd are replaced, not overridden, so that the
# trim condition holds for every device card that reads them.
proc vco::header_at {header vdd temp} {
    set text [slurp $header]
    set count_temp [regsub -all -line {^\.temp\s+\S+\s*$} $text ".temp $temp" text]
    set count_vdd [regsub -all -line {^\.param\s+vdd\s*=\s*\S+\s*$} $text ".param vdd=$vdd" text]
    if {$count_temp != 1 || $count_vdd != 1} {
        error "vco: $header holds $count_temp .temp and $count_vdd vdd lines, not one each"
    }
    return $text
}

# A netlist file with its .include lines replaced by the files they name,
# relative to its folder, so that the device stress search reads every
# subcircuit.
proc vco::inlined {path} {
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines [inlined [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Start and end of subcircuit NAME in a netlist text, as string indices of
# its .subckt line and of the end of its .ends line; an error if it is not
# there.
proc vco::subckt_range {text name} {
    set lower "\n[string tolower $text]"
    set first [string first "\n.subckt [string tolower $name] " $lower]
    if {$first < 0} {
        error "vco: the netlist holds no $name subcircuit"
    }
    set last [string first "\n.ends" $lower [expr {$first + 1}]]
    if {$last < 0} {
        error "vco: the $name subcircuit has no .ends"
    }
    set end [string first "\n" $lower [expr {$last + 1}]]
    if {$end < 0} {
        set end [string length $lower]
    }
    list $first [expr {$end - 1}]
}

proc vco::subckt_text {text name} {
    lassign [subckt_range $text $name] first last
    string range $text $first $last
}

proc vco::without_subckt {text name} {
    lassign [subckt_range $text $name] first last
    string cat [string range $text 0 [expr {$first - 1}]] [string range $text [expr {$last + 1}] end]
}

# ------------------------------------------------------------------------------
#  Deck pieces
# ------------------------------------------------------------------------------

# Code bits as parameters; a bit follows the supply through 1 kohm.
proc vco::code_params {code} {
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines ".param b$bit=[expr {($code >> $bit) & 1}]"
    }
    return [join $lines \n]
}

# .param lines of a deck text as a dict of name -> value, in file order.
proc vco::params {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.param\s+(.*)$} [string trim $line] -> body]} {
            foreach {-> name value} [regexp -all -inline {(\w+)\s*=\s*(\{[^\}]*\}|\S+)} $body] {
                dict set result [string tolower $name] $value
            }
        }
    }
    return $result
}

# The bench around the circuit, from benches/NAME.spice with its paths made
# whole: harness (the whole circuit) or tank (core, buffer and inductor,
# with CK1 loaded as by the first divider). ramp: VDD and IREF ramp from 0
# in 20 ns, else they are DC and the run starts from the operating point.
# The leaf cells come from the bench's netlist, so the harness keeps no
# include of cells/, only the benches' own top, which no netlist holds. The header's own values
# of the bench conditions are set again after the harness, so that they
# reach the circuit, and a header parameter that no bench source reads
# fails.
proc vco::harness {header vtune ramp {name harness}} {
    variable root
    set folder $root/benches
    set lines {}
    foreach line [split [slurp $folder/$name.spice] \n] {
        # includes are relative to the harness's own folder
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> path]} {
            if {[file tail [file dirname $path]] eq "cells"} {
                continue
            }
            set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $path]
            set line ".include [file normalize [file join $folder $path]]"
        }
        lappend lines $line
    }

    set conditions [params [slurp $folder/conditions.spice]]
    set overrides {}
    dict for {name value} [params $header] {
        if {$name eq "vdd" || [string match signoff_spare* $name]} {
            continue
        }
        if {![dict exists $conditions $name]} {
            error "vco: the header sets $name, which no source of the bench reads\
                (bench conditions: [join [dict keys $conditions]])"
        }
        lappend overrides ".param $name=$value"
    }
    if {![dict exists [params $header] vdd]} {
        error "vco: the header sets no vdd"
    }
    return ".param ramp=$ramp vtune=$vtune\n[join $lines \n]\n[join $overrides \n]"
}

# The harness with benches/sources.spice written in and some of its sources
# taken out, for a deck whose own logic drives those nodes. drops is a list
# of {pattern count what}: each pattern must match exactly count lines.
proc vco::harness_without {header drops} {
    variable root
    set sources [file join $root benches sources.spice]
    set kept {}
    set counts {}
    foreach line [split [slurp $sources] \n] {
        set dropped 0
        foreach drop $drops {
            lassign $drop pattern
            if {[regexp $pattern $line]} {
                dict incr counts $pattern
                set dropped 1
                break
            }
        }
        if {!$dropped} {
            lappend kept $line
        }
    }
    foreach drop $drops {
        lassign $drop pattern count what
        set found [expr {[dict exists $counts $pattern] ? [dict get $counts $pattern] : 0}]
        if {$found != $count} {
            error "vco: $sources holds $found lines of $what, not $count"
        }
    }
    set lines {}
    set found 0
    foreach line [split [harness $header 0.6 1] \n] {
        if {[regexp {^\.include\s+(\S+)$} $line -> path]
                && [file normalize $path] eq [file normalize $sources]} {
            lappend lines {*}$kept
            incr found
        } else {
            lappend lines $line
        }
    }
    if {$found != 1} {
        error "vco: benches/harness.spice does not include $sources once"
    }
    join $lines \n
}

# ------------------------------------------------------------------------------
#  ngspice
# ------------------------------------------------------------------------------

# Runs a deck and returns its log. Any error line, a failed measure, a
# missing output or a non-zero exit voids the run.
proc vco::ngspice {deck} {
    lindex [ngspice_all [list $deck]] 0
}

# Runs decks side by side, one single-thread ngspice each, and returns their
# logs in the same order. Each run's exit status and CPU time are kept
# beside its log. LCVCO_JOBS, where set, caps the runs at once on a shared
# machine.
proc vco::ngspice_all {decks} {
    set width [llength $decks]
    if {[info exists ::env(LCVCO_JOBS)]} {
        if {![string is integer -strict $::env(LCVCO_JOBS)] || $::env(LCVCO_JOBS) < 1} {
            error "vco: LCVCO_JOBS must be a whole number of runs, not \"$::env(LCVCO_JOBS)\""
        }
        set width [expr {min($width, $::env(LCVCO_JOBS))}]
    }
    for {set first 0} {$first < [llength $decks]} {incr first $width} {
        set command {}
        foreach deck [lrange $decks $first [expr {$first + $width - 1}]] {
            set base [file rootname $deck]
            file delete $base.log $base.rc $base.cpu
            append command "(OMP_NUM_THREADS=1 ngspice -b '$deck' > '$base.log' 2>&1;\
                echo \$? > '$base.rc'; times > '$base.cpu') & "
        }
        catch {exec sh -c "${command}wait"}
    }
    set logs {}
    foreach deck $decks {
        if {![file exists [file rootname $deck].rc]} {
            error "vco: ngspice did not run on $deck"
        }
        lappend logs [checked_log $deck]
    }
    return $logs
}

# A pause at a stop condition is a deck's own (the trim loops), so its
# doAnalyses line is no error.
proc vco::checked_log {deck} {
    set base [file rootname $deck]
    if {![file exists $base.log]} {
        error "vco: ngspice did not run on $deck"
    }
    set text [slurp $base.log]
    foreach pattern {
        {(?m)^\s*(Error|ERROR|Fatal|FATAL)\y.*$}
        {(?m)^.*[Tt]imestep too small.*$}
        {(?m)^.*simulation\(s\) aborted.*$}
        {(?m)^.*interrupted due to error.*$}
        {(?m)^.*=\s*failed\s*$}
        {(?m)^.*doAnalyses:(?! pause requested).*$}
        {(?m)^.*(Cannot open|no such command|failed to load).*$}
    } {
        if {[regexp $pattern $text line]} {
            error "vco: ngspice failed on [file tail $deck]: [string trim $line]"
        }
    }
    if {[file exists $base.rc]} {
        set status [string trim [slurp $base.rc]]
        if {$status ne "0"} {
            error "vco: ngspice exited with status $status on [file tail $deck]"
        }
    }
    return $text
}

# CPU seconds of a finished run, user and system, from the shell's times.
proc vco::cpu_seconds {deck} {
    set lines [split [string trim [slurp [file rootname $deck].cpu]] \n]
    set total 0.0
    foreach field [regexp -all -inline {\S+} [lindex $lines end]] {
        if {![regexp {^(?:([0-9]+)m)?([0-9.]+)s$} $field -> minutes seconds]} {
            error "vco: can't read the CPU time \"$field\" of [file tail $deck]"
        }
        set total [expr {$total + 60 * ($minutes eq "" ? 0 : $minutes) + $seconds}]
    }
    return $total
}

# Value of a 'name = number' line in a log.
proc vco::logged {text name} {
    if {![regexp -line -nocase "^\\s*${name}\\s*=\\s*(\\S+)" $text -> value]
            || ![measure::is_number $value]} {
        error "vco: the log holds no number for $name"
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Frequency runs
# ------------------------------------------------------------------------------

# The code that the trim would keep, predicted from AC resonances at the
# operating point: where the imaginary part of the admittance seen between
# LP and LN crosses zero, times the AC-to-transient factor. The codes are
# searched by halves inside one ngspice run (at most six sweeps, not 32),
# since f falls as the code rises. 12.5 MHz between points puts the linear
# interpolation error near 0.01 MHz. Returns the highest code whose
# predicted frequency is at or above the target, -1 if none.
proc vco::ac_prediction {folder header netlist vtune} {
    variable target
    set scale [ac_scale]
    set steps [list "let low = -1" "let high = 32" "let middle = 0" \
        "op" "let supply = v(sup)" {set supply = "$&supply"}]
    for {set sweep 1} {$sweep <= 6} {incr sweep} {
        lappend steps "if high - low > 1" \
            "  let middle = floor((low + high) / 2)"
        for {set bit 0} {$bit < 5} {incr bit} {
            set weight [expr {1 << $bit}]
            lappend steps \
                "  let level = \$supply * (floor(middle / $weight) - 2 * floor(middle / [expr {2 * $weight}]))" \
                {  set level = "$&level"} \
                "  alter vb$bit dc=\$level"
        }
        lappend steps "  ac lin 41 750meg 1250meg" \
            "  let yim = imag(1/(v(lp)-v(ln)))" \
            "  meas ac fac$sweep when yim=0 cross=1" \
            "  print middle fac$sweep" \
            "  if $scale * fac$sweep >= $target" \
            "    let low = middle" \
            "  else" \
            "    let high = middle" \
            "  end" \
            "end"
    }
    set deck [file join $folder ac.sp]
    spit $deck [join [list \
        "* lcvco trim code predicted from AC resonances" \
        $header \
        ".include \"$netlist\"" \
        [code_params 0] \
        [harness $header $vtune 0 tank] \
        "iac  ln  lp  dc 0 ac 1" \
        ".control" \
        {*}$steps \
        "if high - low > 1" \
        "  echo Error: the code search did not close" \
        "end" \
        "print low" \
        ".endc" \
        ".end" \
    ] \n]
    set code [logged [ngspice $deck] low]
    if {$code != round($code) || $code < -1 || $code > 31} {
        error "vco: the AC prediction gave code $code"
    }
    return [expr {int(round($code))}]
}

# Tank frequencies from transients started on the supply ramp, each the
# interpolated zero crossings of LP-LN over the whole cycles of the window,
# from 90 ns to the end of the run. A run never solves an operating point
# of the cross-coupled pair, which failed at some process, supply and
# temperature points. A 1 mA kick at the end of the ramp starts the tank
# near its full swing. At ss_cold a window from 60 ns read 0.06% above one
# from 280 ns, and one from 150 ns read the same; on the extracted core,
# 90 to 200 ns read within 0.004% of 120 to 240 ns at code 0, VTUNE 0.2 V
# and at code 31, VTUNE 1.0 V, and 50 cycles from 90 ns read within 0.007%
# of 100 cycles at ten points of process, supply, temperature, VTUNE and
# code (runs/window.md). The window is 62 ns long, so that it holds 50
# cycles down to 833 MHz: code 31 at ss, 1.32 V, -40 C runs near 862 MHz.
# runs is a list of {name code vtune}, simulated side by side on the core
# and buffer alone (benches/tank.spice). Without the dividers a 300 ns run
# took 148 s against 177 s and read 0.0013% lower at tt, code 16.
proc vco::tran_frequencies {folder header netlist runs} {
    set decks {}
    foreach run $runs {
        lassign $run name code vtune
        lappend decks [tran_deck $folder $header $netlist $name $code $vtune {} tank]
    }
    ngspice_all $decks
    set frequencies {}
    foreach run $runs {
        lappend frequencies [tran_frequency $folder [lindex $run 0]]
    }
    return $frequencies
}

# A frequency deck on the given harness, run to stop (default: the end of
# the coverage window); saves adds nodes or currents to its waveform.
proc vco::tran_deck {folder header netlist name code vtune {saves {}} {harness harness} {stop ""}} {
    variable step
    variable window
    variable solver
    if {$stop eq ""} {
        set stop [lindex $window 1]
    }
    set deck [file join $folder $name.sp]
    set vectors [list v(lp) v(ln) {*}$saves]
    spit $deck [join [list \
        "* lcvco frequency at code $code, VTUNE $vtune" \
        $header \
        ".include \"$netlist\"" \
        [code_params $code] \
        [harness $header $vtune 1 $harness] \
        ".param kick=1m" \
        $solver \
        ".save [join $vectors]" \
        ".tran 10p [format %.0fn [expr {$stop * 1e9}]] 0 $step" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "run" \
        "wrdata [file join $folder $name.txt] [join $vectors]" \
        ".endc" \
        ".end" \
    ] \n]
    return $deck
}

proc vco::tran_wave {folder name {saves {}}} {
    measure::read_waveform [file join $folder $name.txt] [list time v(lp) v(ln) {*}$saves]
}

proc vco::tran_frequency {folder name} {
    variable window
    variable cycles
    set data [tran_wave $folder $name]
    file delete [file join $folder $name.txt]
    measure::differential_frequency $data v(lp) v(ln) {*}$window $cycles
}

# ------------------------------------------------------------------------------
#  Trim search, as the logic does it
# ------------------------------------------------------------------------------

# The logic keeps the highest code whose frequency is still at or above the
# target (f falls as the code rises), then the nearer of it and the next.
# One AC sweep predicts that code and two transients side by side confirm
# the bracketing pair, walking a code at a time where the prediction was
# off. Returns {code frequency}. Every bench point runs its own search, so
# that no point, sample or fault copy reads what another run wrote.
proc vco::trim {folder header netlist} {
    variable target
    variable max_transients
    set code [ac_prediction $folder $header $netlist 0.6]

    set runs 0
    while 1 {
        set probes {}
        foreach probe [list $code [expr {$code + 1}]] {
            if {$probe >= 0 && $probe < 32 && ![info exists measured($probe)]} {
                if {[incr runs] > $max_transients} {
                    error "vco: the trim search needed more than $max_transients transients"
                }
                lappend probes [list trim$probe $probe 0.6]
            }
        }
        foreach probe $probes frequency [tran_frequencies $folder $header $netlist $probes] {
            set measured([lindex $probe 1]) $frequency
        }
        if {$code >= 0 && $measured($code) < $target} {
            incr code -1
        } elseif {$code < 31 && $measured([expr {$code + 1}]) >= $target} {
            incr code
        } else {
            break
        }
    }

    if {$code < 0} {
        return [list 0 $measured(0)]
    }
    if {$code == 31} {
        return [list 31 $measured(31)]
    }
    set next [expr {$code + 1}]
    set chosen [measure::nearer_code $target $code $measured($code) $measured($next)]
    return [list $chosen $measured($chosen)]
}

# Header text at the trim condition: 27 C and 1.2 V of the point's process.
proc vco::trim_header {} {
    return [header_at [need SIGNOFF_HEADER] 1.2 27]
}

proc vco::point_header {} {
    return [slurp [need SIGNOFF_HEADER]]
}

# ------------------------------------------------------------------------------
#  Device stress
# ------------------------------------------------------------------------------

# Subcircuits of a netlist: name -> {ports instances}, each instance
# {name nodes model}. Parameters and comments are dropped.
proc vco::subcircuits {texts} {
    set table {}
    foreach text $texts {
        regsub -all {\n\+} $text " " text
        set current ""
        foreach line [split $text \n] {
            set line [string trim [regsub {[;$].*} $line ""]]
            if {$line eq "" || [string index $line 0] eq "*"} {
                continue
            }
            set words [regexp -all -inline {\S+} [string tolower $line]]
            set plain {}
            foreach word $words {
                if {[string first = $word] < 0} {
                    lappend plain $word
                } else {
                    break
                }
            }
            switch -glob -- [lindex $plain 0] {
                .subckt {
                    set current [lindex $plain 1]
                    # ngspice keeps the first definition of a subcircuit
                    if {[dict exists $table $current]} {
                        set current ""
                    } else {
                        dict set table $current [list [lrange $plain 2 end] {}]
                    }
                }
                .ends {
                    set current ""
                }
                x* {
                    if {$current ne ""} {
                        set entry [dict get $table $current]
                        lset entry 1 end+1 [list [lindex $plain 0] [lrange $plain 1 end-1] [lindex $plain end]]
                        dict set table $current $entry
                    }
                }
            }
        }
    }
    return $table
}

# Every sg13_lv MOS under an instance, as {path d g s b} in ngspice's names.
proc vco::devices {table model path nodes} {
    set found {}
    lassign [dict get $table $model] ports instances
    set map {}
    foreach port $ports node $nodes {
        dict set map $port $node
    }
    foreach instance $instances {
        lassign $instance name pins child
        set mapped {}
        foreach pin $pins {
            if {[dict exists $map $pin]} {
                lappend mapped [dict get $map $pin]
            } elseif {$pin in {0 gnd}} {
                lappend mapped 0
            } else {
                lappend mapped $path.$pin
            }
        }
        if {$child in {sg13_lv_nmos sg13_lv_pmos}} {
            lappend found [list $path.$name {*}[lrange $mapped 0 3]]
        } elseif {[dict exists $table $child]} {
            lappend found {*}[devices $table $child $path.$name $mapped]
        }
    }
    return $found
}

proc vco::probe {node} {
    expr {$node eq "0" ? "0" : "v($node)"}
}

# Control lines that print the peak gate-source, gate-drain and drain-source
# voltage of each device as stress<k>, and the list of devices in that order.
proc vco::stress_lines {netlist} {
    variable root
    set table [subcircuits [list [slurp $netlist] [slurp $root/benches/loaded.spice]]]
    set top {vdd 0 iref vtune b0 b1 b2 b3 b4 a0 a1 a2 en lp ln ck4 clk ahi alo}
    set found [devices $table lcvco_loaded xdut $top]
    if {[llength $found] == 0} {
        error "vco: no sg13_lv device found under the top cell"
    }
    set lines {}
    set nodes {}
    set index 0
    foreach device $found {
        lassign $device name drain gate source bulk
        foreach {a b} [list $gate $source $gate $drain $drain $source] {
            lappend lines "let stress$index = vecmax(abs([probe $a]-[probe $b]))" "print stress$index"
            incr index
        }
        foreach node [list $drain $gate $source] {
            if {$node ne "0"} {
                lappend nodes $node
            }
        }
    }
    return [list $found $lines [lsort -unique $nodes]]
}

# Largest of the printed stress<k>, with the device it belongs to.
proc vco::worst_stress {text found} {
    set worst -1
    set where ""
    set index 0
    foreach device $found {
        foreach kind {gs gd ds} {
            set value [logged $text stress$index]
            if {$value > $worst} {
                set worst $value
                set where "[lindex $device 0] v$kind"
            }
            incr index
        }
    }
    return [list $worst $where]
}
