# ==============================================================================
#  flow.tcl   Trim logic through the stock flow, routed checks
# ==============================================================================

source [file join [file dirname [file normalize [info script]]] .. scripts vco.tcl]

namespace eval flow {
    variable root $vco::root
    variable platform ihp-sg13g2
    variable design lcvco_trim
    variable cores 2
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

proc flow::fail {message} {
    puts stderr "flow.tcl: $message"
    exit 1
}

proc flow::tail {path count} {
    if {[file readable $path]} {
        puts stderr [join [lrange [split [string trimright [vco::slurp $path]] \n] end-[expr {$count - 1}] end] \n]
    }
}

# One OpenROAD session on one thread. The script ends by printing "flow: end",
# so that a session that stopped early is never read as a finished one.
proc flow::openroad {folder name body} {
    set script [file join $folder $name.tcl]
    set log [file join $folder $name.log]
    vco::spit $script "if {\[catch {\n$body\n} message\]} {\n    puts \"flow: error \$message\"\n    exit 1\n}\nputs \"flow: end\"\nexit 0\n"
    if {[catch {exec openroad -no_init -no_splash -threads 1 -exit $script >& $log} message]} {
        tail $log 20
        fail "openroad session $name failed: $message"
    }
    set text [vco::slurp $log]
    if {![regexp -line {^flow: end$} $text]} {
        tail $log 20
        fail "openroad session $name did not finish"
    }
    return $text
}

# A number printed by a session as "flow: NAME VALUE"; anything else fails.
proc flow::value {text name} {
    if {![regexp -line "^flow: $name (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "no $name in the session's log"
    }
    return $value
}

# ------------------------------------------------------------------------------
#  Run folder
# ------------------------------------------------------------------------------

set start [clock milliseconds]

if {![info exists env(FLOW_HOME)] || ![file isdirectory $env(FLOW_HOME)]} {
    flow::fail "FLOW_HOME is not set to the flow's folder"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $flow::root build flow]
}
set work [file join $folder orfs]
file delete -force $work
file mkdir $work

set config [file join $flow::root flow config.mk]
set sources [list [file join $flow::root rtl $flow::design.sv] [file join $flow::root rtl lcvco_amp.sv]]
foreach path [list $config {*}$sources] {
    if {![file readable $path]} {
        flow::fail "can't read $path"
    }
}

# ------------------------------------------------------------------------------
#  Stock flow to the final stage
# ------------------------------------------------------------------------------

set log [file join $folder flow.log]
set command [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$flow::cores finish]
if {[catch {exec {*}$command >& $log} message]} {
    flow::tail $log 30
    flow::fail "the flow failed: $message (log in $log)"
}
set flow_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

set results [file join $work results $flow::platform $flow::design base]
set reports [file join $work reports $flow::platform $flow::design base]
set odb  [file join $results 6_final.odb]
set sdc  [file join $results 6_final.sdc]
set spef [file join $results 6_final.spef]
foreach path [list $odb $sdc $spef] {
    if {![file readable $path]} {
        flow::fail "the flow left no $path"
    }
}

# ------------------------------------------------------------------------------
#  Routing violations
# ------------------------------------------------------------------------------

# The router writes its last iteration's markers here, and an empty file when
# there are none.
set drc_report [file join $reports 5_route_drc.rpt]
set drc_text [vco::slurp $drc_report]
set drc [regexp -all -line {^\s*violation type:} $drc_text]
if {$drc == 0 && [string trim $drc_text] ne ""} {
    flow::fail "$drc_report holds no marker that can be read"
}

set text [flow::openroad $folder routed [string map [list @ODB@ $odb] {
    read_db @ODB@
    set block [ord::get_db_block]

    set antennas [check_antennas]
    puts "flow: antennas $antennas"

    set unrouted 0
    foreach net [$block getNets] {
        if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
            continue
        }
        set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
        if {$pins > 1 && [$net getWire] eq "NULL"} {
            incr unrouted
            puts "unrouted net [$net getName]"
        }
    }
    puts "flow: unrouted $unrouted"

    set cells 0
    set fill 0
    foreach instance [$block getInsts] {
        if {[[$instance getMaster] isFiller]} {
            incr fill
        } else {
            incr cells
        }
    }
    puts "flow: cells $cells"
    puts "flow: fill $fill"

    set micron [$block getDefUnits]
    set die [$block getDieArea]
    puts "flow: die_x [expr {double([$die dx]) / $micron}]"
    puts "flow: die_y [expr {double([$die dy]) / $micron}]"
}]]
set antennas [flow::value $text antennas]
set unrouted [flow::value $text unrouted]
set cells    [flow::value $text cells]
set fill     [flow::value $text fill]
set die_x    [flow::value $text die_x]
set die_y    [flow::value $text die_y]

# ------------------------------------------------------------------------------
#  Timing, one library a session
# ------------------------------------------------------------------------------

set platform_libs [file join $env(FLOW_HOME) platforms $flow::platform lib]
foreach {corner library} $flow::libraries {
    set map [list \
        @LIB@        [file join $platform_libs $library] \
        @ODB@        $odb \
        @SDC@        $sdc \
        @SPEF@       $spef \
        @ANNOTATION@ [file join $folder annotation_$corner.rpt] \
        @SETUP@      [file join $folder setup_$corner.rpt] \
        @PATHS@      [file join $folder paths_$corner.rpt] \
        @LIMITS@     [file join $folder limits_$corner.rpt] \
    ]
    set text [flow::openroad $folder timing_$corner [string map $map {
        read_liberty @LIB@
        read_db @ODB@
        read_sdc @SDC@
        set_propagated_clock [all_clocks]
        set_timing_derate -early 0.95
        set_timing_derate -late 1.05
        read_spef @SPEF@

        # Only a driver whose net reaches another pin must be annotated (the
        # tree's dummy loads drive no net).
        report_parasitic_annotation -report_unannotated > @ANNOTATION@
        set block [ord::get_db_block]
        set unannotated 0
        set handle [open @ANNOTATION@]
        foreach line [split [read $handle] \n] {
            if {![regexp {^\s+(\S+)$} $line -> name]} {
                continue
            }
            set term [$block findITerm $name]
            if {$term eq "NULL"} {
                set term [$block findBTerm $name]
            }
            if {$term eq "NULL"} {
                error "unknown driver $name"
            }
            set net [$term getNet]
            if {$net ne "NULL" && [llength [$net getITerms]] + [llength [$net getBTerms]] > 1} {
                incr unannotated
                puts "unannotated driver $name"
            }
        }
        close $handle
        puts "flow: unannotated $unannotated"

        puts "flow: clean [check_setup -verbose > @SETUP@]"
        report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > @PATHS@
        report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> @PATHS@

        report_check_types -max_slew -max_capacitance -max_fanout -violators > @LIMITS@

        # recovery and removal count with setup and hold
        puts "flow: setup [worst_slack -max]"
        puts "flow: hold [worst_slack -min]"
    }]]
    set setup [flow::value $text setup]
    set hold  [flow::value $text hold]
    if {[flow::value $text unannotated] > 0} {
        flow::fail "[flow::value $text unannotated] loaded drivers without parasitics at the $corner library"
    }
    if {abs($setup) > 1e6 || abs($hold) > 1e6} {
        flow::fail "no timed path at the $corner library (setup $setup, hold $hold)"
    }
    if {![flow::value $text clean]} {
        foreach line [split [string trim [vco::slurp [file join $folder setup_$corner.rpt]]] \n] {
            puts "# $corner library, check_setup: [string trim $line]"
        }
    }
    puts "# $corner library: setup [format %.3f $setup] ns, hold [format %.3f $hold] ns"
    set limits [regexp -all {\(VIOLATED\)} [vco::slurp [file join $folder limits_$corner.rpt]]]
    puts "# $corner library: $limits slew, capacitance or fanout violations"
    set slack($corner) [expr {min($setup, $hold)}]
}

# ------------------------------------------------------------------------------
#  Figures
# ------------------------------------------------------------------------------

set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts "# cells $cells (and $fill fill cells)"
puts "# die [format %.2f $die_x] x [format %.2f $die_y] um, [format %.0f [expr {$die_x * $die_y}]] um2"
puts "# routing markers $drc, antenna nets $antennas, unrouted nets $unrouted"
puts "# wall [format %.0f $seconds] s, of which the flow [format %.0f $flow_seconds] s"
puts "violations = [expr {$drc + $antennas + $unrouted}]"
puts "slack_slow_ns = [format %.3f $slack(slow)]"
puts "slack_fast_ns = [format %.3f $slack(fast)]"
