set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval power {
    variable load_pf 0.001   ;# load of the energy figure
}

# UNITS
# Factor from a Liberty unit string such as "1nW" to the base unit given by SUFFIX
proc power::unit {doc text suffix} {
    set prefixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    if {![regexp "^(\[0-9.\]+)(f|p|n|u|m|)$suffix\$" $text -> number prefix] || ![liberty::is_number $number]} {
        liberty::fail $doc "has the unit '$text', which power reads only as a number and a prefix f, p, n, u or m before $suffix"
    }
    return [expr {$number * [dict get $prefixes $prefix]}]
}

# Joules of one unit of a power table: the load unit times the square of the voltage unit
proc power::energy_unit {doc} {
    set library [liberty::library $doc]
    set loads [liberty::attributes $library complex capacitive_load_unit]
    if {[llength $loads] != 1 || [llength [liberty::value [lindex $loads 0]]] != 2} {
        liberty::fail $doc "has no single capacitive_load_unit of a number and a unit"
    }
    lassign [liberty::value [lindex $loads 0]] number unit
    if {![liberty::is_number $number] || $unit ni {ff pf}} {
        liberty::fail $doc "has a capacitive_load_unit of '$number,$unit', not a number of ff or pf"
    }
    set farads [expr {$number * ($unit eq "ff" ? 1e-15 : 1e-12)}]
    set volts [power::unit $doc [liberty::attribute $doc $library voltage_unit library] V]
    return [expr {$farads * $volts * $volts}]
}

# LEAKAGE
# Mean over the states that the cell lists, or its cell_leakage_power where it lists none, in pW
proc power::leakage {doc cell} {
    set library [liberty::library $doc]
    set watts [power::unit $doc [liberty::attribute $doc $library leakage_power_unit library] W]
    set cell_node [liberty::cell $doc $cell]
    set states [liberty::groups $cell_node leakage_power]
    if {[llength $states] == 0} {
        return [list [expr {[liberty::number $doc $cell_node cell_leakage_power "cell $cell"] * $watts * 1e12}] 0]
    }
    set total 0.0
    foreach state $states {
        set value [liberty::number $doc $state value "a leakage_power of cell $cell"]
        if {$value < 0} {
            liberty::fail_line $doc [liberty::line $state] "cell $cell has a negative leakage_power $value"
        }
        set total [expr {$total + $value}]
    }
    return [list [expr {$total / [llength $states] * $watts * 1e12}] [llength $states]]
}

# INTERNAL ENERGY
# rise_power plus fall_power of the arc at the first slew index and a 1 fF load, in fJ
proc power::energy {doc cell input output} {
    variable load_pf
    set scale [expr {[power::energy_unit $doc] * 1e15}]
    set total 0.0
    foreach group {rise_power fall_power} {
        lassign [liberty::table $doc $cell $output $input $group] slews loads rows
        if {abs([lindex $loads 0] - $load_pf) > 1e-9} {
            liberty::fail $doc "$group of $cell/$output from $input starts at a load of [lindex $loads 0], not $load_pf pF"
        }
        set total [expr {$total + [lindex $rows 0 0]}]
    }
    return [list [expr {$total * $scale}] [lindex $slews 0]]
}

# COMMAND LINE
if {[info script] eq $::argv0} {
    if {[catch {
        if {[llength $argv] != 4} {
            error "power: usage: tclsh char/power.tcl LIBERTY CELL INPUT OUTPUT"
        }
        lassign $argv file cell input output
        set doc [liberty::read $file power]
        lassign [power::leakage $doc $cell] leakage states
        lassign [power::energy $doc $cell $input $output] energy slew
    } message]} {
        puts stderr $message
        exit 1
    }
    set over [expr {$states ? "mean of $states states" : "cell_leakage_power"}]
    puts [format "power: %s leakage %.3g pW (%s), internal energy %s to %s %.3g fJ at slew %s ns and 1 fF" \
        $cell $leakage $over $input $output $energy $slew]
}
