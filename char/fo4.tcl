set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval fo4 {
    variable iterations 50
    variable tolerance 1e-7   ;# ns between two slews that count as converged
}

# Bilinear interpolation inside the table; a point outside its index range is refused
proc fo4::interpolate {index1 index2 rows x y} {
    foreach {value index name} [list $x $index1 slew $y $index2 load] {
        if {$value < [lindex $index 0] - 1e-12 || $value > [lindex $index end] + 1e-12} {
            error "fo4: $name $value lies outside the table ([lindex $index 0] to [lindex $index end])"
        }
    }
    set i [fo4::segment $index1 $x]
    set j [fo4::segment $index2 $y]
    set x0 [lindex $index1 $i]
    set x1 [lindex $index1 [expr {$i + 1}]]
    set y0 [lindex $index2 $j]
    set y1 [lindex $index2 [expr {$j + 1}]]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

proc fo4::segment {index value} {
    set last [expr {[llength $index] - 2}]
    for {set k 0} {$k < $last} {incr k} {
        if {$value <= [lindex $index [expr {$k + 1}]]} {
            return $k
        }
    }
    return $last
}

# INPUT CAPACITANCE
# The load is four times the capacitance attribute of the input pin, and OpenSTA reads the
# same pin as a check. OpenSTA's capacitance property is the rise capacitance (the upper end
# of rise_capacitance_range where one is given), and that figure is compared. The attribute
# itself must lie between the rise and fall capacitance, because it is their mean in this
# library and in the kit's.
proc fo4::capacitance {doc cell pin} {
    set pin_node [liberty::pin $doc [liberty::cell $doc $cell] $pin]
    set what "pin $pin of $cell"
    set direction [liberty::optional $doc $pin_node direction $what]
    if {$direction ne "input"} {
        liberty::fail $doc "$what is [expr {$direction eq "" ? "of no direction" : "an $direction"}], not an input (name an input pin of $cell)"
    }
    if {![llength [liberty::attributes $pin_node simple capacitance]]} {
        liberty::fail $doc "$what has no capacitance (fo4 loads the cell with four times that attribute)"
    }
    set parsed [dict create capacitance [liberty::number $doc $pin_node capacitance $what]]
    foreach edge {rise fall} {
        set value [dict get $parsed capacitance]
        if {[llength [liberty::attributes $pin_node simple ${edge}_capacitance]]} {
            set value [liberty::number $doc $pin_node ${edge}_capacitance $what]
        }
        dict set parsed $edge $value
    }
    dict set parsed sta [dict get $parsed rise]
    set ranges [liberty::attributes $pin_node complex rise_capacitance_range]
    if {[llength $ranges] > 1} {
        liberty::fail_line $doc [liberty::line [lindex $ranges 1]] "rise_capacitance_range of $what is given twice"
    }
    if {[llength $ranges]} {
        set range [liberty::numbers $doc [lindex $ranges 0] $what]
        if {[llength $range] != 2} {
            liberty::fail_line $doc [liberty::line [lindex $ranges 0]] "rise_capacitance_range of $what has [llength $range] numbers, not two"
        }
        dict set parsed sta [lindex $range 1]
    }
    return $parsed
}

# OpenSTA's capacitance of a pin in pF
proc fo4::sta_capacitance {text source library cell pin} {
    set channel [file tempfile liberty fo4.lib]
    puts -nonewline $channel $text
    close $channel
    set failed [catch {liberty::sta fo4 [list [list read_liberty $liberty] "set_cmd_units -capacitance fF" \
        "puts \"capacitance \[get_property \[get_lib_pins [list $library/$cell/$pin]\] capacitance\]\""]} output]
    file delete $liberty
    set output [string map [list $liberty $source] $output]
    if {$failed} {
        error $output
    }
    if {![regexp {^capacitance (\S+)$} $output -> value] || ![liberty::is_number $value]} {
        error "fo4: OpenSTA gives no capacitance for $library/$cell/$pin: [lindex [split $output \n] 0]"
    }
    return [expr {$value * 1e-3}]
}

# OpenSTA against the file
proc fo4::agree {doc what sta parsed} {
    set expected [dict get $parsed sta]
    if {abs($sta - $expected) > 1e-9 + 1e-6 * abs($expected)} {
        liberty::fail $doc [format "OpenSTA reads a rise capacitance of %.6g fF for %s, the file %.6g pF (fo4 reads pF; check capacitive_load_unit)" \
            [expr {$sta * 1e3}] $what $expected]
    }
    set rise [dict get $parsed rise]
    set fall [dict get $parsed fall]
    set capacitance [dict get $parsed capacitance]
    if {$capacitance < min($rise, $fall) - 1e-12 || $capacitance > max($rise, $fall) + 1e-12} {
        liberty::fail $doc "capacitance $capacitance of $what lies outside its rise and fall capacitance ($rise and $fall)"
    }
}

# Delay of CELL driving four copies of its own input, with the input edge that the
# cell itself gives at that load (a fixed point of its transition tables)
proc fo4::delay {liberty cell input output {source ""}} {
    variable iterations
    variable tolerance
    set doc [liberty::parse $liberty $source fo4]
    set unit [liberty::optional $doc [liberty::library $doc] time_unit library]
    if {$unit ne "1ns"} {
        liberty::fail $doc "time_unit is '$unit', but fo4 reads 1ns tables only"
    }
    set parsed [fo4::capacitance $doc $cell $input]
    set tables [dict create]
    foreach group {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $group [liberty::table $doc $cell $output $input $group]
    }
    set library [liberty::value [liberty::library $doc]]
    set shown [expr {$source eq "" ? "the Liberty text" : $source}]
    fo4::agree $doc "pin $input of $cell" [fo4::sta_capacitance $liberty $shown $library $cell $input] $parsed
    set load [expr {4.0 * [dict get $parsed capacitance]}]
    set slew [lindex [dict get $tables rise_transition] 0 0]
    for {set n 0} {$n < $iterations} {incr n} {
        set rise [fo4::interpolate {*}[dict get $tables rise_transition] $slew $load]
        set fall [fo4::interpolate {*}[dict get $tables fall_transition] $slew $load]
        set next [expr {($rise + $fall) / 2.0}]
        if {abs($next - $slew) < $tolerance} {
            set delay_rise [fo4::interpolate {*}[dict get $tables cell_rise] $next $load]
            set delay_fall [fo4::interpolate {*}[dict get $tables cell_fall] $next $load]
            return [list $load $next $delay_rise $delay_fall [expr {($delay_rise + $delay_fall) / 2.0}]]
        }
        set slew $next
    }
    error "fo4: the input edge did not settle in $iterations steps"
}

if {[info script] eq $::argv0} {
    if {[catch {
        lassign $argv file cell input output
        if {[llength $argv] != 4} {
            error "fo4: usage: tclsh char/fo4.tcl LIBERTY CELL INPUT OUTPUT"
        }
        spec::init [file join $root spec eghv.tcl]
        if {![file isfile $file] || ![file readable $file]} {
            error "fo4: cannot read the Liberty file $file (give the path of a readable Liberty file)"
        }
        set channel [open $file r]
        set liberty [read $channel]
        close $channel
        lassign [fo4::delay $liberty $cell $input $output $file] load slew rise fall mean
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "fo4: %s %s to %s, load %.2f fF, edge %.1f ps, rise %.1f ps, fall %.1f ps, mean %.1f ps" \
        $cell $input $output [expr {$load * 1e3}] [expr {$slew * 1e3}] [expr {$rise * 1e3}] [expr {$fall * 1e3}] [expr {$mean * 1e3}]]
}
