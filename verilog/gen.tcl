set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval vgen {
    variable slew_index 1   ;# the second index of input slew
    variable load_index 1   ;# the second index of load
}

proc vgen::expression {function} {
    if {$function in {0 1}} {
        return "1'b$function"
    }
    return [string map {! ~ & " & " | " | " ^ " ^ " * " & " + " | "} $function]
}

# Specify delay of one arc
proc vgen::entry {doc cell pin related group} {
    variable slew_index
    variable load_index
    lassign [liberty::table $doc $cell $pin $related $group] - - rows
    set value [lindex $rows $slew_index $load_index]
    if {$value eq ""} {
        liberty::fail $doc "$group of $cell/$pin from $related has no entry at index ($slew_index, $load_index)"
    }
    return $value
}

# LIBRARY
proc vgen::check_library {doc} {
    set settings [spec::corner tt]
    set wanted [file rootname [file tail [dict get $settings lib]]]
    set library [liberty::library $doc]
    set name [liberty::value $library]
    if {$name ne [list $wanted]} {
        liberty::fail $doc "holds the library [join $name {, }], not the typical $wanted (give build/lib/$wanted.lib)"
    }
    foreach {key setting} {nom_voltage vdd nom_temperature temp} {
        set value [liberty::number $doc $library $key "library $wanted"]
        if {$value != [dict get $settings $setting]} {
            liberty::fail $doc "$key of library $wanted is $value, not the $setting [dict get $settings $setting] of corner tt (give build/lib/$wanted.lib)"
        }
    }
}

# MODELS
proc vgen::module {cell liberty_file doc} {
    set lines [list "// Written by verilog/gen.tcl; delays from [file tail $liberty_file] at the second slew and load index." \
        "`timescale 1ns/1ps" "`celldefine"]
    set library [liberty::library $doc]
    if {![llength [liberty::groups $library cell $cell]]} {
        liberty::fail $doc "no cell $cell (characterise $cell and merge the typical Liberty again)"
    }
    set cell_node [liberty::cell $doc $cell]
    if {[char::is_physical $cell]} {
        set area [liberty::number $doc $cell_node area "cell $cell"]
        if {$area <= 0} {
            liberty::fail_line $doc [liberty::line $cell_node] "area of cell $cell is $area, not a positive number"
        }
        set pins [liberty::pins $cell_node]
        if {[llength $pins]} {
            liberty::fail $doc "physical cell $cell has the pins {$pins}, where it must have none"
        }
        lappend lines "module $cell ();" "endmodule" "`endcelldefine"
        return [join $lines \n]
    }
    set ports [char::schematic_ports [file join $::root cdl $cell.cdl]]
    lassign [char::split_ports $ports] inputs outputs
    set functions [vgen::functions $doc $cell_node $cell $inputs $outputs]
    lappend lines "module $cell ([join [concat $inputs $outputs] {, }]);"
    foreach port $inputs {
        lappend lines "  input $port;"
    }
    foreach port $outputs {
        lappend lines "  output $port;"
    }
    set paths {}
    foreach output $outputs {
        set function [dict get $functions $output]
        lappend lines "  assign $output = [vgen::expression $function];"
        foreach arc [char::arcs $inputs $function $output] {
            set input [lindex $arc 0]
            set rise [vgen::entry $doc $cell $output $input cell_rise]
            set fall [vgen::entry $doc $cell $output $input cell_fall]
            lappend paths "    ($input => $output) = ($rise, $fall);"
        }
    }
    if {[llength $paths]} {
        lappend lines "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]
}

# Output functions from the Liberty. Its pins must be the schematic's inputs and outputs, and
# each function must equal the one of spec/cells.tcl: the same constant for a tie output, the
# same truth table otherwise.
proc vgen::functions {doc cell_node cell inputs outputs} {
    set pins [liberty::pins $cell_node]
    if {[lsort $pins] ne [lsort [concat $inputs $outputs]]} {
        liberty::fail $doc "cell $cell has the pins {$pins}, but its schematic the inputs {$inputs} and outputs {$outputs}"
    }
    foreach {ports direction} [list $inputs input $outputs output] {
        foreach port $ports {
            set node [liberty::pin $doc $cell_node $port]
            set found [liberty::optional $doc $node direction "pin $port of $cell"]
            if {$found ne $direction} {
                liberty::fail_line $doc [liberty::line $node] "pin $port of $cell has the direction '$found', not $direction as in its schematic"
            }
        }
    }
    set wanted [char::outputs $cell]
    set result [dict create]
    foreach output $outputs {
        set what "pin $output of $cell"
        set node [liberty::pin $doc $cell_node $output]
        set function [liberty::attribute $doc $node function $what]
        set line [liberty::line [lindex [liberty::attributes $node simple function] 0]]
        if {![dict exists $wanted $output]} {
            liberty::fail $doc "$what has no function in spec/cells.tcl"
        }
        set expected [dict get $wanted $output]
        if {$expected in {0 1}} {
            if {$function ne $expected} {
                liberty::fail_line $doc $line "tie output $output of $cell has the function '$function', not the constant $expected of spec/cells.tcl"
            }
        } else {
            foreach vector [char::vectors $inputs] {
                if {[catch {char::evaluate $function $vector} value] || $value != [char::evaluate $expected $vector]} {
                    liberty::fail_line $doc $line "function '$function' of $what differs from '$expected' of spec/cells.tcl"
                }
            }
        }
        dict set result $output $function
    }
    return $result
}

if {[catch {
    set liberty_file [lindex $argv 0]
    set cells [lrange $argv 1 end]
    if {$liberty_file eq "" || [llength $cells] == 0} {
        error "vgen: usage: tclsh verilog/gen.tcl TYPICAL_LIBERTY CELL..."
    }
    if {![file isfile $liberty_file] || ![file readable $liberty_file]} {
        error "vgen: cannot read $liberty_file (give the typical Liberty)"
    }
    if {[file size $liberty_file] == 0} {
        error "vgen: $liberty_file is empty (give the typical Liberty, built by make lib)"
    }
    spec::init [file join $root spec eghv.tcl]
    char::load_cells
    set doc [liberty::read $liberty_file vgen]
    vgen::check_library $doc
    set texts [dict create]
    foreach cell $cells {
        dict set texts $cell [vgen::module $cell $liberty_file $doc]
    }
    file mkdir [file join $root build verilog]
    dict for {cell text} $texts {
        set out [file join $root build verilog $cell.v]
        set channel [open $out.tmp w]
        puts $channel $text
        close $channel
        file rename -force $out.tmp $out
        puts "vgen: wrote build/verilog/$cell.v"
    }
} message]} {
    puts stderr $message
    exit 1
}
