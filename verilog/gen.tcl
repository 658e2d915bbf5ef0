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

proc vgen::entry {liberty cell pin related group} {
    variable slew_index
    variable load_index
    lassign [char::read_table $liberty $cell $pin $related $group] - - rows
    set value [lindex $rows $slew_index $load_index]
    if {![spec::is_number $value]} {
        error "vgen: $group of $cell/$pin from $related has no number at index ($slew_index, $load_index)"
    }
    return $value
}

proc vgen::module {cell liberty_file liberty} {
    set lines [list "// Written by verilog/gen.tcl; delays from [file tail $liberty_file] at the second slew and load index." \
        "`timescale 1ns/1ps" "`celldefine"]
    if {[char::is_physical $cell]} {
        lappend lines "module $cell ();" "endmodule" "`endcelldefine"
        return [join $lines \n]
    }
    set ports [char::schematic_ports [file join $::root cdl $cell.cdl]]
    lassign [char::split_ports $ports] inputs outputs
    set functions [char::outputs $cell]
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
            set rise [vgen::entry $liberty $cell $output $input cell_rise]
            set fall [vgen::entry $liberty $cell $output $input cell_fall]
            lappend paths "    ($input => $output) = ($rise, $fall);"
        }
    }
    if {[llength $paths]} {
        lappend lines "  specify" {*}$paths "  endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]
}

if {[catch {
    set liberty_file [lindex $argv 0]
    set cells [lrange $argv 1 end]
    if {$liberty_file eq "" || [llength $cells] == 0} {
        error "vgen: usage: tclsh verilog/gen.tcl TYPICAL_LIBERTY CELL..."
    }
    if {![file readable $liberty_file]} {
        error "vgen: cannot read $liberty_file"
    }
    spec::init [file join $root spec eghv.tcl]
    char::load_cells
    set channel [open $liberty_file r]
    set liberty [read $channel]
    close $channel
    file mkdir [file join $root build verilog]
    foreach cell $cells {
        set out [file join $root build verilog $cell.v]
        set text [vgen::module $cell $liberty_file $liberty]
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
