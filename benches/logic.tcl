# ==============================================================================
#  logic.tcl   Icarus run of the trim logic testbench
# ==============================================================================

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/lcvco_trim.sv rtl/lcvco_amp.sv tests/logic/lcvco_trim_tb.sv}
    variable names {failures reset_unknowns}
}

# ------------------------------------------------------------------------------
#  Summary of the bench's log
# ------------------------------------------------------------------------------

proc logic::summary {text} {
    variable names
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*(\w+)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [string trim $value]
        if {![regexp {^[0-9]+$} $value]} {
            error "logic bench: garbled summary line \"$line\""
        }
        if {[dict exists $found $name]} {
            error "logic bench: \"$name\" printed twice"
        }
        dict set found $name [scan $value %d]
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "logic bench: no line \"$name = N\", so the bench did not finish"
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
#  Compile and run
# ------------------------------------------------------------------------------

proc logic::run {folder} {
    variable root
    variable sources
    variable names

    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "logic bench: $tool not found"
        }
    }
    set paths {}
    foreach source $sources {
        set path [file join $root $source]
        if {![file isfile $path]} {
            error "logic bench: $path not found"
        }
        lappend paths $path
    }

    file mkdir $folder
    set image [file join $folder lcvco_trim_tb.vvp]
    set log   [file join $folder logic.log]
    file delete -force $image $log

    if {[catch {exec iverilog -g2012 -o $image {*}$paths 2>@1} message]} {
        error "logic bench: iverilog failed\n$message"
    }

    set began [clock milliseconds]
    set failed [catch {exec vvp -n $image 2>@1} text]
    set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
    set handle [open $log w]
    puts -nonewline $handle $text
    close $handle

    # Echoed lines carry a prefix, so that only the two summary lines below
    # read as figures.
    foreach line [split $text \n] {
        puts "bench: $line"
    }
    puts [format "bench: vvp ran for %.2f s" $seconds]
    if {$failed} {
        error "logic bench: vvp failed"
    }

    set summary [summary $text]
    foreach name $names {
        puts "$name = [dict get $summary $name]"
    }
    return $summary
}

# ------------------------------------------------------------------------------
#  Command bench
# ------------------------------------------------------------------------------

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } elseif {[llength $::argv] == 1} {
        set folder [lindex $::argv 0]
    } elseif {[llength $::argv] == 0} {
        set folder [file join $logic::root build logic]
    } else {
        puts stderr "usage: tclsh benches/logic.tcl ?folder?"
        exit 2
    }
    if {[catch {logic::run $folder} message]} {
        puts stderr $message
        exit 1
    }
}
