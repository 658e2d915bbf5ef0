set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char char.tcl]

namespace eval merge {}

proc merge::library {corner cells} {
    global root
    set settings [spec::corner $corner]
    set name [file rootname [file tail [dict get $settings lib]]]
    set slews [char::format_index [spec::get slew_index_ns]]
    set loads [char::format_index [spec::get load_index_pf]]
    set lines [list \
        "/* Written by char/merge.tcl from the fragments of char/characterise.tcl; do not edit. */" \
        "library ($name) \{" \
        "  technology (cmos);" \
        "  delay_model : table_lookup;" \
        "  capacitive_load_unit (1,pf);" \
        "  current_unit : \"1uA\";" \
        "  leakage_power_unit : \"1nW\";" \
        "  pulling_resistance_unit : \"1kohm\";" \
        "  time_unit : \"1ns\";" \
        "  voltage_unit : \"1V\";" \
        "  default_cell_leakage_power : 0;" \
        "  default_fanout_load : 1;" \
        "  default_inout_pin_cap : 0.003;" \
        "  default_input_pin_cap : 0.003;" \
        "  default_output_pin_cap : 0;" \
        "  default_max_transition : [lindex [spec::get slew_index_ns] end];" \
        "  input_threshold_pct_fall : 50;" \
        "  input_threshold_pct_rise : 50;" \
        "  output_threshold_pct_fall : 50;" \
        "  output_threshold_pct_rise : 50;" \
        "  slew_derate_from_library : 1;" \
        "  slew_lower_threshold_pct_fall : 20;" \
        "  slew_lower_threshold_pct_rise : 20;" \
        "  slew_upper_threshold_pct_fall : 80;" \
        "  slew_upper_threshold_pct_rise : 80;" \
        "  nom_process : 1;" \
        "  nom_temperature : [dict get $settings temp];" \
        "  nom_voltage : [dict get $settings vdd];" \
        "  operating_conditions ($name) \{" \
        "    process : 1;" \
        "    temperature : [dict get $settings temp];" \
        "    voltage : [dict get $settings vdd];" \
        "  \}" \
        "  default_operating_conditions : $name;" \
        "  lu_table_template (delay_5x5) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slews);" \
        "    index_2 ($loads);" \
        "  \}" \
        "  power_lut_template (energy_5x5) \{" \
        "    variable_1 : input_transition_time;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ($slews);" \
        "    index_2 ($loads);" \
        "  \}"]
    foreach cell $cells {
        set fragment [file join $root build char $corner $cell.lib]
        if {![file readable $fragment]} {
            error "merge: no fragment build/char/$corner/$cell.lib (characterise $cell at $corner first)"
        }
        set channel [open $fragment r]
        set text [string trimright [read $channel]]
        close $channel
        set tag "/* corner $corner */\n"
        if {![string match "$tag*" $text]} {
            error "merge: fragment build/char/$corner/$cell.lib does not say that it is of corner $corner"
        }
        set text [string range $text [string length $tag] end]
        if {![string match "  cell ($cell) \{*" $text] || ![string match "*\n  \}" $text]} {
            error "merge: fragment build/char/$corner/$cell.lib is cut off or garbled"
        }
        lappend lines $text
    }
    lappend lines "\}"
    set out [file join $root build lib $name.lib]
    file mkdir [file dirname $out]
    set channel [open $out.tmp w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $out.tmp $out
    return $out
}

if {[catch {
    lassign $argv corner
    set cells [lrange $argv 1 end]
    if {$corner eq "" || [llength $cells] == 0} {
        error "merge: usage: tclsh char/merge.tcl CORNER CELL..."
    }
    spec::init [file join $root spec eghv.tcl]
    if {$corner ni [spec::corner_names]} {
        error "merge: unknown corner '$corner'"
    }
    set out [merge::library $corner $cells]
} message]} {
    puts stderr $message
    exit 1
}
puts "merge: wrote [file join build lib [file tail $out]]"
