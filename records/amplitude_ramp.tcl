# ==============================================================================
#  amplitude_ramp.tcl   Amplitude loop on the model over a temperature ramp
# ==============================================================================
# make amplitude-ramp runs this bench through `signoff sim
# records/records.toml amplitude_ramp --corner tt`, and then `tclsh
# records/amplitude_ramp.tcl report FOLDER` writes runs/amplitude_ramp.md
# from the run folder.

source [file join [file dirname [file normalize [info script]]] .. scripts model_params.tcl]

namespace eval ramp {
    # block runs for the model at these temperatures (C), 1.2 V
    variable fits {-40 27 105}

    # Detector thresholds {low high} (V) at tt and 1.2 V, from the pkdet
    # bench of signoff/lcvco_pkdet.toml on the extracted detector (signoff
    # sim at tt, with --at temp=-40 and temp=105 for the ends, commit
    # d1b385f).
    variable thresholds {
        -40  {0.53679 0.71086}
        27   {0.56236 0.74082}
        105  {0.59540 0.78753}
    }

    # copper: rs at 27 C and its temperature coefficient (1/K)
    variable rs_room 2.513
    variable copper  0.0039

    # the ramp: up from -40 to 105 C and back, in steps, each held for one
    # update period, with holds at the ends (s)
    variable low     -40
    variable high    105
    variable step    5
    variable period  1e-6
    variable delay   0.5e-6
    variable hold    4

    variable result_keys {temp_c rs_ohm q code high low swing_v}
}

proc ramp::rs {temp} {
    variable rs_room
    variable copper
    expr {$rs_room * (1 + $copper * ($temp - 27))}
}

# Value of a table {t0 v0 t1 v1 ...} at t, linear between its points and
# held past its ends.
proc ramp::between {table t} {
    set keys [dict keys $table]
    if {$t <= [lindex $keys 0]} {
        return [dict get $table [lindex $keys 0]]
    }
    foreach t0 [lrange $keys 0 end-1] t1 [lrange $keys 1 end] {
        if {$t <= $t1} {
            set weight [expr {double($t - $t0) / ($t1 - $t0)}]
            return [lmap a [dict get $table $t0] b [dict get $table $t1] {
                expr {$a + $weight * ($b - $a)}
            }]
        }
    }
    return [dict get $table [lindex $keys end]]
}

# Model parameters at a temperature: each fitted one linear between the
# fits, the detector's thresholds likewise, and r from copper.
proc ramp::parameters {fitted temp} {
    variable thresholds
    set result {}
    set first [dict get $fitted [lindex [dict keys $fitted] 0]]
    foreach key [dict keys $first] {
        set table {}
        dict for {t params} $fitted {
            dict set table $t [list [dict get $params $key]]
        }
        dict set result $key [lindex [between $table $temp] 0]
    }
    lassign [between $thresholds $temp] low high
    dict set result vlow $low
    dict set result vhigh $high
    dict set result r [expr {2.0 * [rs $temp]}]
    return $result
}

# The temperatures of the ramp, one for each update period.
proc ramp::temperatures {} {
    variable low
    variable high
    variable step
    variable hold
    set temps [lrepeat $hold $low]
    for {set t [expr {$low + $step}]} {$t < $high} {incr t $step} {
        lappend temps $t
    }
    lappend temps {*}[lrepeat $hold $high]
    for {set t [expr {$high - $step}]} {$t > $low} {incr t -$step} {
        lappend temps $t
    }
    lappend temps {*}[lrepeat $hold $low]
    return $temps
}

# ------------------------------------------------------------------------------
#  Report
# ------------------------------------------------------------------------------

proc ramp::report {folder} {
    set path [file join $folder spec amplitude_ramp tt ramp_result.txt]
    if {![file exists $path]} {
        error "ramp: $path not found; run make amplitude-ramp"
    }
    set lines [split [string trim [vco::slurp $path]] \n]
    set figures {}
    set rows {}
    foreach line $lines {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        } elseif {[regexp {^row (.*)$} $line -> row]} {
            lappend rows $row
        } else {
            error "ramp: can't read \"$line\" in $path"
        }
    }
    foreach key {commit reversals codes_up codes_down cpu_s outside} {
        if {![dict exists $figures $key]} {
            error "ramp: $path holds no $key"
        }
    }
    # a flag that the code cannot answer, at the end of its range
    set table {}
    set pinned 0
    set previous ""
    foreach row $rows {
        lassign $row temp rs q code high low swing
        if {$code eq $previous && (($code == 7 && $low) || ($code == 0 && $high))} {
            incr pinned
        }
        set previous $code
        lappend table [format "| %d | %.3f | %.1f | %d | %d | %d | %.3f |" \
            $temp $rs $q $code $high $low $swing]
    }
    set verdict [expr {[dict get $figures reversals] == 0 && [dict get $figures outside] == 0
        ? "The code moved one way on each half of the ramp, never back, and the\
            swing lay inside the window at every update but $pinned, at which the\
            code was held at the end of its range with its flag still set."
        : "The code reversed [dict get $figures reversals] times, and the swing lay outside\
            the window at [dict get $figures outside] updates."}]
    vco::spit runs/amplitude_ramp.md [join [list \
        "# Amplitude loop over a temperature ramp" \
        "" \
        "Generated by records/amplitude_ramp.tcl (make amplitude-ramp) at commit" \
        "[dict get $figures commit] from the run in [file tail $folder]." \
        "" \
        "The trim logic's amplitude loop runs in Icarus through d_cosim against" \
        "the behavioural model at tt and 1.2 V, bank code [dict get $figures bank_code]" \
        "and VTUNE 0.6 V. The model's parameters come from block runs of the" \
        "extracted core at -40, 27 and 105 C and are taken linearly between them," \
        "as are the detector's thresholds from its own bench at the same three" \
        "temperatures. The inductor's series resistance follows copper," \
        "2.513 ohm a half at 27 C and +0.39 %/K, which gives Q 16.2 at -40 C and" \
        "9.2 at 105 C." \
        "" \
        "The loop starts from reset at -40 C and steps freely until the swing" \
        "first lies inside the window. The temperature then rises to 105 C in" \
        "5 C steps and falls back, one step and one update pulse every" \
        "microsecond, with four update pulses at each end. Each step takes" \
        "effect at once on the model's parameters in the paused run (altermod)," \
        "so the ramp is the slowest one that the update pulses see." \
        "" \
        "## Results" \
        "" \
        "The table below gives the state at each update pulse: the flags as the" \
        "logic read them and the code after the pulse, with the model's swing at" \
        "that code. The run took [format %.0f [dict get $figures cpu_s]] s of CPU time." \
        "" \
        "| Temperature (C) | rs (ohm) | Q | Code | amp_high | amp_low | Swing (V) |" \
        "|---|---|---|---|---|---|---|" \
        {*}$table \
        "" \
        "Codes on the way up: [dict get $figures codes_up]. On the way down:" \
        "[dict get $figures codes_down]. $verdict" \
        ""] \n]
}

if {[lindex $argv 0] eq "report"} {
    if {[llength $argv] != 2} {
        error "usage: tclsh records/amplitude_ramp.tcl report FOLDER"
    }
    ramp::report [file normalize [lindex $argv 1]]
    exit 0
}

# ------------------------------------------------------------------------------
#  Run
# ------------------------------------------------------------------------------

set folder  [vco::need SIGNOFF_DIR]
set netlist [vco::need SIGNOFF_NETLIST]
set osdi    [file join $vco::root build models lcvco.osdi]
set rtl     [list [file join $vco::root rtl lcvco_trim.sv] [file join $vco::root rtl lcvco_amp.sv]]
set vdd     1.2

# block runs at each temperature, each in its own folder
set decks {}
foreach temp $ramp::fits {
    set header [vco::header_at [vco::need SIGNOFF_HEADER] $vdd $temp]
    set sub [file join $folder fit$temp]
    file mkdir $sub
    lappend decks [fit::ac_deck $sub $header $netlist $vdd] [fit::large_deck $sub $header $netlist]
}
vco::ngspice_all $decks
set fitted {}
foreach temp $ramp::fits {
    set sub [file join $folder fit$temp]
    set ac [fit::ac_read $sub]
    set params [lindex [fit::small_signal $ac $vdd] 0]
    dict set fitted $temp [fit::large_signal $params [fit::large_read $sub] {} $ac]
}

# bank code as the trim's AC prediction at 27 C
set code [expr {max(0, [vco::ac_prediction $folder [vco::header_at [vco::need SIGNOFF_HEADER] \
    $vdd 27] $netlist 0.6])}]

# one parameter set per update period
set temps [ramp::temperatures]
set points {}
set index 0
foreach temp $temps {
    lappend points [list [expr {$index * $ramp::period}] [ramp::parameters $fitted $temp]]
    incr index
}
set stop [expr {$index * $ramp::period}]
set run [model::amplitude_ramp [file join $folder loop] $osdi $points $vdd $rtl $code \
    $ramp::period $ramp::delay $stop]

# State after each update pulse: the flags as read on the pulse and the code
# 200 ns later, when the stepped code has reached the pins.
set rows [dict get $run rows]
set table {}
set outside 0
set reversals 0
set last_code ""
set up {}
set down {}
# the falling half begins at the first temperature below the one before
set half [llength $temps]
foreach before [lrange $temps 0 end-1] after [lrange $temps 1 end] index [lsearch -all $temps *] {
    if {$after < $before} {
        set half [expr {$index + 1}]
        break
    }
}
foreach temp $temps index [lsearch -all $temps *] {
    set pulse [expr {$index * $ramp::period + $ramp::delay}]
    lassign [model::events_at $rows $pulse] t2 t1 t0 update high low
    lassign [model::events_at $rows [expr {$pulse + 200e-9}]] t2 t1 t0
    if {"U" in [list $t2 $t1 $t0 $high $low]} {
        error "ramp: the logic or the flags were unknown at [expr {$pulse * 1e6}] us"
    }
    set code_now [expr "0b$t2$t1$t0"]
    set params [ramp::parameters $fitted $temp]
    set swing [dict get [model::predicted $params $vdd $code 0.6 $code_now] swing]
    set rs [ramp::rs $temp]
    set q [expr {12.0 * $ramp::rs_room / $rs}]
    lappend table [list $temp $rs $q $code_now $high $low $swing]

    # the flags are those before this pulse's step, so a reading outside the
    # window is counted once the loop could have answered it
    if {$index > 0 && ($swing < [dict get $params vlow] || $swing > [dict get $params vhigh])
            && !($code_now == 7 && $swing < [dict get $params vlow])
            && !($code_now == 0 && $swing > [dict get $params vhigh])} {
        incr outside
    }
    # The code may only rise on the way up and fall on the way down, after
    # the free steps from reset in the first hold.
    if {$last_code ne "" && $index >= $ramp::hold && $code_now != $last_code} {
        if {($index < $half) != ($code_now > $last_code)} {
            incr reversals
        }
    }
    if {$index < $half} {
        lappend up $code_now
    } else {
        lappend down $code_now
    }
    set last_code $code_now
}

set commit [string trim [exec git -C $vco::root rev-parse --short HEAD]]
set lines [list "commit = $commit" "bank_code = $code" "reversals = $reversals" \
    "outside = $outside" "codes_up = [join [lsort -unique -integer $up] ,]" \
    "codes_down = [join [lsort -unique -integer $down] ,]" \
    "cpu_s = [format %.1f [dict get $run cpu_s]]"]
foreach row $table {
    lappend lines "row [join $row]"
}
vco::spit [file join $folder ramp_result.txt] "[join $lines \n]\n"
puts [join $lines \n]
puts "ramp_reversals = $reversals"
puts "ramp_outside = $outside"
