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

# GENERATOR ON A SCRATCH COPY
source [file join $root char char.tcl]
char::load_cells
set typical [file join $root lib eghv_typ_3p30V_25C.lib]
set scratch [scratch_dir verilog]

proc run_generator {dir liberty cells} {
    lassign [run_command tclsh [file join $dir verilog gen.tcl] $liberty {*}$cells] failed output
    return [list $failed [string map [list $liberty FILE] $output]]
}

# The committed typical Liberty with MAP applied, in a file of the copy
proc typical_with {dir map} {
    global typical
    set file [file join $dir changed.lib]
    set channel [open $file w]
    puts -nonewline $channel [string map $map [read_text $typical]]
    close $channel
    return $file
}

proc written_models {dir} {
    lsort [glob -nocomplain -tails -directory [file join $dir build verilog] *.v]
}

test verilog-generate {the generator writes every cell of spec/cells.tcl equal to the committed model} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    lassign [run_generator $dir $typical [char::timed_cells]] failed output
    set differ {}
    foreach cell [char::timed_cells] {
        if {[read_text [file join $dir build verilog $cell.v]] ne [read_text [file join $root verilog $cell.v]]} {
            lappend differ $cell
        }
    }
    list $failed $differ [llength [char::timed_cells]]
} -cleanup {
    file delete -force $scratch
} -result {0 {} 5}

test verilog-generated-specify {every generated specify delay is the second reading's entry at index (1,1)} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    lassign [run_generator $dir $typical [char::timed_cells]] failed output
    set wrong {}
    set arcs 0
    foreach cell [char::timed_cells] {
        set text [read_text [file join $dir build verilog $cell.v]]
        foreach {-> input output rise fall} [regexp -all -inline {\((\w+) => (\w+)\) = \(([^,]+), ([^)]+)\);} $text] {
            incr arcs
            foreach {value group} [list $rise cell_rise $fall cell_fall] {
                set entry [liberty_entry $tree $cell $output $input $group 1 1]
                if {$value != $entry} {
                    lappend wrong "$cell $input $group: $value, not $entry"
                }
            }
        }
    }
    list $failed $arcs $wrong
} -cleanup {
    file delete -force $scratch
} -result {0 3 {}}

test verilog-no-fall {with cell_fall taken from the A arc of eg_nand2_1, the generator stops and writes nothing} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    set text [read_text $typical]
    set start [string first "        cell_fall (delay_5x5) \{" $text [string first "cell (eg_nand2_1)" $text]]
    set end [string first "        \}\n" $text $start]
    set file [typical_with $dir [list [string range $text $start [expr {$end + 10}]] ""]]
    lassign [run_command tclsh [file join $dir verilog gen.tcl] $file eg_inv_1 eg_nand2_1] failed output
    list $failed [string map [list $file FILE] $output] [written_models $dir]
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: no cell_fall table for eg_nand2_1/Y from A} {}}

test verilog-empty {an empty Liberty file is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
    set file [file join $dir empty.lib]
    close [open $file w]
} -body {
    run_generator $dir $file eg_inv_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE is empty (give the typical Liberty, built by make lib)}}

test verilog-no-file {a missing Liberty file is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [file join $dir nosuch.lib] eg_inv_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: cannot read FILE (give the typical Liberty)}}

test verilog-slow {the slow Liberty is refused in place of the typical one} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [file join $root lib eghv_slow_3p00V_125C.lib] eg_inv_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: holds the library eghv_slow_3p00V_125C, not the typical eghv_typ_3p30V_25C (give build/lib/eghv_typ_3p30V_25C.lib)}}

test verilog-voltage {a typical Liberty whose nominal voltage is not that of corner tt is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [typical_with $dir {"nom_voltage : 3.3;" "nom_voltage : 3.0;"}] eg_inv_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: nom_voltage of library eghv_typ_3p30V_25C is 3.0, not the vdd 3.3 of corner tt (give build/lib/eghv_typ_3p30V_25C.lib)}}

test verilog-temperature {a typical Liberty whose nominal temperature is not that of corner tt is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [typical_with $dir {"nom_temperature : 25;" "nom_temperature : 125;"}] eg_inv_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: nom_temperature of library eghv_typ_3p30V_25C is 125, not the temp 25 of corner tt (give build/lib/eghv_typ_3p30V_25C.lib)}}

test verilog-missing-cell {a cell missing from the Liberty is refused, the physical cells too} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    set file [typical_with $dir {"  cell (eg_tap) \{\n    area : 3.6288;\n  \}\n" ""}]
    lassign [run_command tclsh [file join $dir verilog gen.tcl] $file eg_inv_1 eg_tap] failed output
    list $failed [string map [list $file FILE] $output] [written_models $dir]
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: no cell eg_tap (characterise eg_tap and merge the typical Liberty again)} {}}

test verilog-tie-constant {a tie output whose Liberty function differs from spec/cells.tcl is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    list [run_generator $dir [typical_with $dir {{function : "0";} {function : "1";}}] eg_tiel_1] \
        [run_generator $dir [typical_with $dir {{function : "0";} {function : "!L_LO";}}] eg_tiel_1]
} -cleanup {
    file delete -force $scratch
} -result {{1 {vgen: FILE line 337: tie output L_LO of eg_tiel_1 has the function '1', not the constant 0 of spec/cells.tcl}} {1 {vgen: FILE line 337: tie output L_LO of eg_tiel_1 has the function '!L_LO', not the constant 0 of spec/cells.tcl}}}

test verilog-function {a logic function in the Liberty that differs from spec/cells.tcl is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [typical_with $dir {{function : "!(A&B)";} {function : "!(A|B)";}}] eg_nand2_1
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE line 180: function '!(A|B)' of pin Y of eg_nand2_1 differs from '!(A&B)' of spec/cells.tcl}}

test verilog-physical-pin {a physical cell with a pin in the Liberty is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    run_generator $dir [typical_with $dir {"    area : 3.6288;\n" "    area : 3.6288;\n    pin (VDD) \{\n      direction : \"inout\";\n    \}\n"}] eg_tap
} -cleanup {
    file delete -force $scratch
} -result {1 {vgen: FILE: physical cell eg_tap has the pins {VDD}, where it must have none}}

test verilog-physical-area {a physical cell with no number for its area is refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    list [run_generator $dir [typical_with $dir {"area : 1.8144;" "area : banana;"}] eg_fill_1] \
        [run_generator $dir [typical_with $dir {"area : 1.8144;" "area : 0;"}] eg_fill_1] \
        [run_generator $dir [typical_with $dir {"    area : 1.8144;\n" ""}] eg_fill_1]
} -cleanup {
    file delete -force $scratch
} -result {{1 {vgen: FILE line 344: area of cell eg_fill_1 is 'banana', not a number}} {1 {vgen: FILE line 343: area of cell eg_fill_1 is 0, not a positive number}} {1 {vgen: FILE line 343: cell eg_fill_1 has no area}}}

test verilog-pins {Liberty pins that are not the schematic's inputs and outputs are refused} -setup {
    set dir [scratch_copy $scratch {spec signoff char cdl verilog}]
} -body {
    list [run_generator $dir [typical_with $dir {"pin (A) \{\n      direction : \"input\";\n      capacitance : 0.00273343;" "pin (A) \{\n      direction : \"output\";\n      capacitance : 0.00273343;"}] eg_inv_1] \
        [run_generator $dir [typical_with $dir {"pin (L_LO)" "pin (L_HI)"}] eg_tiel_1]
} -cleanup {
    file delete -force $scratch
} -result {{1 {vgen: FILE line 58: pin A of eg_inv_1 has the direction 'output', not input as in its schematic}} {1 {vgen: FILE: cell eg_tiel_1 has the pins {L_HI}, but its schematic the inputs {} and outputs {L_LO}}}}

cleanupTests
