set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]
source [file join $root char power.tcl]

namespace eval compare {
    variable slew 0.4     ;# ns, inside both libraries' slew indices
    variable load 0.005   ;# pF
}

# TABLES
# The table GROUP of the timing group of PIN from RELATED with timing type TYPE, as
# {variables indices rows}
proc compare::table {doc cell pin related type group} {
    set timing [liberty::timing_group $doc $cell [liberty::pin $doc [liberty::cell $doc $cell] $pin] $related $type]
    set what "$group of the $type arc of $cell/$pin from $related"
    return [liberty::any_table $doc [liberty::table_node $doc $timing $group $what] $what [liberty::templates $doc]]
}

# The value of TABLE (from compare::table) at AT, a dict of variable and value, by linear
# interpolation in each variable. A point outside an index fails, since the library does not
# say what lies there.
proc compare::at {table at what} {
    lassign $table variables indices rows
    set values [concat {*}$rows]
    set weights {{0 1.0}}
    foreach variable $variables index $indices {
        if {![dict exists $at $variable]} {
            error "compare: $what depends on $variable, which the comparison does not give"
        }
        set x [dict get $at $variable]
        if {$x < [lindex $index 0] - 1e-12 || $x > [lindex $index end] + 1e-12} {
            error "compare: $what is asked at $variable $x, outside its index [lindex $index 0] to [lindex $index end]"
        }
        set k 0
        while {$k < [llength $index] - 2 && $x > [lindex $index $k+1]} {
            incr k
        }
        if {[llength $index] == 1} {
            set pairs [list [list 0 1.0]]
        } else {
            set low [lindex $index $k]
            set high [lindex $index $k+1]
            set share [expr {($x - $low) / ($high - $low)}]
            set pairs [list [list $k [expr {1.0 - $share}]] [list [expr {$k + 1}] $share]]
        }
        set next {}
        foreach weight $weights {
            lassign $weight offset w
            foreach pair $pairs {
                lassign $pair position share
                lappend next [list [expr {$offset * [llength $index] + $position}] [expr {$w * $share}]]
            }
        }
        set weights $next
    }
    set sum 0.0
    foreach weight $weights {
        lassign $weight offset w
        set sum [expr {$sum + $w * [lindex $values $offset]}]
    }
    return $sum
}

# THE LATCHES
# Figures of a latch in ns and pW at the comparison slew and load, or at SLEW (ns) and LOAD (pF):
# the data and clock to Q delays, the setup and hold of both data edges and the least
# transparent pulse width
proc compare::latch {doc cell data clock output opening closing width {slew ""} {load ""}} {
    if {$slew eq ""} {
        set slew $compare::slew
    }
    if {$load eq ""} {
        set load $compare::load
    }
    set arc [dict create input_net_transition $slew total_output_net_capacitance $load]
    set check [dict create related_pin_transition $slew constrained_pin_transition $slew]
    set result [dict create]
    foreach {name related type group} [list d_rise $data combinational cell_rise d_fall $data combinational cell_fall \
            c_rise $clock $opening cell_rise c_fall $clock $opening cell_fall] {
        dict set result $name [compare::at [compare::table $doc $cell $output $related $type $group] $arc "$cell $name"]
    }
    foreach kind {setup hold} {
        foreach edge {rise fall} {
            dict set result ${kind}_$edge [compare::at [compare::table $doc $cell $data $clock ${kind}_$closing ${edge}_constraint] \
                $check "$cell $kind of a $edge of $data"]
        }
    }
    dict set result width [compare::at [compare::table $doc $cell $clock $clock min_pulse_width $width] \
        $check "$cell pulse width"]
    dict set result leakage [lindex [power::leakage $doc $cell] 0]
    return $result
}

proc compare::lines {ours theirs} {
    set names {d_rise "D to Q, rising" d_fall "D to Q, falling" c_rise "opening edge to Q, rising"
        c_fall "opening edge to Q, falling" setup_rise "setup, D rising" setup_fall "setup, D falling"
        hold_rise "hold, D rising" hold_fall "hold, D falling" width "least transparent pulse" leakage "leakage, mean of states (pW)"}
    set lines {}
    dict for {key label} $names {
        lappend lines [format "%-32s %10.4g %10.4g" $label [dict get $ours $key] [dict get $theirs $key]]
    }
    return $lines
}

# COMMAND LINE
if {[info script] eq $::argv0} {
    if {[catch {
        if {[llength $argv] != 3} {
            error "compare: usage: tclsh char/compare.tcl OUR_LIBERTY KIT_LIBERTY TITLE"
        }
        lassign $argv ours kit title
        set a [compare::latch [liberty::read $ours compare] eg_rhllat_1 D CLK Q falling_edge rising fall_constraint]
        set b [compare::latch [liberty::read $kit compare] sg13g2_dlhq_1 D GATE Q rising_edge falling rise_constraint]
        puts "# $title, written by tclsh char/compare.tcl [join $argv { }]"
        puts "# Delays at an input slew of $compare::slew ns and a load of $compare::load pF, constraints at clock and"
        puts "# data slews of $compare::slew ns, in ns; each table is interpolated linearly in each variable."
        puts [format "%-32s %10s %10s" "" eg_rhllat_1 sg13g2_dlhq_1]
        puts [join [compare::lines $a $b] \n]
    } message]} {
        puts stderr $message
        exit 1
    }
}
