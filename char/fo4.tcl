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

proc fo4::capacitance {liberty cell pin} {
    set start [string first "cell ($cell)" $liberty]
    if {$start < 0} {
        error "fo4: no cell $cell"
    }
    set text [string range $liberty $start end]
    set at [string first "pin ($pin)" $text]
    if {$at < 0} {
        error "fo4: no pin $pin in $cell"
    }
    if {![regexp {capacitance : ([-0-9.eE+]+);} [string range $text $at end] -> value] || ![spec::is_number $value]} {
        error "fo4: pin $pin of $cell has no capacitance"
    }
    return $value
}

# Delay of CELL driving four copies of its own input, with the input edge that the
# cell itself gives at that load (a fixed point of its transition tables)
proc fo4::delay {liberty cell input output} {
    variable iterations
    variable tolerance
    set load [expr {4.0 * [fo4::capacitance $liberty $cell $input]}]
    set tables [dict create]
    foreach group {cell_rise cell_fall rise_transition fall_transition} {
        dict set tables $group [char::read_table $liberty $cell $output $input $group]
    }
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
        set channel [open $file r]
        set liberty [read $channel]
        close $channel
        lassign [fo4::delay $liberty $cell $input $output] load slew rise fall mean
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [format "fo4: %s %s to %s, load %.2f fF, edge %.1f ps, rise %.1f ps, fall %.1f ps, mean %.1f ps" \
        $cell $input $output [expr {$load * 1e3}] [expr {$slew * 1e3}] [expr {$rise * 1e3}] [expr {$fall * 1e3}] [expr {$mean * 1e3}]]
}
