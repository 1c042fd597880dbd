# ==============================================================================
#  records.tcl   Parallel signoff sim runs for the records in runs/
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

namespace eval records {
    variable config records/records.toml
    variable workers 6
    variable running 0
    variable queue {}
}

# One run: {key bench corner at}, at a list like {vdd=1.32 temp=-40}. Each
# gets its own folder under build/records, named by its key.
proc records::command {run} {
    variable config
    lassign $run key bench corner at
    set words [list signoff sim $config $bench --corner $corner --out build/records/$key]
    foreach setting $at {
        lappend words --at $setting
    }
    return $words
}

proc records::start_next {} {
    variable queue
    variable running
    variable workers
    while {$running < $workers && [llength $queue]} {
        set queue [lassign $queue run]
        set key [lindex $run 0]
        file delete -force build/records/$key
        file mkdir build/records
        set pipe [open |[concat [command $run] [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        set ::records::output($key) ""
        fileevent $pipe readable [list records::finished $pipe $key]
        incr running
        puts "started $key"
    }
}

proc records::finished {pipe key} {
    variable running
    append ::records::output($key) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    vco::spit build/records/$key.log $::records::output($key)
    fconfigure $pipe -blocking 1
    # signoff sim also exits non-zero when a row is missed, so the record
    # judges each figure itself
    if {[catch {close $pipe} message]} {
        puts "done $key, exit status non-zero: [string range $message 0 200]"
    } else {
        puts "done $key"
    }
    incr running -1
    start_next
    if {$running == 0} {
        set ::records::all_done 1
    }
}

# Runs every run of the list, at most $workers at a time.
proc records::run_all {runs} {
    variable queue $runs
    variable running 0
    start_next
    if {$running} {
        vwait ::records::all_done
    }
}

# Runs the list, unless the script was called with 'report', which rewrites
# the record from the runs already in build/records. Returns the commit that
# the runs were made at, kept beside them, so that a report names it and not
# a later one.
proc records::run_unless_report {name runs} {
    set stamp build/records/$name.commit
    if {[lindex $::argv 0] ne "report"} {
        file mkdir build/records
        vco::spit $stamp [exec git rev-parse --short HEAD]
        run_all $runs
    }
    return [string trim [vco::slurp $stamp]]
}

# Every 'name = number' that the run's logs and its console printed.
proc records::values {key} {
    set values {}
    set texts {}
    if {[file exists build/records/$key.log]} {
        lappend texts [vco::slurp build/records/$key.log]
    }
    foreach log [glob -nocomplain build/records/$key/spec/*/*/run.log build/records/$key/spec/*/*/command.log] {
        lappend texts [vco::slurp $log]
    }
    foreach text $texts {
        foreach {-> name value} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $text] {
            if {[measure::is_number $value]} {
                dict set values [string tolower $name] $value
            }
        }
    }
    return $values
}

# A table row's figures: each NAME of the list {NAME FORMAT ...} formatted
# from VALUES, "-" for one that the run did not print, then the row's status,
# failed when any is missing.
proc records::cells {values formats} {
    set row {}
    foreach {name format} $formats {
        lappend row [expr {[dict exists $values $name] ? [format $format [dict get $values $name]] : "-"}]
    }
    lappend row [expr {"-" in $row ? "failed" : "completed"}]
    return $row
}

# Writes the record's LINES to PATH and prints them; exits 1 when a row
# failed.
proc records::write_table {path lines} {
    file mkdir [file dirname $path]
    vco::spit $path "[join $lines \n]\n"
    puts [join $lines \n]
    if {[string first "| failed |" [join $lines \n]] >= 0} {
        exit 1
    }
}

# Figure against a limit: {min max}, either may be empty.
proc records::judge {value min max} {
    if {$value eq ""} {
        return "not measured"
    }
    if {($min ne "" && $value < $min) || ($max ne "" && $value > $max)} {
        return "missed"
    }
    return "met"
}
