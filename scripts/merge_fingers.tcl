# ==============================================================================
#  merge_fingers.tcl   Parallel one-finger devices merged by m
# ==============================================================================
# usage: tclsh scripts/merge_fingers.tcl IN OUT

source [file join [file dirname [file normalize [info script]]] measure.tcl]

lassign $argv source target
if {$source eq "" || $target eq ""} {
    puts stderr "usage: tclsh scripts/merge_fingers.tcl IN OUT"
    exit 2
}

# read, joining continuation lines
set handle [open $source]
set lines {}
foreach line [split [read $handle] \n] {
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}
close $handle

proc si {value} {
    if {[catch {measure::si $value} number]} {
        error "merge_fingers: $number"
    }
    return $number
}

# group MOS instances by nodes, model and every parameter but the junction
# sizes; source and drain are interchangeable in the kit's symmetric model
set junction {ad as pd ps}
set order {}
array set groups {}
set body {}
set devices 0

# Couplings under 0.1 fF between nets other than LP and LN are folded into
# one capacitor from each of their nodes to VSS, so every node keeps its
# whole capacitance. There are about 1,500 of them, 43 fF of the core's
# 2.7 pF, and each capacitor costs ngspice time at every step: a 60 ns
# transient of the whole circuit took 42 s with them and 27 s without, as
# long as the schematic. A node that already has a capacitor to VSS takes
# the folded value into it.
set tank {LP LN}
set ground VSS
set smallest 0.1e-15
set folded 0
set folded_farads 0.0
array set to_ground {}

foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    if {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] == 4
            && [lindex $words 1] ni $tank && [lindex $words 2] ni $tank
            && [lindex $words 1] ne $ground && [lindex $words 2] ne $ground
            && [si [lindex $words 3]] < $smallest} {
        incr folded
        set farads [si [lindex $words 3]]
        set folded_farads [expr {$folded_farads + $farads}]
        foreach node [lrange $words 1 2] {
            set to_ground($node) [expr {([info exists to_ground($node)] ? $to_ground($node) : 0.0) + $farads}]
        }
        continue
    }
    if {![regexp -nocase {^x} [lindex $words 0]] || [llength $words] < 6 \
            || ![string match -nocase "sg13_*mos" [lindex $words 5]]} {
        lappend body [list line $line]
        continue
    }
    lassign $words name drain gate source bulk model
    set params [dict create]
    foreach pair [lrange $words 6 end] {
        lassign [split $pair =] key value
        dict set params [string tolower $key] $value
    }
    if {[dict exists $params m] && [si [dict get $params m]] != 1} {
        error "merge_fingers: $name already carries m"
    }
    if {[dict exists $params ng] && [si [dict get $params ng]] != 1} {
        error "merge_fingers: $name has more than one finger"
    }
    foreach key $junction {
        if {![dict exists $params $key]} { dict set params $key 0 }
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $params as] [dict get $params ad]] ad as
        lassign [list [dict get $params ps] [dict get $params pd]] pd ps
        dict set params ad $ad
        dict set params as $as
        dict set params pd $pd
        dict set params ps $ps
    }
    set fixed [dict remove $params {*}$junction m ng]
    set key [list $drain $gate $source $bulk $model [lsort -stride 2 -index 0 $fixed]]
    if {![info exists groups($key)]} {
        lappend order $key
        lappend body [list group $key]
        set groups($key) {0 0 0 0 0}
    }
    lassign $groups($key) count ad as pd ps
    set groups($key) [list [incr count] \
        [expr {$ad + [si [dict get $params ad]]}] [expr {$as + [si [dict get $params as]]}] \
        [expr {$pd + [si [dict get $params pd]]}] [expr {$ps + [si [dict get $params ps]]}]]
    incr devices
}

# write, each group in place of its first finger and each node's folded
# capacitance added to its first capacitor to VSS
set out {}
set index 0
foreach item $body {
    lassign $item kind value
    if {$kind eq "line"} {
        set words [regexp -all -inline {\S+} $value]
        if {[regexp -nocase {^c} [lindex $words 0]] && [llength $words] == 4
                && $ground in [lrange $words 1 2]} {
            set node [lindex [lsearch -all -inline -not -exact [lrange $words 1 2] $ground] 0]
            if {$node ne "" && [info exists to_ground($node)]} {
                set value [format "%s %s %s %.6g" {*}[lrange $words 0 2] \
                    [expr {[si [lindex $words 3]] + $to_ground($node)}]]
                unset to_ground($node)
            }
        } elseif {[regexp -nocase {^\.ends} [lindex $words 0]]} {
            set extra 0
            foreach node [lsort [array names to_ground]] {
                lappend out [format "Cfold%d %s %s %.6g" $extra $node $ground $to_ground($node)]
                incr extra
            }
            array unset to_ground
        }
        lappend out $value
        continue
    }
    lassign $value drain gate source bulk model fixed
    lassign $groups($value) count ad as pd ps
    set words [list "Xm$index" $drain $gate $source $bulk $model]
    foreach {key number} $fixed { lappend words "$key=$number" }
    lappend words ng=1 m=$count \
        [format ad=%.6g [expr {$ad / $count}]] [format as=%.6g [expr {$as / $count}]] \
        [format pd=%.6g [expr {$pd / $count}]] [format ps=%.6g [expr {$ps / $count}]]
    lappend out [join $words " "]
    incr index
}
set handle [open $target w]
puts $handle [join $out \n]
close $handle
if {[array size to_ground]} {
    error "merge_fingers: $source has no .ends for the folded capacitance"
}
puts "merge_fingers: $devices one-finger devices into $index instances,\
    $folded couplings under 0.1 fF off LP and LN folded to $ground\
    ([format %.1f [expr {$folded_farads * 1e15}]] fF), $target"
