package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] helpers.tcl]


# SECOND READING OF LIBERTY
# A small group parser, apart from the generator's own reader: it turns the text into
# nested lists of {kind name body}, where body is a list of children or an attribute value.
proc liberty_tree {text} {
    regsub -all {/\*.*?\*/} $text {} text
    regsub -all {\\\n} $text { } text
    set tokens [regexp -all -inline {"[^"]*"|[A-Za-z_][A-Za-z0-9_.]*|[-+0-9.eE]+|[(){};:,]} $text]
    set position 0
    return [liberty_children $tokens position]
}

proc liberty_children {tokens positionName} {
    upvar $positionName position
    set children {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {$token eq "\}"} {
            incr position
            return $children
        }
        set kind $token
        incr position
        set next [lindex $tokens $position]
        if {$next eq ":"} {
            incr position
            set value [string trim [lindex $tokens $position] \"]
            incr position 2
            lappend children [list $kind "" $value]
        } elseif {$next eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne ")"} {
                set item [lindex $tokens $position]
                if {$item ne ","} {
                    lappend arguments [string trim $item \"]
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq "\{"} {
                incr position
                lappend children [list $kind $arguments [liberty_children $tokens position]]
            } else {
                incr position
                lappend children [list $kind "" $arguments]
            }
        } else {
            error "unexpected token '$next' after '$kind'"
        }
    }
    return $children
}

proc find_groups {children kind {name *}} {
    set found {}
    foreach child $children {
        lassign $child child_kind child_name body
        if {$child_kind eq $kind && [string match $name $child_name]} {
            lappend found $body
        }
    }
    return $found
}

proc attribute {children kind} {
    foreach child $children {
        lassign $child child_kind child_name body
        if {$child_kind eq $kind && $child_name eq ""} {
            return $body
        }
    }
    error "no attribute $kind"
}

proc liberty_entry {tree cell pin related group slew_index load_index} {
    set library [lindex [find_groups $tree library] 0]
    set cell_body [lindex [find_groups $library cell $cell] 0]
    set pin_body [lindex [find_groups $cell_body pin $pin] 0]
    foreach timing [find_groups $pin_body timing] {
        if {[attribute $timing related_pin] eq $related} {
            set table [lindex [find_groups $timing $group] 0]
            set rows [lmap row [attribute $table values] {split $row ,}]
            return [string trim [lindex $rows $slew_index $load_index]]
        }
    }
    error "no timing of $cell/$pin from $related"
}

# SPECIFY DELAYS AGAINST THE TYPICAL LIBERTY
set tree [liberty_tree [read_text [file join $root lib eghv_typ_3p30V_25C.lib]]]

test verilog-parser-check {the second reading finds a known entry of the committed Liberty} -body {
    set entry [liberty_entry $tree eg_inv_1 Y A cell_rise 0 0]
    expr {$entry > 0 && $entry < 1}
} -result 1

set checked 0
foreach file [lsort [glob [file join $root verilog *.v]]] {
    set cell [file rootname [file tail $file]]
    foreach {-> input output rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} [read_text $file]] {
        incr checked
        test verilog-specify-$cell-$input-$output "specify delay of $cell $input to $output is the entry at the second slew and load index" -body {
            list [expr {$rise == [liberty_entry $tree $cell $output $input cell_rise 1 1]}] \
                [expr {$fall == [liberty_entry $tree $cell $output $input cell_fall 1 1]}]
        } -result {1 1}
    }
}

test verilog-specify-count {every arc of the step-1 logic cells has a specify line} -body {
    set checked
} -result 3

test verilog-compile {every model compiles in Icarus Verilog} -body {
    set out [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] eghv_models_[pid].vvp]
    set failed [catch {exec iverilog -o $out {*}[glob [file join $root verilog *.v]] 2>@1} output]
    file delete -force $out
    list $failed $output
} -result {0 {}}

cleanupTests
